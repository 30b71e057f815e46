"""Testbench decks of a block, rendered from benches/ with the supply, balun and loads of its spec."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from flugmid import FlugmidError
from flugmid.netlist import write

FOLDER = Path(__file__).resolve().parent.parent / "benches"
SOURCE = "source.j2"


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float = 10e6
    noise_hz: float = 2e9

    @property
    def points(self):
        return round((self.stop - self.start) / self.step) + 1

    def index(self, hz):
        """Index of a frequency of the sweep, which must lie on one of its points."""
        position = (hz - self.start) / self.step
        if not 0 <= round(position) < self.points or abs(position - round(position)) > 1e-6:
            raise FlugmidError(f"{hz:g} Hz is not a point of the sweep from {self.start:g} to {self.stop:g} Hz"
                               f" in steps of {self.step:g} Hz")
        return round(position)


@dataclass(frozen=True)
class ToneLevel:
    """One tone level of a two-tone deck: its settling after the switch-on, the fitted window and the step."""
    dbm: float
    settle_s: float = 20e-9
    window_s: float = 50e-9
    step_s: float = 24.4e-12

    @property
    def start_s(self):
        return self.settle_s

    @property
    def stop_s(self):
        return self.settle_s + self.window_s


@dataclass(frozen=True)
class TonePlan:
    """Two tones on a 10 MHz grid, run at each level in turn, and the figures read from the levels."""
    levels: tuple
    figures: tuple  # (figure, (dBm, ...)) as flugmid.tone reads them
    tones_hz: tuple = (1.99e9, 2.01e9)
    ramp_s: float = 5e-9

    @staticmethod
    def peak_v(level_dbm, source_ohm):
        """Open-circuit peak voltage of a source whose available power is level_dbm."""
        return f"{math.sqrt(8 * float(source_ohm) * 1e-3 * 10 ** (level_dbm / 10)):.10g}"


# IIP3 is read at -25 dBm a tone, where IM3 still rises 3 dB/dB, over 40 ns, which moved it by 0.02 dB at most
# against 50 ns. IIP2 is read at -35 dBm, inside the square law of IM2, over 50 ns, one period of IM2 itself,
# and at half the step: at 24.4 ps the integration error of a 15 ns coupling network moved IM2 at -35 dBm by
# 0.9 dB on a known cubic. The slope benches run IM3 at -35 and -25 dBm with IIP3's settings, and IM2 at -40 and
# -30 dBm, where IM2 needs 60 and 40 ns of settling (doc/benches.rst, Settings). IM3 is judged on nominal runs
# and IM2 on mismatch samples, so each bench has a deck for either.
IIP3_LEVEL = ToneLevel(-25.0, window_s=40e-9)
IIP2_LEVEL = ToneLevel(-35.0, step_s=12.2e-12)
TONE = TonePlan(levels=(IIP3_LEVEL,), figures=(("iip3", (-25.0,)),))
TONE_SAMPLE = TonePlan(levels=(IIP2_LEVEL,), figures=(("iip2", (-35.0,)),))
SLOPE = TonePlan(levels=(IIP3_LEVEL, ToneLevel(-35.0)), figures=(("im3_slope", (-35.0, -25.0)),))
SLOPE_SAMPLE = TonePlan(levels=(ToneLevel(-40.0, settle_s=60e-9, step_s=12.2e-12),
                                ToneLevel(-30.0, settle_s=40e-9, step_s=12.2e-12)),
                        figures=(("im2_slope", (-40.0, -30.0)),))


# The ramp is short, because a slow one lets a reference without start-up devices come up by itself. On a
# 10 us ramp it was on 1 us after release at tt, -40 C and 1.32 V, where after a 100 ns ramp it is still off.
@dataclass(frozen=True)
class StartPlan:
    """Supply ramp from 0 V, and the supply current read a fixed time after the end of the ramp."""
    ramp_s: float = 100e-9
    after_s: float = 1e-6
    step_s: float = 10e-9

    @property
    def read_s(self):
        return self.ramp_s + self.after_s

    # One step past the reading, because a measure at the very stop time can fall out of ngspice's interval.
    @property
    def stop_s(self):
        return self.read_s + self.step_s


# deck name: template and the settings that it is rendered with
DECKS = {
    "op": ("op.sp.j2", {}),
    # Each sweep covers only the frequencies that its rows read, which took 0.5 s off an ac run and 1 s off an sp
    # run with the same figures: gain and flatness from 2 to 4.5 GHz, S11 over the band and NF at 2 GHz.
    "ac": ("ac.sp.j2", {"ac": Sweep(2e9, 4.5e9)}),
    "drift": ("drift.sp.j2", {}),
    "trim": ("trim.sp.j2", {}),
    "start": ("start.sp.j2", {"start": StartPlan()}),
    "sp": ("sp.sp.j2", {"sp": Sweep(0.9e9, 2.7e9)}),
    # sign-off's commands run tone and slope on a nominal run, and the _sample decks on a mismatch sample
    "tone": ("tone.sp.j2", {"tone": TONE}),
    "tone_sample": ("tone.sp.j2", {"tone": TONE_SAMPLE}),
    "slope": ("tone.sp.j2", {"tone": SLOPE}),
    "slope_sample": ("tone.sp.j2", {"tone": SLOPE_SAMPLE}),
}


def _environment(folder):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    environment.filters["g"] = lambda value: f"{value:.10g}"
    return environment


def context(block_spec):
    """The values of the spec that the bench source and the decks use."""
    ratio = math.sqrt(block_spec.differential_ohm / block_spec.source_ohm) / 2
    return {
        "cell": block_spec.cell,
        "source_ohm": f"{block_spec.source_ohm:g}",
        "differential_ohm": f"{block_spec.differential_ohm:g}",
        "ratio": f"{ratio:.10g}",
        "load_ff": f"{block_spec.load_ff:g}",
        "trim_bits": block_spec.trim_bits,
        "trim_code": 2 ** (block_spec.trim_bits - 1),
        "test_vdd": f"{block_spec.test_vdd_v:g}",
        "test_temp": f"{block_spec.test_temp_c:g}",
        "target_ua": f"{block_spec.replica_target_ua:.10g}",
        "target_a": f"{block_spec.replica_target_ua * 1e-6:.10g}",
        "supply": [f"{value:g}" for value in block_spec.supply_v],
        "temperatures": [f"{value:g}" for value in block_spec.temperatures_c],
        "band": [value * 1e9 for value in block_spec.band_ghz],
    }


def source(block_spec, folder=FOLDER):
    """The bench source's macros (supply, trim, port, balun, dut), for decks written in Python."""
    return _environment(folder).get_template(SOURCE).make_module(context(block_spec))


