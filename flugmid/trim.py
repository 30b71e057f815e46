"""Trim calibration at the test condition: the smallest code whose replica current reaches the target."""

import math
import os
import re
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from flugmid import FlugmidError, benches, ngspice, read_lines
from flugmid.netlist import write
from flugmid.spec import is_number

DEFAULT_WORK = "build/calibrate"
DEFAULT_TABLE = "build/report/calibration.txt"

# a line of the trim bench's output that names a replica current, read or not
CURRENT_LINE = re.compile(r"^\s*replica_ua_([^\s=]*)\s*(.*?)\s*$")
CODE = re.compile(r"0|[1-9][0-9]*")
VALUE = re.compile(r"=\s*(\S+)")


@dataclass(frozen=True)
class Calibration:
    corner: str
    code: int
    target_ua: float
    replica_ua: float
    lsb_ua: float
    bias_err_lsb: float


# solver
def table_of(where, currents, bits):
    """The currents as a dict of every code, or FlugmidError with a line for each problem, each led by where."""
    pairs = list(currents.items()) if isinstance(currents, Mapping) else list(currents)
    top = 2 ** bits - 1
    table, problems = {}, []
    for code, current in pairs:
        if not isinstance(code, int) or isinstance(code, bool):
            problems.append(f"{where}: code {code!r} is not a whole number")
            continue
        if code in table:
            problems.append(f"{where}: code {code} is given twice")
            continue
        if not 0 <= code <= top:
            problems.append(f"{where}: code {code} is outside 0 to {top}")
            continue
        if not is_number(current) or not math.isfinite(current):
            problems.append(f"{where}: replica current {current!r} uA at code {code} is not a finite number")
        table[code] = current
    missing = [str(code) for code in range(top + 1) if code not in table]
    if missing:
        problems.append(f"{where}: no replica current at code {', '.join(missing)}")
    if problems:
        raise FlugmidError(*problems)
    return table


def solve(corner, currents, target_ua, bits):
    """The smallest code whose current reaches target_ua, from currents as code: uA (a mapping or pairs)."""
    where = f"corner {corner}"
    table = table_of(where, currents, bits)
    if not is_number(target_ua) or not math.isfinite(target_ua):
        raise FlugmidError(f"{where}: target {target_ua!r} uA is not a finite number")

    top = 2 ** bits - 1
    lsb_ua = (table[top] - table[0]) / top
    if lsb_ua <= 0:
        raise FlugmidError(f"{where}: replica current {table[top]:.6g} uA at code {top} is not above"
                           f" {table[0]:.6g} uA at code 0, so the trim has no LSB")

    passing = [code for code in sorted(table) if table[code] >= target_ua]
    if not passing:
        largest = max(sorted(table), key=table.get)
        raise FlugmidError(f"{where}: no code reaches the target {target_ua:g} uA; the largest replica current"
                           f" is {table[largest]:.6g} uA at code {largest}")
    code = min(passing)
    return Calibration(corner, code, target_ua, table[code], lsb_ua, (table[code] - target_ua) / lsb_ua)


# trim bench
def deck(block_spec, corner, netlist):
    """The trim bench at the test condition on one corner's models."""
    text = benches.render("trim", block_spec)
    return benches.standalone(text, netlist, block_spec.test_temp_c, block_spec.test_vdd_v,
                              ngspice.models(corner.mos, corner.res, corner.cap))


def currents(log, corner, bits):
    """The replica current of every code from the replica_ua_N lines of a trim bench's log."""
    where = f"corner {corner}: {log}"
    try:
        lines = read_lines(log, "no such log")
    except FlugmidError as error:
        raise FlugmidError(*(f"corner {corner}: {line}" for line in error.lines)) from None
    text = "\n".join(lines)
    if ngspice.ERROR.search(text):
        raise FlugmidError(f"{where}: ngspice failed: {ngspice.first_error(text)}")

    pairs = []
    for number, line in enumerate(lines, 1):
        match = CURRENT_LINE.match(line)
        if not match:
            continue
        code, rest = match[1], match[2]
        value = VALUE.fullmatch(rest)
        if not CODE.fullmatch(code) or not value:
            raise FlugmidError(f"{where}: line {number}: cannot read {line.strip()!r}")
        try:
            current = float(value[1])
        except ValueError:
            raise FlugmidError(f"{where}: line {number}: {value[1]!r} is not a number") from None
        pairs.append((int(code), current))
    if not pairs:
        raise FlugmidError(f"{where}: ngspice printed no replica current")
    return table_of(where, pairs, bits)


def run_corner(block_spec, corner, netlist, folder):
    try:
        ngspice.run(deck(block_spec, corner, netlist), folder)
    except ngspice.SimulationError as error:
        raise FlugmidError(f"corner {corner.name}: {error}") from None
    table = currents(Path(folder) / "run.log", corner.name, block_spec.trim_bits)
    return solve(corner.name, table, block_spec.replica_target_ua, block_spec.trim_bits)


def calibrate(block_spec, netlist, work=DEFAULT_WORK, jobs=None):
    """A Calibration for every corner of the spec, in its order; ngspice runs in WORK/CORNER."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlugmidError(f"{netlist}: no such netlist")
    corners = block_spec.corners
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    jobs = max(1, min(jobs, len(corners)))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_corner, block_spec, corner, netlist, Path(work) / corner.name)
                   for corner in corners]
    results, problems = [], []
    for future in futures:
        try:
            results.append(future.result())
        except FlugmidError as error:
            problems += error.lines
    if problems:
        raise FlugmidError(*problems)
    return results


# printout and table
def line(result):
    return (f"{result.corner} code {result.code} target_ua {result.target_ua:.4g}"
            f" replica_ua {result.replica_ua:.4g}")


def table(results, netlist, block_spec):
    head = (f"# Written by flugmid calibrate: trim codes of {block_spec.cell} on {netlist}"
            f" at {block_spec.test_temp_c:g} C and {block_spec.test_vdd_v:g} V")
    rows = [f"{result.corner} code {result.code} target_ua {result.target_ua:.6g}"
            f" replica_ua {result.replica_ua:.6g} lsb_ua {result.lsb_ua:.6g}"
            f" bias_err_lsb {result.bias_err_lsb:.4f}" for result in results]
    return "\n".join([head, *rows]) + "\n"


def write_table(results, netlist, block_spec, out=DEFAULT_TABLE):
    write(table(results, netlist, block_spec), out)
