"""Tone and product amplitudes of a two-tone run, IIP3 by formula (43) and IIP2 by formula (8) of the thesis.

The amplitudes come from a least-squares fit of sines and cosines at every product of the two tones up to the
fourth order, on ngspice's own time points, so no resampling puts interpolation error into the small bins.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flugmid import FlugmidError, read_lines

PLAN = "tone_plan.txt"
ORDER = 4
KEYS = ("f1_hz", "f2_hz", "source_ohm", "start_s", "stop_s", "step_s")
HEADER = ["time", "vout"]

# ngspice's time points may land this far from the nominal times
TIME_SLACK = 1e-3


@dataclass(frozen=True)
class Plan:
    f1_hz: float
    f2_hz: float
    source_ohm: float
    start_s: float
    stop_s: float
    step_s: float
    levels: tuple  # (pin_dbm, waveform file name)


@dataclass(frozen=True)
class Reading:
    pin_dbm: float
    fundamental_v: tuple  # output amplitude at f1 and f2
    im3_v: tuple  # at 2 f1 - f2 and 2 f2 - f1
    im2_v: float  # at f2 - f1
    iip3_dbm: float
    iip3_side: str
    iip2_dbm: float


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlugmidError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlugmidError(f"{where}: {text!r} is not a finite number")
    return value


def read_plan(path):
    path = Path(path)
    values, levels = {}, []
    for number, line in enumerate(read_lines(path, "the deck wrote no tone plan"), 1):
        words = line.split()
        where = f"{path}: line {number}"
        if not words:
            continue
        if words[0] == "level" and len(words) == 3:
            levels.append((_number(words[1], where), words[2]))
        elif words[0] in values:
            raise FlugmidError(f"{where}: {words[0]} is given twice")
        elif words[0] in KEYS and len(words) == 2:
            values[words[0]] = _number(words[1], where)
        else:
            raise FlugmidError(f"{where}: {line.strip()!r} is not a plan line")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise FlugmidError(f"{path}: no {', '.join(missing)}")
    if not levels:
        raise FlugmidError(f"{path}: no level")
    plan = Plan(**values, levels=tuple(levels))
    if not 0 < plan.f1_hz < plan.f2_hz:
        raise FlugmidError(f"{path}: the tones must be 0 < f1 < f2, not {plan.f1_hz:g} and {plan.f2_hz:g} Hz")
    if not 0 <= plan.start_s < plan.stop_s or plan.step_s <= 0 or plan.source_ohm <= 0:
        raise FlugmidError(f"{path}: window {plan.start_s:g} to {plan.stop_s:g} s, step {plan.step_s:g} s"
                           f" and source {plan.source_ohm:g} ohm are not a window, a step and a resistance")
    return plan


def read_waveform(path, plan):
    """Times and values of a wrdata file over the plan's window; refuses a run that was cut short or has a gap."""
    path = Path(path)
    lines = read_lines(path, "ngspice wrote no waveform")
    if not lines:
        raise FlugmidError(f"{path}: empty")
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if number == 1 and words == HEADER:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise FlugmidError(f"{path}: line {number}: {line.strip()!r} is not a time and a value")
        rows.append(row)
    if not rows:
        raise FlugmidError(f"{path}: no time points")
    times, values = np.array(rows).T
    if np.any(np.diff(times) <= 0):
        raise FlugmidError(f"{path}: the times do not rise")

    slack = TIME_SLACK * plan.step_s
    if times[-1] < plan.stop_s - slack:
        raise FlugmidError(f"{path}: the run stops at {times[-1]:.6g} s, before the window's end at"
                           f" {plan.stop_s:.6g} s")
    inside = (times >= plan.start_s - slack) & (times <= plan.stop_s + slack)
    window = times[inside]
    if window.size < 2 or window[0] > plan.start_s + plan.step_s * (1 + TIME_SLACK):
        raise FlugmidError(f"{path}: the window starts late, at {window[0] if window.size else math.nan:.6g} s"
                           f" against {plan.start_s:.6g} s")
    if window[-1] < plan.stop_s - plan.step_s * (1 + TIME_SLACK):
        raise FlugmidError(f"{path}: the window ends early, at {window[-1]:.6g} s against {plan.stop_s:.6g} s")
    gaps = np.diff(window)
    if gaps.max() > plan.step_s * (1 + TIME_SLACK):
        where = window[np.argmax(gaps)]
        raise FlugmidError(f"{path}: a gap of {gaps.max():.4g} s at {where:.6g} s, more than the step of"
                           f" {plan.step_s:.4g} s")
    needed = math.floor((plan.stop_s - plan.start_s) / plan.step_s)
    if window.size < needed:
        raise FlugmidError(f"{path}: {window.size} points in the window, fewer than the {needed} that the step"
                           " allows")
    return window, values[inside]


