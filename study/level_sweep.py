"""Tone level sweep of an extracted osi_lna: where IM3 and IM2 leave their cube and square laws, over samples."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from flugmid import FlugmidError, benches, ngspice, spec, tone  # noqa: E402
from rf_estimate import Point  # noqa: E402

SPEC = Path("specs/osi_lna.yaml")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    point: Point
    sample: int  # 0 without mismatch
    settle_s: float
    step_s: float
    level_dbm: float
    options: str = ""

    @property
    def folder(self):
        return (f"{self.point.corner.name}_{self.point.temp:g}C_{self.point.vdd:g}V_s{self.sample}"
                f"_settle{self.settle_s * 1e9:g}_step{self.step_s * 1e12:g}_{self.level_dbm:g}dBm"
                + (f"_{self.options.replace('=', '')}" if self.options else ""))


def parse_point(text, corners):
    words = text.split(":")
    if len(words) != 3:
        raise SweepError(f"point {text!r} is not CORNER:TEMP:VDD")
    name, temp, vdd = words
    if name not in corners:
        raise SweepError(f"point {text!r}: no corner {name!r} (known: {', '.join(corners)})")
    try:
        return Point(corners[name], float(temp), float(vdd))
    except ValueError:
        raise SweepError(f"point {text!r}: {temp!r} C and {vdd!r} V are not numbers") from None


def models(run):
    """The model lines and seed of a sign-off run of this sample, so sample N here draws as sample N there."""
    corner = run.point.corner
    lines = [*ngspice.sample_models(corner.mos, corner.res, corner.cap, mismatch=run.sample > 0),
             f".option seed={max(run.sample, 1)}"]
    return lines + ([f".options {run.options}"] if run.options else [])


def simulate(block_spec, netlist, work, run):
    level = run.level_dbm
    plan = benches.TonePlan(levels=(benches.ToneLevel(level, settle_s=run.settle_s, step_s=run.step_s),),
                            figures=(("iip3", (level,)), ("iip2", (level,))))
    text = benches.render("tone", block_spec, tone=plan)
    folder = Path(work) / run.folder
    ngspice.run(benches.standalone(text, netlist, run.point.temp, run.point.vdd, models(run)), folder)
    read = tone.read_plan(folder / tone.PLAN)
    ran, = read.levels
    return tone.measure(*tone.read_waveform(folder / ran.waveform, ran), read, ran.pin_dbm)


def below_tone_db(reading):
    return tone.db(min(reading.fundamental_v), "tone") - tone.db(reading.im2_v, "IM2")


def table(readings, runs):
    """One block of lines a point, sample, settling and step, one line a level, the slopes up to the next."""
    groups = {}
    for run in runs:
        groups.setdefault((run.point, run.sample, run.settle_s, run.step_s), []).append(run)
    lines = []
    for (point, sample, settle_s, step_s), members in groups.items():
        members.sort(key=lambda run: run.level_dbm)
        lines.append(f"{point.label}, sample {sample}, settling {settle_s * 1e9:g} ns, step {step_s * 1e12:g} ps")
        lines.append("  level   IM2 below tone  IM2 over floor  IIP2       IIP3      IM2 slope  IM3 slope")
        for index, run in enumerate(members):
            reading = readings[run]
            if index + 1 < len(members):
                im3, im2 = tone.slopes(reading, readings[members[index + 1]])
                slopes = f"{im2:9.3f}  {im3:9.3f}"
            else:
                slopes = ""
            lines.append(f"  {run.level_dbm:5g}   {below_tone_db(reading):10.2f} dB  {reading.im2_over_floor_db:10.2f} dB"
                         f"  {reading.iip2_dbm:7.2f}  {reading.iip3_dbm:7.3f}  {slopes}".rstrip())
    return lines


def settling(readings, runs):
    """How far IM2 moves when the settling is doubled, for each point, sample, step and level."""
    by_key = {(run.point, run.sample, run.step_s, run.level_dbm, run.settle_s): run for run in runs}
    lines = []
    for run in runs:
        longer = by_key.get((run.point, run.sample, run.step_s, run.level_dbm, 2 * run.settle_s))
        if longer:
            moved = tone.db(readings[longer].im2_v, "IM2") - tone.db(readings[run].im2_v, "IM2")
            lines.append(f"{run.point.label}, sample {run.sample}, step {run.step_s * 1e12:g} ps,"
                         f" {run.level_dbm:g} dBm: IM2 moves {moved:+.2f} dB from {run.settle_s * 1e9:g} to"
                         f" {2 * run.settle_s * 1e9:g} ns of settling")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, type=Path, help="extracted netlist, e.g. build/extracted/osi_lna.spice")
    parser.add_argument("--point", action="append", required=True, help="CORNER:TEMP:VDD, may repeat")
    parser.add_argument("--samples", type=int, nargs="+", default=[1, 2], help="mismatch samples, 0 for none")
    parser.add_argument("--levels", type=float, nargs="+", default=[-45, -40, -35, -30, -25], help="dBm a tone")
    parser.add_argument("--settle-ns", type=float, nargs="+", default=[20], help="settling before the window")
    parser.add_argument("--step-ps", type=float, nargs="+", default=[12.2], help="largest time step")
    parser.add_argument("--options", default="", help="ngspice options for every run, such as reltol=1e-4")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=Path("build/level_sweep"))
    arguments = parser.parse_args(argv)
    try:
        block_spec = spec.load(SPEC, root=ROOT)
        corners = {corner.name: corner for corner in block_spec.corners}
        points = [parse_point(text, corners) for text in arguments.point]
        if not arguments.netlist.is_file():
            raise SweepError(f"{arguments.netlist}: no such netlist")
        if any(sample < 0 for sample in arguments.samples) or arguments.jobs < 1:
            raise SweepError("samples must be 0 or more and jobs 1 or more")
        runs = [Run(point, sample, settle * 1e-9, step * 1e-12, level, arguments.options) for point in points
                for sample in arguments.samples for settle in arguments.settle_ns
                for step in arguments.step_ps for level in arguments.levels]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            found = list(pool.map(lambda run: simulate(block_spec, arguments.netlist.resolve(), arguments.work,
                                                       run), runs))
        readings = dict(zip(runs, found))
        print("\n".join(table(readings, runs) + settling(readings, runs)))
    except (SweepError, FlugmidError, ngspice.SimulationError) as error:
        print(f"level_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
