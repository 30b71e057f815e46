"""Trim range of an osi_lna netlist over the process corners and mismatch, read from terminal currents only."""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from flugmid import FlugmidError, benches, ngspice, spec  # noqa: E402
from mismatch import StudyError, spread  # noqa: E402

CODES = range(16)
TOP = CODES[-1]
MIDDLE = 8
WORKERS = 3
QUANTITIES = ("replica_ua", "m1_ua")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


# currents of one netlist and one sample

def currents(values, what):
    """Sixteen finite currents above zero, one a code."""
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise StudyError(f"{what}: {values!r} are not currents") from None
    if len(values) != len(CODES) or not all(math.isfinite(value) and value > 0 for value in values):
        raise StudyError(f"{what}: needs {len(CODES)} finite currents above zero, not {values}")
    return values


def replica(values, what="replica"):
    """Replica currents, which must rise with every code."""
    values = currents(values, what)
    falls = [code for code in CODES[1:] if values[code] <= values[code - 1]]
    if falls:
        raise StudyError(f"{what}: the current does not rise into code {', '.join(map(str, falls))}: {values}")
    return values


def lsb(values):
    """The end-point LSB of one die."""
    values = replica(values)
    return (values[TOP] - values[0]) / TOP


def span(values):
    values = replica(values)
    return values[TOP] / values[0]


def steps(values):
    """Each step in end-point LSB; item k is the step that rises into code k + 1."""
    values = replica(values)
    unit = lsb(values)
    return [(values[code] - values[code - 1]) / unit for code in CODES[1:]]


def widest(step_list):
    """The code that the widest step rises into, and that step; the lower code wins a tie."""
    step_list = list(step_list)
    if len(step_list) != TOP or not all(math.isfinite(value) for value in step_list):
        raise StudyError(f"needs {TOP} finite steps, not {step_list}")
    index = max(range(TOP), key=lambda position: (step_list[position], -position))
    return index + 1, step_list[index]


# picks over corners or samples

def largest(values):
    """The name and value of the largest entry; the first one wins a tie."""
    values = finite(values)
    name = max(values, key=values.get)
    return name, values[name]


def smallest(values):
    """The name and value of the smallest entry; the first one wins a tie."""
    values = finite(values)
    name = min(values, key=values.get)
    return name, values[name]


def finite(values):
    values = dict(values)
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
        raise StudyError(f"needs one or more finite values, not {values}")
    return values


def about_mean(values):
    """The least and greatest value as fractions above the mean."""
    values = list(values)
    spread(values)
    mean = statistics.fmean(values)
    return min(values) / mean - 1, max(values) / mean - 1


def corner_spread(values):
    """Greatest over least, with the corners of the least and the greatest."""
    low, least = smallest(values)
    high, greatest = largest(values)
    if least <= 0:
        raise StudyError(f"a spread of currents that reach {least} at {low}")
    return greatest / least, low, high


def three_sigma(sigma):
    if not (math.isfinite(sigma) and 0 <= 3 * sigma < 1):
        raise StudyError(f"a sigma over mean of {sigma} leaves no three-sigma range")
    return 3 * sigma


def span_needed(corner_ratio, sigma):
    if not (math.isfinite(corner_ratio) and corner_ratio >= 1):
        raise StudyError(f"a corner spread of {corner_ratio}")
    band = three_sigma(sigma)
    return corner_ratio * (1 + band) / (1 - band)


@dataclass(frozen=True)
class Window:
    ratio: float
    target: float
    top_corner: str
    bottom_corner: str


def window(ends, sigma):
    """The target window from each corner's (code 0, code 15) replica currents and the largest sigma.

    Its ratio is the least code-15 current less three sigma over the greatest code-0 current plus three
    sigma, and the target sits at its geometric middle.
    """
    ends = dict(ends)
    if not ends:
        raise StudyError("a target window needs one or more corners")
    for corner, pair in ends.items():
        if len(pair) != 2:
            raise StudyError(f"{corner}: needs the code 0 and code {TOP} currents, not {pair}")
    band = three_sigma(sigma)
    top_corner, top = smallest({corner: pair[1] for corner, pair in ends.items()})
    bottom_corner, bottom = largest({corner: pair[0] for corner, pair in ends.items()})
    if bottom <= 0:
        raise StudyError(f"a code 0 current of {bottom} at {bottom_corner}")
    high, low = top * (1 - band), bottom * (1 + band)
    return Window(high / low, math.sqrt(high * low), top_corner, bottom_corner)


# calibration of one sample, as the benches do it

@dataclass(frozen=True)
class Landing:
    """The smallest code whose replica reaches the target, how far above it lands and the step it rose by."""
    code: int | None
    above_lsb: float | None
    high: bool
    step_lsb: float | None

    @property
    def outside(self):
        return self.code is None or self.above_lsb > 1


def land(values, target):
    values = replica(values)
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise StudyError(f"a target of {target!r}")
    high = values[0] > target
    code = next((code for code in CODES if values[code] >= target), None)
    if code is None:
        return Landing(None, None, high, None)
    step = steps(values)[code - 1] if code else None
    return Landing(code, (values[code] - target) / lsb(values), high, step)


