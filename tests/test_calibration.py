"""The benches' calibration search and the trim bench on a stand-in whose replica current is known by hand."""
import dataclasses
from pathlib import Path

import pytest

from flugmid import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/calibration_linear.spice"
BASE_UA, STEP_UA = 20.0, 0.6


def replica_ua(code, temp=27.0, vdd=1.2, msb=8):
    weight = (code & 7) + msb * (code >> 3)
    return (BASE_UA + STEP_UA * weight) * (1 + 0.01 * (temp - 27)) * vdd / 1.2


def run(block_spec, tmp_path, name, temp=27.0, vdd=1.2, target=None, msb=8):
    if target is not None:
        block_spec = dataclasses.replace(block_spec, replica_target_ua=target)
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(CASE.read_text().replace("msb=8", f"msb={msb:g}"))
    deck = benches.standalone(benches.render(name, block_spec), netlist, temp, vdd)
    return ngspice.run(deck, tmp_path / name)


# target just above and just below code 7's 24.2 uA, and between codes
@pytest.mark.parametrize("target, code", [(24.1999, 7), (24.2001, 8), (24.1, 7), (28.8, 15), (20.0, 0)])
def test_smallest_code_that_reaches_the_target(block_spec, tmp_path, target, code):
    figures = run(block_spec, tmp_path, "op", target=target)
    assert figures["trim_code"] == code
    assert figures["replica_ua"] == pytest.approx(replica_ua(code), abs=1e-6)
    assert figures["bias_err_lsb"] == pytest.approx((replica_ua(code) - target) / STEP_UA, abs=1e-5)


def test_no_code_reaches_the_target(block_spec, tmp_path):
    # code 15 gives 29 uA, so the calibration row sees a negative error rather than a silent code 15
    figures = run(block_spec, tmp_path, "op", target=29.01)
    assert figures["trim_code"] == 15
    assert figures["bias_err_lsb"] == pytest.approx(-0.01 / STEP_UA, abs=1e-5)
    assert figures["bias_err_lsb"] < 0


def test_target_below_code_0(block_spec, tmp_path):
    figures = run(block_spec, tmp_path, "op", target=19.3)
    assert figures["trim_code"] == 0
    assert figures["bias_err_lsb"] == pytest.approx(0.7 / STEP_UA, abs=1e-5)
    assert figures["bias_err_lsb"] > 1


def test_search_at_the_test_condition_then_held_hot_and_high(block_spec, tmp_path):
    # At 85 C and 1.32 V the replica would read 1.74 times higher and code 0 would already pass.
    figures = run(block_spec, tmp_path, "op", temp=85, vdd=1.32, target=24.1)
    assert figures["trim_code"] == 7
    hot = (1 + 0.01 * 58)
    expected_ma = 1.32 * hot + replica_ua(7, 85, 1.32) * 1e-3
    assert figures["idd_ma"] == pytest.approx(expected_ma, rel=1e-6)


# run hot at the high supply, the deck still takes its reference at the test condition
def test_drift_holds_the_calibrated_code(block_spec, tmp_path):
    figures = run(block_spec, tmp_path, "drift", temp=85, vdd=1.32, target=24.1)
    test = 1.2 + replica_ua(7) * 1e-3
    hot = 1.32 * 1.58 + replica_ua(7, 85, 1.32) * 1e-3
    cold = 1.32 * 0.33 + replica_ua(7, -40, 1.32) * 1e-3
    assert figures["idd_test_ma"] == pytest.approx(test, rel=1e-6)
    assert figures["hot_factor"] == pytest.approx(hot / test, rel=1e-6)
    assert figures["cold_factor"] == pytest.approx(cold / test, rel=1e-6)


@pytest.mark.parametrize("msb, dnl", [(8, 0.0), (9, 2 * 15 / 16 - 1), (8.56, 1.56 * 15 / 15.56 - 1),
                                      (8.55, 1.55 * 15 / 15.55 - 1)])
def test_trim_bench_step_error(block_spec, tmp_path, msb, dnl):
    figures = run(block_spec, tmp_path, "trim", msb=msb)
    lsb = (replica_ua(15, msb=msb) - replica_ua(0, msb=msb)) / 15
    assert figures["step_ua"] == pytest.approx(lsb, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(dnl, abs=1e-5)
    assert figures["span"] == pytest.approx(replica_ua(15, msb=msb) / BASE_UA, rel=1e-6)
    for code in range(16):
        assert figures[f"replica_ua_{code}"] == pytest.approx(replica_ua(code, msb=msb), abs=1e-6)


def test_trim_bench_at_the_test_condition(block_spec, tmp_path):
    figures = run(block_spec, tmp_path, "trim", temp=85, vdd=1.32)
    assert figures["replica_ua_9"] == pytest.approx(replica_ua(9), abs=1e-6)


# R1: a code found at the test condition, whatever the point the deck runs at
@pytest.mark.parametrize("corner_name", ["ff", "sf"])
def test_extracted_design_holds_one_code_at_every_point(block_spec, extracted, tmp_path, corner_name):
    corner = next(corner for corner in block_spec.corners if corner.name == corner_name)
    models = ngspice.models(corner.mos, corner.res, corner.cap)
    text = benches.render("op", block_spec)
    codes = {}
    for temp in (27, *block_spec.temperatures_c):
        for vdd in ((1.2,) if temp == 27 else block_spec.supply_v):
            deck = benches.standalone(text, extracted, temp, vdd, models)
            figures = ngspice.run(deck, tmp_path / f"{temp}_{vdd}", ("trim_code", "bias_err_lsb"))
            codes[temp, vdd] = figures["trim_code"], figures["bias_err_lsb"]
    assert len(set(codes.values())) == 1, codes
    code, error = codes[27, 1.2]
    assert 0 <= error <= 1
