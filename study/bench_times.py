"""Time of runs of each bench on one core, on the extracted netlist, by default at tt and the test condition."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flugmid import FlugmidError, benches, ngspice, spec  # noqa: E402

SPEC = Path("specs/osi_lna.yaml")
CORNER = "tt"
POSTED = ("tone", "tone_sample", "slope", "slope_sample")
ANALYSIS = "Total analysis time (seconds)"
ELAPSED = "Total elapsed time (seconds)"


class TimingError(RuntimeError):
    pass


def load_spec():
    return spec.load(SPEC, root=ROOT)


def with_rusage(deck):
    """The deck with ngspice's rusage report at the end of its control block."""
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise TimingError(f"the deck has {len(ends)} .endc lines, not one")
    lines.insert(ends[0], "rusage")
    return "\n".join(lines) + "\n"


def seconds(log, name):
    """The one value of 'name = seconds' in an ngspice log."""
    found = [line for line in log.splitlines() if line.strip().startswith(name)]
    if len(found) != 1:
        raise TimingError(f"the log has {len(found)} lines of {name!r}, not one")
    _, equals, value = found[0].partition("=")
    try:
        number = float(value) if equals else math.nan
    except ValueError:
        number = math.nan
    if not math.isfinite(number) or number < 0:
        raise TimingError(f"{found[0].strip()!r} is not a time in seconds")
    return number


def times(log):
    """ngspice's own analysis and elapsed seconds, from the rusage report of a log."""
    analysis, elapsed = seconds(log, ANALYSIS), seconds(log, ELAPSED)
    # rusage prints the elapsed time to the millisecond
    if analysis > elapsed + 1e-3:
        raise TimingError(f"the analysis took {analysis:g} s of an elapsed {elapsed:g} s")
    return analysis, elapsed


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise TimingError("no runs to take a median of")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def time_bench(name, block_spec, models, netlist, folder, temp=None, vdd=None):
    temp = block_spec.test_temp_c if temp is None else temp
    vdd = block_spec.test_vdd_v if vdd is None else vdd
    deck = benches.standalone(with_rusage(benches.render(name, block_spec)), netlist, temp, vdd, models)
    begun = time.monotonic()
    ngspice.run(deck, folder)
    wall = time.monotonic() - begun
    analysis, elapsed = times((Path(folder) / "run.log").read_text())

    # the tone benches count their post script too, because sign-off runs it with each run
    post = 0.0
    if name in POSTED:
        begun = time.monotonic()
        done = subprocess.run([sys.executable, "-m", "flugmid.tone", str(folder)], cwd=ROOT, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
        post = time.monotonic() - begun
        if done.returncode != 0:
            raise TimingError(f"the post script of {name} failed: {done.stderr.strip()}")
    return wall, analysis, elapsed, post


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/extracted/osi_lna.spice")
    parser.add_argument("--work", type=Path, default=ROOT / "build/bench_times")
    parser.add_argument("--cpu", type=int, help="the one core that every run is pinned to")
    parser.add_argument("--corner", default=CORNER, help=f"a corner of the spec, default {CORNER}")
    parser.add_argument("--temp", type=float, help="C, default the test temperature")
    parser.add_argument("--vdd", type=float, help="V, default the test supply")
    parser.add_argument("--repeat", type=int, default=1, help="runs of each bench, with their median, default 1")
    parser.add_argument("names", nargs="*", default=list(benches.DECKS), help="benches to time, default all")
    arguments = parser.parse_args(argv)

    try:
        unknown = [name for name in arguments.names if name not in benches.DECKS]
        if unknown:
            raise TimingError(f"no bench named {', '.join(unknown)} (known: {', '.join(benches.DECKS)})")
        if not arguments.netlist.is_file():
            raise TimingError(f"{arguments.netlist}: no such file (make netlist layout, then signoff extract)")
        if not os.environ.get("PDK_ROOT"):
            raise TimingError("PDK_ROOT is not set, so the kit's models cannot be found")
        if arguments.cpu is not None:
            # ngspice and the post script inherit the mask
            os.sched_setaffinity(0, {arguments.cpu})
        if arguments.repeat < 1:
            raise TimingError(f"--repeat {arguments.repeat} is not a count of 1 or more")
        block_spec = load_spec()
        corners = {corner.name: corner for corner in block_spec.corners}
        if arguments.corner not in corners:
            raise TimingError(f"no corner named {arguments.corner} (known: {', '.join(corners)})")
        corner = corners[arguments.corner]
        models = ngspice.models(corner.mos, corner.res, corner.cap)
        print(f"{'bench':6s} {'wall s':>7s} {'ngspice s':>9s} {'analysis s':>10s} {'post s':>6s}", flush=True)
        for name in arguments.names:
            elapsed_runs = []
            for _ in range(arguments.repeat):
                wall, analysis, elapsed, post = time_bench(name, block_spec, models, arguments.netlist.resolve(),
                                                           arguments.work / name, arguments.temp, arguments.vdd)
                elapsed_runs.append(elapsed)
                print(f"{name:6s} {wall:7.2f} {elapsed:9.2f} {analysis:10.2f} {post:6.2f}", flush=True)
            if arguments.repeat > 1:
                print(f"{name}: ngspice median {median(elapsed_runs):.2f} s, {min(elapsed_runs):.2f} to"
                      f" {max(elapsed_runs):.2f} s over {arguments.repeat} runs", flush=True)
    except (TimingError, ngspice.SimulationError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    except FlugmidError as error:
        for line in error.lines:
            print(f"bench_times: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
