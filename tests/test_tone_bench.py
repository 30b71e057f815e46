"""The tone bench on cubic stand-ins whose intercepts are known by hand, and its settings against a long run."""
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from flugmid import FlugmidError, benches, ngspice, tone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CUBIC = CASES / "tone_cubic.spice"
HIGHPASS = CASES / "tone_cubic_highpass.spice"


def coefficients(case):
    found = re.search(r"^\.param a1=(\S+) a2=(\S+) a3=(\S+)$", case.read_text(), re.M)
    assert found, f"{case}: no .param line with a1, a2 and a3"
    return tuple(map(float, found.groups()))


def by_formula_10(case):
    """IIP3 and IIP2 of formula (10) as the available power of one tone at the 50 ohm port, in dBm.

    The balun is matched, so x = v(INP, INN) is the port's open-circuit voltage over sqrt(2), and one tone of
    peak x has x^2 / 200 W available at the port. Formula (10) gives x^2 / 2 (power into 1 ohm), which is
    100 times that.
    """
    a1, a2, a3 = coefficients(case)
    iip3 = 2 / 3 * abs(a1 / a3) / 100
    iip2 = 1 / 2 * (a1 / a2) ** 2 / 100
    return 10 * math.log10(iip3 / 1e-3), 10 * math.log10(iip2 / 1e-3)


