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

from flugmid import FlugmidError, ngspice, read_lines

PLAN = "tone_plan.txt"
ORDER = 4
KEYS = ("f1_hz", "f2_hz", "source_ohm")
HEADER = ["time", "vout"]

# figure: the number of levels it reads
FIGURES = {"iip3": 1, "iip2": 1, "im3_slope": 2, "im2_slope": 2}

# ngspice's time points may land this far from the nominal times
TIME_SLACK = 1e-3

# Multiples of the tone spacing just above the fitted products hold whole cycles of the window and no product
# below the tenth order, so what a fit of the residual finds there is the floor under IM2.
FLOOR_MULTIPLES = range(ORDER + 1, ORDER + 6)


@dataclass(frozen=True)
class Level:
    pin_dbm: float
    waveform: str
    start_s: float  # the fitted window
    stop_s: float
    step_s: float  # the transient's largest step


@dataclass(frozen=True)
class Plan:
    f1_hz: float
    f2_hz: float
    source_ohm: float
    levels: tuple  # Level, in the order run
    figures: tuple  # (figure, (pin_dbm, ...)), in the order given


@dataclass(frozen=True)
class Reading:
    pin_dbm: float
    fundamental_v: tuple  # output amplitude at f1 and f2
    im3_v: tuple  # at 2 f1 - f2 and 2 f2 - f1
    im2_v: float  # at f2 - f1
    iip3_dbm: float
    iip3_side: str
    iip2_dbm: float
    floor_v: float  # the largest amplitude of the residual at the floor frequencies

    @property
    def im2_over_floor_db(self):
        return db(self.im2_v, "IM2") - db(self.floor_v, "floor")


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
    values, levels, figures = {}, {}, {}
    for number, line in enumerate(read_lines(path, "the deck wrote no tone plan"), 1):
        words = line.split()
        where = f"{path}: line {number}"
        if not words:
            continue
        if words[0] == "level" and len(words) == 6:
            level = Level(_number(words[1], where), words[2], *(_number(word, where) for word in words[3:]))
            if level.pin_dbm in levels:
                raise FlugmidError(f"{where}: level {level.pin_dbm:g} dBm is given twice")
            if not 0 <= level.start_s < level.stop_s or level.step_s <= 0:
                raise FlugmidError(f"{where}: window {level.start_s:g} to {level.stop_s:g} s and step"
                                   f" {level.step_s:g} s are not a window and a step")
            levels[level.pin_dbm] = level
        elif words[0] in FIGURES and len(words) == 1 + FIGURES[words[0]]:
            if words[0] in figures:
                raise FlugmidError(f"{where}: {words[0]} is given twice")
            figures[words[0]] = tuple(_number(word, where) for word in words[1:])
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
    if not figures:
        raise FlugmidError(f"{path}: no figure")
    for figure, wanted in figures.items():
        unknown = [f"{level:g}" for level in wanted if level not in levels]
        if unknown:
            raise FlugmidError(f"{path}: {figure} reads {', '.join(unknown)} dBm, which no level line runs")
    unread = [f"{level:g}" for level in levels if not any(level in wanted for wanted in figures.values())]
    if unread:
        raise FlugmidError(f"{path}: no figure reads the level of {', '.join(unread)} dBm")
    plan = Plan(**values, levels=tuple(levels.values()), figures=tuple(figures.items()))
    if not 0 < plan.f1_hz < plan.f2_hz:
        raise FlugmidError(f"{path}: the tones must be 0 < f1 < f2, not {plan.f1_hz:g} and {plan.f2_hz:g} Hz")
    if plan.source_ohm <= 0:
        raise FlugmidError(f"{path}: source {plan.source_ohm:g} ohm is not a resistance")
    return plan


def read_waveform(path, level):
    """Times and values of a wrdata file over the level's window; refuses a run that was cut short or has a gap."""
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

    start, stop, step_s = level.start_s, level.stop_s, level.step_s
    slack = TIME_SLACK * step_s
    if times[-1] < stop - slack:
        raise FlugmidError(f"{path}: the run stops at {times[-1]:.6g} s, before the window's end at {stop:.6g} s")
    inside = (times >= start - slack) & (times <= stop + slack)
    window = times[inside]
    if window.size < 2 or window[0] > start + step_s * (1 + TIME_SLACK):
        raise FlugmidError(f"{path}: the window starts late, at {window[0] if window.size else math.nan:.6g} s"
                           f" against {start:.6g} s")
    if window[-1] < stop - step_s * (1 + TIME_SLACK):
        raise FlugmidError(f"{path}: the window ends early, at {window[-1]:.6g} s against {stop:.6g} s")
    gaps = np.diff(window)
    if gaps.max() > step_s * (1 + TIME_SLACK):
        where = window[np.argmax(gaps)]
        raise FlugmidError(f"{path}: a gap of {gaps.max():.4g} s at {where:.6g} s, more than the step of"
                           f" {step_s:.4g} s")
    needed = math.floor((stop - start) / step_s)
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


def floor_frequencies(f1, f2):
    return [multiple * (f2 - f1) for multiple in FLOOR_MULTIPLES]


def amplitudes(times, values, frequencies):
    """Peak amplitude at each frequency, by least squares weighted with each point's share of the window."""
    return fit(times, values, frequencies)[0]