def products(f1, f2, order=ORDER):
    """Every frequency |m f1 + n f2| with |m| + |n| <= order, DC included, each once."""
    found = {}
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if abs(m) + abs(n) <= order:
                frequency = abs(m * f1 + n * f2)
                found.setdefault(round(frequency), frequency)
    return sorted(found.values())


def amplitudes(times, values, frequencies):
    """Peak amplitude at each frequency, by least squares weighted with each point's share of the window."""
    weights = np.zeros_like(times)
    steps = np.diff(times)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    columns, owners = [], []
    for index, frequency in enumerate(frequencies):
        if frequency == 0:
            columns.append(np.ones_like(times))
            owners.append(index)
        else:
            phase = 2 * np.pi * frequency * times
            columns += [np.cos(phase), np.sin(phase)]
            owners += [index, index]
    scale = np.sqrt(weights)
    basis = np.array(columns).T * scale[:, None]
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise FlugmidError("the window is too short to tell the products apart")
    coefficients, *_ = np.linalg.lstsq(basis, values * scale, rcond=None)
    found = np.zeros(len(frequencies))
    for owner, coefficient in zip(owners, coefficients):
        found[owner] += coefficient ** 2
    return dict(zip(frequencies, np.sqrt(found)))


def _db(volts, what):
    if not volts > 0:
        raise FlugmidError(f"no {what} in the output")
    return 20 * math.log10(volts)


def measure(times, values, plan, pin_dbm):
    f1, f2 = plan.f1_hz, plan.f2_hz
    frequencies = products(f1, f2)
    found = amplitudes(times, values, frequencies)

    def at(frequency):
        return found[min(frequencies, key=lambda known: abs(known - frequency))]

    fundamental = (at(f1), at(f2))
    im3 = (at(2 * f1 - f2), at(2 * f2 - f1))
    im2 = at(f2 - f1)

    # formula (43), each sideband against its neighbouring tone, the worse one reported
    sides = {}
    for side, tone, product in (("low", fundamental[0], im3[0]), ("high", fundamental[1], im3[1])):
        sides[side] = pin_dbm + (_db(tone, f"tone of the {side} side") - _db(product, f"{side} IM3")) / 2
    side = min(sides, key=sides.get)

    # formula (8), the weaker tone against IM2 at the difference frequency
    iip2 = pin_dbm + _db(min(fundamental), "tone") - _db(im2, "IM2")
    return Reading(pin_dbm, fundamental, im3, im2, sides[side], side, iip2)


def slopes(first, second):
    """dB of IM3 and of IM2 for each dB of input between two readings."""
    step = second.pin_dbm - first.pin_dbm
    if abs(step) < 1:
        raise FlugmidError(f"the two levels are {step:g} dB apart, too close for a slope")
    im3 = (_db(max(second.im3_v), "IM3") - _db(max(first.im3_v), "IM3")) / step
    im2 = (_db(second.im2_v, "IM2") - _db(first.im2_v, "IM2")) / step
    return im3, im2


def evaluate(folder):
    """The lines that the bench prints, from the plan and waveforms in one run folder."""
    folder = Path(folder)
    plan = read_plan(folder / PLAN)
    readings = [measure(*read_waveform(folder / name, plan), plan, level) for level, name in plan.levels]
    first = readings[0]
    lines = [f"pin_dbm = {first.pin_dbm:.6g}", f"iip3_dbm = {first.iip3_dbm:.6g}",
             f"iip2_dbm = {first.iip2_dbm:.6g}"]
    for index, reading in enumerate(readings[1:], 2):
        lines.append(f"iip3_dbm_{index} = {reading.iip3_dbm:.6g}")
    if len(readings) > 1:
        im3, im2 = slopes(readings[0], readings[1])
        lines += [f"im3_slope = {im3:.6g}", f"im2_slope = {im2:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flugmid.tone",
                                     description="IIP3 and IIP2 of the two-tone runs of one run folder.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder, default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("flugmid: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = evaluate(arguments.folder)
    except FlugmidError as error:
        for line in error.lines:
            print(f"flugmid: {line}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