def run(block_spec, netlist, name, folder, models=(), plan=None, temp=None, vdd=None):
    """Figures of one rendered deck through ngspice and the bench's own post script, and the run's seconds."""
    settings = {"tone": plan} if plan else {}
    text = benches.render(name, block_spec, **settings)
    temp = block_spec.test_temp_c if temp is None else temp
    vdd = block_spec.test_vdd_v if vdd is None else vdd
    deck = benches.standalone(text, netlist, temp, vdd, models)
    begun = time.monotonic()
    ngspice.run(deck, folder)
    seconds = time.monotonic() - begun
    post = subprocess.run([sys.executable, "-m", "flugmid.tone", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    assert post.returncode == 0, post.stdout + post.stderr
    return ngspice.parse(post.stdout), seconds


# IIP3 from the tone bench's nominal deck and IIP2 from its sample deck, each at its own level
@pytest.mark.parametrize("case", [CUBIC, HIGHPASS], ids=["bare", "highpass"])
def test_intercepts_by_formula_10(block_spec, tmp_path, case):
    nominal, _ = run(block_spec, case, "tone", tmp_path / "tone")
    sample, _ = run(block_spec, case, "tone_sample", tmp_path / "tone_sample")
    iip3, iip2 = by_formula_10(case)
    print(f"\n{case.name}: IIP3 {nominal['iip3_dbm']:.3f} dBm against {iip3:.3f}, "
          f"IIP2 {sample['iip2_dbm']:.3f} dBm against {iip2:.3f}")
    assert nominal["pin_dbm"] == -25 and sample["iip2_pin_dbm"] == -35
    assert nominal["iip3_dbm"] == pytest.approx(iip3, abs=0.1)
    assert sample["iip2_dbm"] == pytest.approx(iip2, abs=0.1)


# A cubic gives 3 and 2 dB/dB between any two levels, so the plans that the decks wrote are read for the levels
# too: IM3 with IIP3's settings on a nominal run, IM2 at 60 ns and 12.2 ps on a mismatch sample.
@pytest.mark.parametrize("case", [CUBIC, HIGHPASS], ids=["bare", "highpass"])
def test_slopes_of_the_cubic(block_spec, tmp_path, case):
    nominal, _ = run(block_spec, case, "slope", tmp_path / "slope")
    sample, _ = run(block_spec, case, "slope_sample", tmp_path / "slope_sample")
    print(f"\n{case.name}: IM3 slope {nominal['im3_slope']:.4f}, IM2 slope {sample['im2_slope']:.4f}")
    assert nominal["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert sample["im2_slope"] == pytest.approx(2.0, abs=0.01)
    assert set(nominal) == {"im3_slope"} and set(sample) == {"im2_slope", "im2_floor_db"}
    levels = {}
    for name in ("slope", "slope_sample"):
        plan = tone.read_plan(tmp_path / name / tone.PLAN)
        levels[name] = [(level.pin_dbm, level.start_s, level.step_s) for level in plan.levels]
    assert levels == {"slope": [(-25.0, 20e-9, 24.4e-12), (-35.0, 20e-9, 24.4e-12)],
                      "slope_sample": [(-40.0, 60e-9, 12.2e-12), (-30.0, 60e-9, 12.2e-12)]}


# Tones switched on at full amplitude leave an offset on the high-pass that decays through the window and
# lands on IM2 at 20 MHz. Without the ramp IIP2 read 31.8 dB low behind the high-pass and moved by less than
# 0.001 dB on the bare cubic.
@pytest.mark.parametrize("case, least, most", [(HIGHPASS, 20.0, math.inf), (CUBIC, 0.0, 0.01)],
                         ids=["highpass", "bare"])
def test_ramp_keeps_the_switch_on_out_of_iip2(block_spec, tmp_path, case, least, most):
    both = benches.TonePlan(levels=(benches.IIP2_LEVEL,), figures=(("iip3", (-35.0,)), ("iip2", (-35.0,))))
    ramped, _ = run(block_spec, case, "tone_sample", tmp_path / "ramped", plan=both)
    switched, _ = run(block_spec, case, "tone_sample", tmp_path / "switched",
                      plan=dataclasses.replace(both, ramp_s=1e-12))
    moved = ramped["iip2_dbm"] - switched["iip2_dbm"]
    print(f"\n{case.name}: IIP2 {ramped['iip2_dbm']:.3f} dBm ramped, {switched['iip2_dbm']:.3f} dBm switched on")
    assert least <= abs(moved) <= most
    assert switched["iip3_dbm"] == pytest.approx(ramped["iip3_dbm"], abs=0.1)


# sign-off's command: the nominal deck on a nominal run, the sample deck on a mismatch sample

def command_environment(tmp_path, case, seed):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n.temp 27\n.param vdd=1.2\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(case),
            "SIGNOFF_SEED": seed}


@pytest.fixture(scope="module")
def decks(tmp_path_factory, block_spec):
    folder = tmp_path_factory.mktemp("decks")
    built = {path.stem: str(path) for path in benches.build(block_spec, folder)}
    return built["tone"], built["tone_sample"]


@pytest.mark.parametrize("seed, pin, read, absent", [("", -25, "iip3_dbm", "iip2_dbm"),
                                                     ("7", -35, "iip2_dbm", "iip3_dbm")], ids=["nominal", "sample"])
def test_command_runs_the_deck_of_the_run(tmp_path, decks, seed, pin, read, absent):
    environment = command_environment(tmp_path, CUBIC, seed)
    lines = tone.run_sign_off(*decks, environment)
    figures = ngspice.parse("\n".join(lines))
    iip3, iip2 = by_formula_10(CUBIC)
    assert figures[read] == pytest.approx(iip3 if read == "iip3_dbm" else iip2, abs=0.1)
    assert absent not in figures
    assert figures["pin_dbm" if seed == "" else "iip2_pin_dbm"] == pin
    assert (Path(environment["SIGNOFF_DIR"]) / "run.log").is_file()


@pytest.mark.parametrize("spoil, expected", [
    (lambda environment: environment.pop("SIGNOFF_HEADER"), "SIGNOFF_HEADER not set"),
    (lambda environment: environment.update(SIGNOFF_SEED="x1"), "SIGNOFF_SEED 'x1' is neither empty nor"),
    (lambda environment: environment.update(SIGNOFF_NETLIST=str(CASES / "known_no_subckt.spice")),
     "ngspice failed"),
], ids=["no header", "garbled seed", "no osi_lna"])
def test_command_refuses(tmp_path, decks, spoil, expected):
    environment = command_environment(tmp_path, CUBIC, "")
    spoil(environment)
    with pytest.raises(FlugmidError, match=expected):
        tone.run_sign_off(*decks, environment)


def test_command_without_its_deck_fails(tmp_path, decks, capsys, monkeypatch):
    for name, value in command_environment(tmp_path, CUBIC, "3").items():
        monkeypatch.setenv(name, value)
    assert tone.main(["--run", decks[0], str(tmp_path / "tone_sample.sp")]) == 2
    assert "tone_sample.sp: no such deck" in capsys.readouterr().err


# The settings against long runs, on the extracted netlist. The references settle for 100 ns, about seven time
# constants of the gate bias networks (RB times C1). IIP3's steps at 12.2 ps, where such a reference moved by
# 0.002 dB when reltol went from 1e-3 to 1e-5, and the same run at 24.4 ps by 0.06 dB. IIP2's steps at 6.1 ps,
# half the bench's own step. IIP3 is held at the test condition and at the worst point of the iip3 row, IIP2 and
# the settling of the slope bench's lower IM2 level on sample 2 at that point, whose IM2 settled slowest in the
# level sweep (doc/benches.rst, Settings).
def reference(level, step_s):
    return dataclasses.replace(level, settle_s=100e-9, window_s=50e-9, step_s=step_s)


def doubled(level):
    return dataclasses.replace(level, settle_s=2 * level.settle_s)


LOWER_IM2 = next(level for level in benches.SLOPE_SAMPLE.levels if level.dbm == -40.0)
IIP3_REFERENCE = benches.TonePlan(levels=(reference(benches.IIP3_LEVEL, 12.2e-12),), figures=(("iip3", (-25.0,)),))
IIP2_REFERENCE = benches.TonePlan(levels=(reference(benches.IIP2_LEVEL, 6.1e-12),), figures=(("iip2", (-35.0,)),))
LOWER = benches.TonePlan(levels=(LOWER_IM2,), figures=(("iip2", (-40.0,)),))
LOWER_DOUBLED = benches.TonePlan(levels=(doubled(LOWER_IM2),), figures=(("iip2", (-40.0,)),))

# name: corner, temp, vdd, sample, deck, plan
LONG_RUNS = {
    "tt_own": ("tt", 27, 1.2, 0, "tone", None),
    "tt_reference": ("tt", 27, 1.2, 0, "tone", IIP3_REFERENCE),
    "ff_wcs_own": ("ff_wcs", 85, 1.08, 0, "tone", None),
    "ff_wcs_reference": ("ff_wcs", 85, 1.08, 0, "tone", IIP3_REFERENCE),
    "iip2_own": ("ff_wcs", 85, 1.08, 2, "tone_sample", None),
    "iip2_reference": ("ff_wcs", 85, 1.08, 2, "tone_sample", IIP2_REFERENCE),
    "lower": ("ff_wcs", 85, 1.08, 2, "slope_sample", LOWER),
    "lower_doubled": ("ff_wcs", 85, 1.08, 2, "slope_sample", LOWER_DOUBLED),
}


@pytest.fixture(scope="module")
def long_runs(block_spec, extracted, tmp_path_factory):
    """Every run of the settings tests, two at a time, each as (figures, IM2 in dBV, seconds)."""
    work = tmp_path_factory.mktemp("long_runs")
    corners = {corner.name: corner for corner in block_spec.corners}

    def one(name):
        corner_name, temp, vdd, sample, deck, plan = LONG_RUNS[name]
        corner = corners[corner_name]
        models = [*ngspice.sample_models(corner.mos, corner.res, corner.cap, mismatch=sample > 0),
                  f".option seed={max(sample, 1)}"]
        figures, seconds = run(block_spec, extracted, deck, work / name, models, plan, temp, vdd)
        read = tone.read_plan(work / name / tone.PLAN)
        level = read.levels[-1]
        im2 = tone.measure(*tone.read_waveform(work / name / level.waveform, level), read, level.pin_dbm).im2_v
        return figures, 20 * math.log10(im2), seconds

    # the long runs first, so that the two cores finish together
    names = sorted(LONG_RUNS, key=lambda name: LONG_RUNS[name][5] is None)
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(names, pool.map(one, names)))


@pytest.mark.parametrize("point", ["tt", "ff_wcs"])
def test_iip3_settings_against_a_long_run(long_runs, point):
    (own, _, own_seconds), (long, _, long_seconds) = long_runs[f"{point}_own"], long_runs[f"{point}_reference"]
    print(f"\nIIP3 {own['iip3_dbm']:.3f} dBm in {own_seconds:.1f} s, reference {long['iip3_dbm']:.3f} dBm"
          f" in {long_seconds:.1f} s")
    assert own["iip3_dbm"] == pytest.approx(long["iip3_dbm"], abs=0.1)


def test_iip2_settings_against_a_long_run(long_runs):
    (own, _, own_seconds), (long, _, long_seconds) = long_runs["iip2_own"], long_runs["iip2_reference"]
    print(f"\nIIP2 {own['iip2_dbm']:.3f} dBm in {own_seconds:.1f} s, reference {long['iip2_dbm']:.3f} dBm"
          f" in {long_seconds:.1f} s")
    assert own["iip2_dbm"] == pytest.approx(long["iip2_dbm"], abs=0.5)
    assert own["im2_floor_db"] >= 20


def test_lower_im2_level_settles(long_runs):
    (_, im2, _), (_, longer, _) = long_runs["lower"], long_runs["lower_doubled"]
    print(f"\nIM2 at -40 dBm {im2:.2f} dBV, {longer:.2f} dBV with the settling doubled")
    assert abs(longer - im2) < 0.5
