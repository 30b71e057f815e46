"""The tone bench on cubic stand-ins whose intercepts are known by hand, and its settings against a long run."""
import dataclasses
import math
import re
from pathlib import Path

import pytest
from tone_runs import run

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
# too: IM3 with IIP3's settings on a nominal run, IM2 at 12.2 ps on a mismatch sample.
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
                      "slope_sample": [(-40.0, 60e-9, 12.2e-12), (-30.0, 40e-9, 12.2e-12)]}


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


# The settings against long runs on the extracted netlist, started by conftest.py at the session's start
# (tests/tone_runs.py)
@pytest.fixture(scope="module")
def long_runs(tone_long_runs):
    return {name: future.result() for name, future in tone_long_runs.items()}


@pytest.mark.parametrize("point", ["tt", "ff_wcs"])
def test_iip3_settings_against_a_long_run(long_runs, point):
    (own, _, own_seconds), (long, _, long_seconds) = long_runs[f"{point}_own"], long_runs[f"{point}_reference"]
    print(f"\nIIP3 {own['iip3_dbm']:.3f} dBm in {own_seconds:.1f} s, reference {long['iip3_dbm']:.3f} dBm"
          f" in {long_seconds:.1f} s")
    assert own["iip3_dbm"] == pytest.approx(long["iip3_dbm"], abs=0.1)


# A known miss, flugmid:miss:iip2_settings in signoff/pending: on the extracted netlist of commit ba6b4d0 this
# sample's IIP2 lies 11.6 dB above the iip2 row's worst, and the bench's settings read it 0.95 dB below the
# reference. strict: a pass must take the row out of the list.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="flugmid:miss:iip2_settings in signoff/pending")
def test_iip2_settings_against_a_long_run(long_runs):
    (own, _, own_seconds), (long, _, long_seconds) = long_runs["iip2_own"], long_runs["iip2_reference"]
    print(f"\nIIP2 {own['iip2_dbm']:.3f} dBm in {own_seconds:.1f} s, reference {long['iip2_dbm']:.3f} dBm"
          f" in {long_seconds:.1f} s")
    assert own["iip2_dbm"] == pytest.approx(long["iip2_dbm"], abs=0.5)


# the floor half of the IIP2 case, kept out of the expected failure above so that it still gates
def test_iip2_settings_over_the_floor(long_runs):
    own, _, _ = long_runs["iip2_own"]
    print(f"\nIM2 {own['im2_floor_db']:.1f} dB over the floor at -35 dBm")
    assert own["im2_floor_db"] >= 20


def test_lower_im2_level_settles(long_runs):
    (_, im2, _), (_, longer, _) = long_runs["lower"], long_runs["lower_doubled"]
    print(f"\nIM2 at -40 dBm {im2:.2f} dBV, {longer:.2f} dBV with the settling doubled")
    assert abs(longer - im2) < 0.5
