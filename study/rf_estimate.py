"""S11 and NF of osi_lna at every process corner and at the ends of the supply and temperature ranges."""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flugmid import FlugmidError, benches, ngspice, read_lines, spec  # noqa: E402
from flugmid.blocks.osi_lna import equations  # noqa: E402

SPEC = Path("specs/osi_lna.yaml")
CELL = "osi_lna"
STEP_HZ = 10e6
NOISE_HZ = 2e9
REFERENCE_K = 290.0
SWEEP = "zin.txt"
SWEEP_HEADER = ["frequency", "zin_re", "zin_im"]
FIGURES = ("gain_sq", "onoise_sq")

# A noise factor this far below 1 means the output noise and the gain disagree.
FACTOR_FLOOR = 1 - 1e-6


class EstimateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: spec.Corner
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{self.corner.name} {self.temp:g} C {self.vdd:g} V"

    @property
    def folder(self):
        return f"{self.corner.name}_{self.temp:g}C_{self.vdd:g}V"


@dataclass(frozen=True)
class Result:
    point: Point
    frequencies: np.ndarray
    s11: np.ndarray
    s11_db: float
    s11_hz: float
    nf_db: float


def load_spec():
    return spec.load(SPEC, root=ROOT)


def upper_limit(block_spec, name):
    rows = [row for row in block_spec.limits if row.name == name and row.max is not None]
    if len(rows) != 1:
        raise EstimateError(f"{block_spec.path}: no single upper limit named {name}")
    return rows[0].max


def ports(block_spec):
    trims = [f"TRIM{bit}" for bit in range(block_spec.trim_bits)]
    return ["INP", "INN", "OUTP", "OUTN", *trims, "IREP", "VDD", "VSS"]


def points(block_spec):
    return [Point(corner, temp, vdd) for corner in block_spec.corners
            for temp in block_spec.temperatures_c for vdd in block_spec.supply_v]


def _lines(path, missing):
    try:
        return read_lines(path, missing)
    except FlugmidError as error:
        raise EstimateError(*error.lines) from None