def fit(times, values, frequencies):
    """The amplitudes of amplitudes(), and the values less the fitted sines and cosines."""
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
    columns = np.array(columns).T
    basis = columns * scale[:, None]
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise FlugmidError("the window is too short to tell the products apart")
    coefficients, *_ = np.linalg.lstsq(basis, values * scale, rcond=None)
    found = np.zeros(len(frequencies))
    for owner, coefficient in zip(owners, coefficients):
        found[owner] += coefficient ** 2
    return dict(zip(frequencies, np.sqrt(found))), values - columns @ coefficients


def db(volts, what):
    if not volts > 0:
        raise FlugmidError(f"no {what} in the output")
    return 20 * math.log10(volts)


def measure(times, values, plan, pin_dbm):
    f1, f2 = plan.f1_hz, plan.f2_hz
    frequencies = products(f1, f2)
    found, residual = fit(times, values, frequencies)
    floor = max(amplitudes(times, residual, floor_frequencies(f1, f2)).values())

    def at(frequency):
        return found[min(frequencies, key=lambda known: abs(known - frequency))]

    fundamental = (at(f1), at(f2))
    im3 = (at(2 * f1 - f2), at(2 * f2 - f1))
    im2 = at(f2 - f1)

    # formula (43), each sideband against its neighbouring tone, the worse one reported
    sides = {}
    for side, tone, product in (("low", fundamental[0], im3[0]), ("high", fundamental[1], im3[1])):
        sides[side] = pin_dbm + (db(tone, f"tone of the {side} side") - db(product, f"{side} IM3")) / 2
    side = min(sides, key=sides.get)

    # formula (8), the weaker tone against IM2 at the difference frequency
    iip2 = pin_dbm + db(min(fundamental), "tone") - db(im2, "IM2")
    return Reading(pin_dbm, fundamental, im3, im2, sides[side], side, iip2, floor)


def slopes(first, second):
    """dB of IM3 and of IM2 for each dB of input between two readings."""
    step = second.pin_dbm - first.pin_dbm
    if abs(step) < 1:
        raise FlugmidError(f"the two levels are {step:g} dB apart, too close for a slope")
    im3 = (db(max(second.im3_v), "IM3") - db(max(first.im3_v), "IM3")) / step
    im2 = (db(second.im2_v, "IM2") - db(first.im2_v, "IM2")) / step
    return im3, im2


def evaluate(folder):
    """The lines that the bench prints, from the plan and waveforms in one run folder."""
    folder = Path(folder)
    plan = read_plan(folder / PLAN)
    readings = {level.pin_dbm: measure(*read_waveform(folder / level.waveform, level), plan, level.pin_dbm)
                for level in plan.levels}
    lines, im2_readings = [], []
    for figure, levels in plan.figures:
        found = [readings[level] for level in levels]
        if figure == "iip3":
            lines += [f"pin_dbm = {found[0].pin_dbm:.6g}", f"iip3_dbm = {found[0].iip3_dbm:.6g}"]
        elif figure == "iip2":
            lines += [f"iip2_pin_dbm = {found[0].pin_dbm:.6g}", f"iip2_dbm = {found[0].iip2_dbm:.6g}"]
            im2_readings += found
        elif figure == "im3_slope":
            lines.append(f"im3_slope = {slopes(*found)[0]:.6g}")
        else:
            lines.append(f"im2_slope = {slopes(*found)[1]:.6g}")
            im2_readings += found
    # IM2 over the fit's floor at the level where it lies lowest
    if im2_readings:
        lines.append(f"im2_floor_db = {min(reading.im2_over_floor_db for reading in im2_readings):.6g}")
    return lines


# What a command bench of sign-off is given in its environment; SIGNOFF_SEED is empty on a nominal run.
COMMAND_ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED")


def run_sign_off(nominal, sample, environ):
    """One sign-off run of a two-tone bench: the nominal deck, or the sample deck on a mismatch sample, with
    sign-off's models and netlist, then the fit. Returns the lines to print."""
    missing = [name for name in COMMAND_ENVIRONMENT if name not in environ]
    if missing:
        raise FlugmidError(f"{', '.join(missing)} not set: the two-tone benches run as commands of sign-off")
    seed = environ["SIGNOFF_SEED"]
    if seed and not seed.isdigit():
        raise FlugmidError(f"SIGNOFF_SEED {seed!r} is neither empty nor a sample number")
    deck = Path(sample if seed else nominal)
    title, *body = read_lines(deck, "no such deck; run make benches")
    text = "\n".join([title, f".include {environ['SIGNOFF_HEADER']}", f".include {environ['SIGNOFF_NETLIST']}",
                      *body])
    folder = Path(environ["SIGNOFF_DIR"])
    try:
        figures = ngspice.run(text, folder)
    except ngspice.SimulationError as error:
        raise FlugmidError(str(error)) from None
    return [f"{name} = {value:.10g}" for name, value in figures.items()] + evaluate(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flugmid.tone",
                                     description="IIP3 and IIP2 of the two-tone runs of one run folder.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder, default $SIGNOFF_DIR")
    parser.add_argument("--run", nargs=2, metavar=("NOMINAL", "SAMPLE"),
                        help="run NOMINAL, or SAMPLE on a mismatch sample, as sign-off's command, then fit")
    arguments = parser.parse_args(argv)
    if not arguments.run and not arguments.folder:
        print("flugmid: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = run_sign_off(*arguments.run, os.environ) if arguments.run else evaluate(arguments.folder)
    except FlugmidError as error:
        for line in error.lines:
            print(f"flugmid: {line}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