@dataclass(frozen=True)
class Sample:
    replica: list
    m1: list


@dataclass(frozen=True)
class Mismatch:
    sigma: float
    missed: int
    high: int
    outside: int
    calibrated: int
    m1_sigma: float | None
    m1_range: tuple | None
    widest: tuple | None


def summarise(samples, target, what):
    """One corner's mismatch samples (seed: Sample), calibrated to the target.

    The calibrated M1 spread is None when fewer than two samples reach a code.
    """
    if not samples:
        raise StudyError(f"{what}: no samples")
    landings = {seed: land(sample.replica, target) for seed, sample in samples.items()}
    calibrated = [currents(samples[seed].m1, f"{what} seed {seed} M1")[landing.code]
                  for seed, landing in landings.items() if landing.code is not None]
    stepped = {seed: landing.step_lsb for seed, landing in landings.items() if landing.step_lsb is not None}
    widest_landed = None
    if stepped:
        seed, value = largest(stepped)
        widest_landed = (value, seed, landings[seed].code)
    return Mismatch(
        sigma=spread(sample.replica[MIDDLE] for sample in samples.values()),
        missed=sum(landing.code is None for landing in landings.values()),
        high=sum(landing.high for landing in landings.values()),
        outside=sum(landing.outside for landing in landings.values()),
        calibrated=len(calibrated),
        m1_sigma=spread(calibrated) if len(calibrated) > 1 else None,
        m1_range=about_mean(calibrated) if len(calibrated) > 1 else None,
        widest=widest_landed,
    )


# decks and runs

def names():
    return [f"{quantity}_c{code}" for code in CODES for quantity in QUANTITIES]