def render(name, block_spec, folder=FOLDER, **settings):
    """The text of one deck; settings replace the deck's own (such as tone=TonePlan(...))."""
    if name not in DECKS:
        raise FlugmidError(f"no bench named {name!r} (known: {', '.join(DECKS)})")
    template, own = DECKS[name]
    values = context(block_spec) | own | settings
    try:
        return _environment(folder).get_template(template).render(values)
    except jinja2.TemplateNotFound as missing:
        raise FlugmidError(f"{Path(folder) / missing.name}: no such file") from None
    except jinja2.TemplateError as error:
        line = f"line {error.lineno}: " if getattr(error, "lineno", None) else ""
        raise FlugmidError(f"{Path(folder) / template}: {line}{error.message}") from None


def build(block_spec, out, folder=FOLDER):
    """Every deck as OUT/NAME.sp; returns the paths written."""
    paths = []
    for name in DECKS:
        path = Path(out) / f"{name}.sp"
        write(render(name, block_spec, folder), path)
        paths.append(path)
    return paths


def standalone(text, netlist, temp, vdd, models=()):
    """A rendered deck made runnable without sign-off: the models, the netlist, the temperature and {vdd}."""
    title, _, rest = text.partition("\n")
    head = [*models, f".include {Path(netlist).resolve()}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join([title, *head, rest])