def read_netlist(path, expected):
    """The netlist's absolute path, once it holds osi_lna with the expected ports in order."""
    path = Path(path)
    # join continuation lines
    lines = []
    for line in _lines(path, "no such netlist"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            found = [word.upper() for word in words[2:] if "=" not in word]
            if found != expected:
                raise EstimateError(f"{path}: {CELL} has the ports {' '.join(found)},"
                                    f" not {' '.join(expected)}")
            if not any(later.split()[:1] and later.split()[0].lower() == ".ends" for later in lines[index:]):
                raise EstimateError(f"{path}: {CELL} has no .ends")
            return path.resolve()
    raise EstimateError(f"{path}: no {CELL} subcircuit")


def sweep(band_ghz):
    low, high = (value * 1e9 for value in band_ghz)
    return low, high, round((high - low) / STEP_HZ) + 1


def deck(netlist, block_spec, point, code=None):
    """The deck at one point, at a fixed trim code or, with none given, at the code the benches' calibration finds."""
    if code is not None and not 0 <= code < 2 ** block_spec.trim_bits:
        raise EstimateError(f"trim code {code} does not fit in {block_spec.trim_bits} bits")
    low, high, count = sweep(block_spec.band_ghz)
    source = benches.source(block_spec)
    level = f"{point.vdd:g}"
    corner = point.corner
    lines = [
        f"* {CELL} S11 and NF at {point.label}, " + ("calibrated trim code" if code is None else f"trim code {code}"),
        *ngspice.models(corner.mos, corner.res, corner.cap),
        f".temp {point.temp:g}",
        f'.include "{netlist}"',
        "",
        source.supply(level),
        source.trim(0, level, calibrated=True) if code is None else source.trim(code, level),
        source.port("dc 0 ac 1"),
        "* the balun's controlled sources add no noise",
        source.balun(),
        "",
        source.dut(),
        "",
        ".control",
        *([source.calibrate(), ""] if code is None else []),
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {count} {low:g} {high:g}",
        "let zin = v(inp, inn) / ((i(vsensp) - i(vsensn)) / 2)",
        "let zin_re = real(zin)",
        "let zin_im = imag(zin)",
        f"wrdata {SWEEP} zin_re zin_im",
        "",
        "* gain from the port's open-circuit voltage",
        f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let gain_sq = mag(v(outp, outn) / v(src)) ^ 2",
        "print gain_sq",
        f"noise v(outp, outn) vsrc lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let onoise_sq = onoise_spectrum ^ 2",
        "print onoise_sq",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, band_ghz):
    """Frequencies and complex input impedances of a wrdata file covering exactly the band's sweep."""
    path = Path(path)
    lines = _lines(path, "ngspice wrote no input impedance")
    if not lines or lines[0].split() != SWEEP_HEADER:
        raise EstimateError(f"{path}: the first line is not '{' '.join(SWEEP_HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(SWEEP_HEADER) or not all(math.isfinite(value) for value in row):
            raise EstimateError(f"{path}: line {number}: {line.strip()!r} is not three finite numbers")
        rows.append(row)

    low, high, count = sweep(band_ghz)
    table = np.array(rows).reshape(-1, len(SWEEP_HEADER))
    frequencies = table[:, 0]
    if (len(rows) != count or not np.isclose(frequencies[0], low, rtol=1e-9)
            or not np.isclose(frequencies[-1], high, rtol=1e-9) or not np.all(np.diff(frequencies) > 0)):
        span = f"{frequencies[0]:g} to {frequencies[-1]:g} Hz" if rows else "nothing"
        raise EstimateError(f"{path}: the sweep must run from {low:g} to {high:g} Hz in {count} points,"
                            f" not {span} in {len(rows)}")
    return frequencies, table[:, 1] + 1j * table[:, 2]


def reflection_db(zin, reference):
    """20 log |Gamma| against the reference impedance, -inf on an exact match."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs((zin - reference) / (zin + reference)))


def worst_index(values):
    """Index of the greatest value, the earlier one on a tie."""
    return int(np.argmax(values))


def noise_figure_db(output_noise, gain_sq, source_ohm, temp):
    """Total output noise over the source resistor's part at the circuit temperature, referred to 290 K."""
    source_part = equations.thermal_density(temp) * source_ohm * gain_sq
    if not (math.isfinite(output_noise) and math.isfinite(source_part) and output_noise > 0 and source_part > 0):
        raise EstimateError(f"no noise factor from an output noise of {output_noise} V2/Hz"
                            f" and a squared gain of {gain_sq}")
    factor = output_noise / source_part
    if factor < FACTOR_FLOOR:
        raise EstimateError(f"output noise {output_noise:g} V2/Hz lies below the source's own part"
                            f" {source_part:g} V2/Hz")
    referred = 1 + max(factor - 1, 0) * (temp + 273.15) / REFERENCE_K
    return 10 * math.log10(referred)


def simulate(netlist, block_spec, point, work, code=None):
    folder = Path(work, point.folder)
    # a sweep from an earlier run must not stand in for one that ngspice failed to write
    (folder / SWEEP).unlink(missing_ok=True)
    figures = ngspice.run(deck(netlist, block_spec, point, code), folder, FIGURES)
    frequencies, zin = read_sweep(folder / SWEEP, block_spec.band_ghz)
    s11 = reflection_db(zin, block_spec.differential_ohm)
    index = worst_index(s11)
    nf_db = noise_figure_db(figures["onoise_sq"], figures["gain_sq"], block_spec.source_ohm, point.temp)
    return Result(point, frequencies, s11, float(s11[index]), float(frequencies[index]), nf_db)


def run_points(netlist, block_spec, work, jobs, report=None, code=None):
    """Every point's result in the order of points(), each reported as soon as it and those before it are done."""
    pool = ThreadPoolExecutor(jobs)
    futures = [pool.submit(simulate, netlist, block_spec, point, work, code) for point in points(block_spec)]
    results = []
    try:
        for future in futures:
            results.append(future.result())
            if report:
                report(results[-1])
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def worst(results, figure):
    """The result with the greatest figure, the earlier one on a tie."""
    if not results:
        raise EstimateError("no results")
    return max(results, key=lambda result: getattr(result, figure))


def verdict(value, limit):
    return "within" if value <= limit else "above"


def row(result):
    point = result.point
    return (f"{point.corner.name:8s} {point.temp:6g} {point.vdd:6g} {result.s11_db:8.3f}"
            f" {result.s11_hz / 1e9:7.3f} {result.nf_db:7.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "build/extracted/osi_lna.spice")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, one thread each")
    parser.add_argument("--work", default=ROOT / "build/rf_estimate")
    parser.add_argument("--code", type=int, help="a fixed trim code in place of the benches' calibration")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    started = time.monotonic()
    try:
        if not os.environ.get("PDK_ROOT"):
            raise EstimateError("PDK_ROOT is not set, so the kit's models cannot be found")
        block_spec = load_spec()
        limits = {"s11_db": upper_limit(block_spec, "s11"), "nf_db": upper_limit(block_spec, "nf")}
        netlist = read_netlist(arguments.netlist, ports(block_spec))
        print(f"{'corner':8s} {'temp C':>6s} {'vdd V':>6s} {'S11 dB':>8s} {'at GHz':>7s} {'NF dB':>7s}", flush=True)
        results = run_points(netlist, block_spec, arguments.work, arguments.jobs,
                             lambda result: print(row(result), flush=True))
        s11, nf = worst(results, "s11_db"), worst(results, "nf_db")
    except (EstimateError, ngspice.SimulationError) as error:
        print(f"rf_estimate: {error}", file=sys.stderr)
        return 1
    except FlugmidError as error:
        for line in error.lines:
            print(f"rf_estimate: {line}", file=sys.stderr)
        return 1

    print(f"worst S11 {s11.s11_db:.3f} dB at {s11.point.label}, {s11.s11_hz / 1e9:.3f} GHz,"
          f" {verdict(s11.s11_db, limits['s11_db'])} the {limits['s11_db']:g} dB limit")
    print(f"worst NF {nf.nf_db:.3f} dB at {nf.point.label}, {verdict(nf.nf_db, limits['nf_db'])}"
          f" the {limits['nf_db']:g} dB limit")
    print(f"s11_db = {s11.s11_db:.3f}")
    print(f"nf_db = {nf.nf_db:.3f}")
    print(f"{len(results)} points in {time.monotonic() - started:.1f} s on {arguments.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