def deck(netlist, corner, seed, block_spec):
    """One operating point per code, the replica current (into IREP) and M1's source current printed."""
    vdd, temp = block_spec.test_vdd_v, block_spec.test_temp_c
    source = benches.source(block_spec)
    # The sign-off decks' sections and seed option, so seed N here draws as sample N there.
    lines = [
        f"* osi_lna trim range at {corner.name}, {temp:g} C, {vdd:g} V, seed {seed}",
        *ngspice.sample_models(corner.mos, corner.res, corner.cap, mismatch=bool(seed)),
        *([f".option seed={seed}"] if seed else []),
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".include {Path(netlist).resolve()}",
        source.supply(),
        source.trim(0, vdd),
        source.port(),
        source.balun(),
        source.dut(),
        ".control",
    ]
    for code in CODES:
        lines += [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]
        # M1's source current leaves INP through vsensp
        lines += ["op",
                  f"let replica_ua_c{code} = i(virep) * 1e6",
                  f"let m1_ua_c{code} = -i(vsensp) * 1e6",
                  f"print replica_ua_c{code} m1_ua_c{code}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_figures(log, wanted):
    """Each wanted figure, printed once as 'name = number'; garbled, doubled or missing ones are refused."""
    wanted = set(wanted)
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in wanted:
            continue
        name, text = match[1], match[2]
        if name in found:
            raise StudyError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{name}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{name}: {text!r} is not a finite number")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise StudyError(f"no {', '.join(missing)} in the output")
    return found


def sample(figures):
    return Sample([figures[f"replica_ua_c{code}"] for code in CODES], [figures[f"m1_ua_c{code}"] for code in CODES])


def one(job):
    folder, text = job
    ngspice.run(text, folder, names())
    try:
        return sample(read_figures((Path(folder) / "run.log").read_text(), names()))
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None


def simulate(jobs):
    """Runs (folder, deck) jobs, WORKERS at a time; the first failure cancels every run not yet started."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and not future.cancelled() and future.exception()]
        if failed:
            pool.shutdown(cancel_futures=True)
            raise failed[0].exception()
        return [future.result() for future in futures]


def subckt(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    text = path.read_text()
    opened = re.search(r"^\.subckt\s+osi_lna\s", text, re.M | re.I)
    if not opened or not re.search(r"^\.ends\b", text[opened.end():], re.M | re.I):
        raise StudyError(f"{path}: no osi_lna subcircuit")
    return path


# the study

def study(arguments, block_spec):
    netlist = subckt(arguments.netlist)
    corners = {corner.name: corner for corner in block_spec.corners}
    seeds = range(1, arguments.samples + 1)
    out = Path(arguments.out)
    jobs = [(out / "nominal" / name, deck(netlist, corner, 0, block_spec)) for name, corner in corners.items()]
    jobs += [(out / "mismatch" / name / f"seed_{seed}", deck(netlist, corners[name], seed, block_spec))
             for name in arguments.mismatch_corners for seed in seeds]
    results = iter(simulate(jobs))
    nominal = {name: next(results) for name in corners}
    mismatch = {name: {seed: next(results) for seed in seeds} for name in arguments.mismatch_corners}
    for name, result in nominal.items():
        replica(result.replica, f"{name} replica")
        currents(result.m1, f"{name} M1")
    for name, samples in mismatch.items():
        for seed, result in samples.items():
            replica(result.replica, f"{name} seed {seed} replica")

    print(f"Process corners without mismatch, {block_spec.test_temp_c:g} C, {block_spec.test_vdd_v:g} V."
          f" Steps are in end-point LSB and named by the code they rise into.")
    print(f"{'corner':8s} {'code 0 uA':>10s} {'code 15 uA':>10s} {'span':>7s} {'first':>6s} {'last':>6s}"
          f" {'widest':>6s} {'code':>4s} {'M1 c0 uA':>9s} {'M1 c15 uA':>9s}")
    for name, result in nominal.items():
        current, step_list = result.replica, steps(result.replica)
        code, value = widest(step_list)
        print(f"{name:8s} {current[0]:10.3f} {current[TOP]:10.3f} {span(current):7.4f} {step_list[0]:6.3f}"
              f" {step_list[-1]:6.3f} {value:6.3f} {code:4d} {result.m1[0]:9.2f} {result.m1[TOP]:9.2f}")

    middle = {name: result.replica[MIDDLE] for name, result in nominal.items()}
    ratio, low, high = corner_spread(middle)
    sigmas = {name: spread(result.replica[MIDDLE] for result in samples.values())
              for name, samples in mismatch.items()}
    sigma_corner, sigma = largest(sigmas)
    tight_corner, tight = smallest({name: span(result.replica) for name, result in nominal.items()})
    limits = window({name: (result.replica[0], result.replica[TOP]) for name, result in nominal.items()}, sigma)
    covered = "three sigma either way at every corner" if limits.ratio > 1 else "short of three sigma"
    print()
    print(f"replica at code {MIDDLE}: {middle[low]:.3f} uA ({low}) to {middle[high]:.3f} uA ({high}),"
          f" corner spread {ratio:.4f}")
    print(f"largest replica sigma/mean at code {MIDDLE}: {100 * sigma:.3f} % ({sigma_corner})")
    print(f"span needed, corner spread x (1 + 3 sigma)/(1 - 3 sigma): {span_needed(ratio, sigma):.4f}")
    print(f"smallest span reached: {tight:.4f} ({tight_corner})")
    print(f"target window: {limits.ratio:.4f}, {covered} (code {TOP} at {limits.top_corner},"
          f" code 0 at {limits.bottom_corner}), geometric middle {limits.target:.3f} uA")

    given = "--target" if arguments.target is not None else "test.replica_target_ua"
    target = arguments.target if arguments.target is not None else block_spec.replica_target_ua
    print()
    print(f"Mismatch, {len(seeds)} samples a corner, calibrated to {target:.3f} uA ({given})."
          f" M1 is taken over the samples that reach a code.")
    print(f"{'corner':8s} {'repl c8 s/m %':>13s} {'no code':>7s} {'high at 0':>9s} {'outside':>7s}"
          f" {'M1 cal s/m %':>12s} {'M1 range %':>15s}  widest step landed on (LSB)")
    short = []
    for name, samples in mismatch.items():
        row = summarise(samples, target, name)
        landed = "none" if row.widest is None else \
            f"{row.widest[0]:.3f} (seed {row.widest[1]}, code {row.widest[2]})"
        if row.m1_sigma is None:
            short.append(f"{name} ({row.calibrated} of {len(samples)})")
            m1 = f"{'-':>12s} {'-':>7s} {'-':>7s}"
        else:
            m1 = f"{100 * row.m1_sigma:12.3f} {100 * row.m1_range[0]:+7.2f} {100 * row.m1_range[1]:+7.2f}"
        print(f"{name:8s} {100 * row.sigma:13.3f} {row.missed:7d} {row.high:9d} {row.outside:7d} {m1}  {landed}")
    # The table is printed whole first, so the rows that did calibrate are not lost.
    if short:
        raise StudyError(f"too few samples reach the target for a calibrated M1 spread at {', '.join(short)}")


def main(argv=None):
    try:
        block_spec = spec.load("specs/osi_lna.yaml", root=ROOT)
    except FlugmidError as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    corners = [corner.name for corner in block_spec.corners]
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--mismatch-corners", nargs="+", default=corners, choices=corners)
    parser.add_argument("--target", type=float, help="replica target in uA (default: test.replica_target_ua)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/study/trim_range")
    arguments = parser.parse_args(argv)
    if not 2 <= arguments.samples <= 200:
        parser.error("--samples must be from 2 to 200")
    if arguments.target is not None and not (math.isfinite(arguments.target) and arguments.target > 0):
        parser.error("--target must be a current above 0 uA")
    if len(set(arguments.mismatch_corners)) != len(arguments.mismatch_corners):
        parser.error("--mismatch-corners names a corner twice")
    if block_spec.trim_bits != 4:
        parser.error(f"the study sweeps 4 trim bits, and the spec has {block_spec.trim_bits}")
    try:
        study(arguments, block_spec)
    except (StudyError, ngspice.SimulationError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
