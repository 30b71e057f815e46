"""flugmid wiring on small netlists whose wire resistors set V/I exactly."""
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, spec
from flugmid.kit import ihp_sg13g2 as kit
from flugmid.blocks.osi_lna import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


@pytest.fixture
def measure(block_spec, tmp_path):
    typical = next(corner for corner in block_spec.corners if corner.name == "tt")

    def run(case):
        results = wiring.measure(CASES / case, typical, block_spec.test_temp_c, block_spec.test_vdd_v,
                                 block_spec.load_ff, tmp_path, block_spec)
        return {result.pin: result for result in results}
    return run


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+_ohm) = (\S+)$", stdout, re.M)}


# just inside and just past the limit, on each pin
@pytest.mark.parametrize("case, status, inp, inn", [
    ("wiring_limit_pass.spice", 0, 1.99, 1.99),
    ("wiring_limit_fail_inp.spice", 1, 2.01, 1.99),
    ("wiring_limit_fail_inn.spice", 1, 1.99, 2.01),
])
def test_limit(flugmid, tmp_path, case, status, inp, inn):
    result = flugmid("wiring", "--netlist", CASES / case, "--work", tmp_path)
    assert result.returncode == status, result.stdout + result.stderr
    assert figures(result.stdout) == {"inp_ohm": pytest.approx(inp, abs=1e-3), "inn_ohm": pytest.approx(inn, abs=1e-3)}
    assert wiring.LIMIT_OHM == 2.0


def test_readable_lines(flugmid, tmp_path):
    result = flugmid("wiring", "--netlist", CASES / "wiring_limit_fail_inp.spice", "--work", tmp_path)
    assert "INP: 2.010 ohm at X1 (INP__label0xt1), the worst of 1 finger," in result.stdout
    assert re.search(r"^INP: .* limit 2 ohm: FAIL$", result.stdout, re.M)
    assert re.search(r"^INN: .* limit 2 ohm: pass$", result.stdout, re.M)


# the idle finger is 0.5 ohm from the pin, the one that carries the current 1.5 ohm
@pytest.mark.parametrize("case, inp_finger, inn_finger", [
    ("wiring_worst_first.spice", "X1", "X4"),
    ("wiring_worst_last.spice", "X2", "X3"),
])
def test_largest_finger_in_either_order(measure, case, inp_finger, inn_finger):
    results = measure(case)
    assert results["INP"].ohm == pytest.approx(1.5, rel=1e-5)
    assert results["INN"].ohm == pytest.approx(1.5, rel=1e-5)
    assert results["INP"].finger == wiring.Finger(inp_finger, "INP__label0xt2")
    assert results["INN"].finger == wiring.Finger(inn_finger, "INN__label1xt2")
    assert results["INP"].fingers == results["INN"].fingers == 2


@pytest.mark.parametrize("case, inp, inn", [
    ("wiring_inp_worse.spice", 1.8, 1.2),
    ("wiring_inn_worse.spice", 1.2, 1.8),
    ("wiring_port_order.spice", 1.2, 1.8),
])
def test_each_pin_has_its_own_figure(measure, case, inp, inn):
    results = measure(case)
    assert results["INP"].ohm == pytest.approx(inp, rel=1e-5)
    assert results["INN"].ohm == pytest.approx(inn, rel=1e-5)
    assert all(result.passed for result in results.values())


def test_deck_holds_the_test_condition(block_spec):
    cell = wiring.read_netlist(CASES / "wiring_inp_worse.spice")
    typical = next(corner for corner in block_spec.corners if corner.name == "tt")
    text, names = wiring.deck(CASES / "wiring_inp_worse.spice", cell, typical, 27, 1.2, block_spec)
    lines = text.splitlines()
    for line in ("vdd vdd 0 1.2", "virep vdd irep 0", "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0",
                 "vtrim3 trim3 0 1.2", "vinp inp 0 0", "vinn inn 0 0", "cload1 outp 0 20f", "cload2 outn 0 20f",
                 ".temp 27", "xdut inp inn outp outn trim0 trim1 trim2 trim3 irep vdd 0 osi_lna"):
        assert line in lines
    # the idle INN finger sits on the pin itself, which is probed outside the instance
    assert "let probe_inn_1 = v(inn)" in lines
    assert names == ("current_inp", "probe_inp_0", "current_inn", "probe_inn_0", "probe_inn_1")


def test_deck_follows_the_spec(monkeypatch, block_spec):
    monkeypatch.chdir(ROOT)
    other = spec.load(CASES / "spec_other_source.yaml")
    cell = wiring.read_netlist(CASES / "wiring_port_order.spice")
    text, _ = wiring.deck(CASES / "wiring_port_order.spice", cell, block_spec.corners[0], 27, 1.2, other)
    lines = text.splitlines()
    assert "cload1 outp 0 30f" in lines and "cload2 outn 0 30f" in lines
    assert "xdut 0 vdd irep trim3 trim2 trim1 trim0 outn outp inn inp osi_lna" in lines


# the load that measure is given wins over the spec's own
@pytest.mark.parametrize("load_ff", [20, 30])
def test_measure_takes_its_load(block_spec, tmp_path, load_ff):
    typical = next(corner for corner in block_spec.corners if corner.name == "tt")
    wiring.measure(CASES / "wiring_limit_pass.spice", typical, 27, 1.2, load_ff, tmp_path, block_spec)
    assert f"cload1 outp 0 {load_ff}f" in (tmp_path / "tt" / "deck.sp").read_text().splitlines()


@pytest.mark.parametrize("change", [{"trim_bits": 3}, {"trim_bits": 5}, {"cell": "osi_lna_copy"}],
                         ids=["fewer_bits", "more_bits", "other_cell"])
def test_deck_refuses_a_spec_of_another_cell(block_spec, change):
    cell = wiring.read_netlist(CASES / "wiring_limit_pass.spice")
    with pytest.raises(FlugmidError, match="the wiring check needs cell osi_lna with 4 trim bits"):
        wiring.deck(CASES / "wiring_limit_pass.spice", cell, block_spec.corners[0], 27, 1.2,
                    replace(block_spec, **change))


@pytest.mark.parametrize("case, expected", [
    ("wiring_no_finger.spice", "no MOS finger has a drain or source on INN or INN__..."),
    ("wiring_garbled_value.spice", "wiring_garbled_value.spice: line 6: cannot read the resistor"),
    ("wiring_garbled_finger.spice", "line 7: X2 has 3 nodes, not drain, gate, source and bulk"),
    ("wiring_other_subckt.spice", "wiring_other_subckt.spice: no subcircuit osi_lna"),
    ("wiring_missing_port.spice", "osi_lna has ports INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS, not"),
    ("wiring_unknown_device.spice", "unknown subckt"),
    ("wiring_idle_input.spice", "INP: pin current"),
    ("absent.spice", "absent.spice: no such netlist"),
    (".", "cannot be read"),
], ids=["no_finger", "garbled_value", "garbled_finger", "no_subcircuit", "missing_port", "ngspice_error",
        "idle_input", "missing_file", "unreadable"])
def test_refused(flugmid, tmp_path, case, expected):
    result = flugmid("wiring", "--netlist", CASES / case, "--work", tmp_path)
    assert_rejected(result, expected)
    assert "_ohm =" not in result.stdout


# figures as ngspice might print them, against the cell of a passing case
@pytest.mark.parametrize("change, expected", [
    ({"probe_inn_0": None}, "INN: ngspice printed no voltage of X2 at INN__label1xt1"),
    ({"probe_inp_0": math.nan}, "INP: voltage of X1 at INP__label0xt1 is nan"),
    ({"current_inp": None}, "INP: ngspice printed no pin current"),
    ({"current_inp": 0.0}, "INP: pin current 0.0 A is not a current of at least 1e-06 A out of the pin"),
    ({"current_inn": -3e-4}, "INN: pin current -0.0003 A is not"),
    ({"current_inn": math.inf}, "INN: pin current inf A is not"),
    ({"current_inp": math.nan}, "INP: pin current nan A is not"),
], ids=["missing_probe", "nan_probe", "missing_current", "zero_current", "negative_current", "infinite_current",
        "nan_current"])
def test_bad_figures_refused(change, expected):
    cell = wiring.read_netlist(CASES / "wiring_limit_pass.spice")
    printed = {"current_inp": 1e-3, "probe_inp_0": 1.99e-3, "current_inn": 1e-3, "probe_inn_0": 1.99e-3}
    assert [result.ohm for result in wiring.evaluate(cell, printed)] == pytest.approx([1.99, 1.99])
    for name, value in change.items():
        if value is None:
            del printed[name]
        else:
            printed[name] = value
    with pytest.raises(FlugmidError) as error:
        wiring.evaluate(cell, printed)
    assert expected in str(error.value)


def test_unknown_corner_refused(flugmid, tmp_path):
    result = flugmid("wiring", "--netlist", CASES / "wiring_limit_pass.spice", "--corner", "slow",
                     "--work", tmp_path)
    assert_rejected(result, "--corner: 'slow' is not a corner of specs/osi_lna.yaml")


# Hand estimate of the drawn layout's worst INP finger, read off its GDS: the pin halfway along the INP trunk
# feeds the lower and the upper band alike, each through a pad (Via2 to TopVia2 and 8.2 um of trunk) and a
# 2.5 um Metal2 track from the trunk's centre at x = 42.01 um past the source columns of M1. Each column takes
# one or two finger currents through its stub: Via1, 1.6 um of 0.16 um Metal1, half the finger's own 2 um
# Metal1 column and its diffusion contacts.
TRUNK_X = 42.01
SOURCE_COLUMNS = {"lower": [1.26, 2.28, 3.3, 4.32, 12.24, 13.26, 14.28, 15.3],
                  "upper": [4.92, 5.94, 6.96, 7.98, 8.58, 9.6, 10.62, 11.64]}
FINGER_SHARES = [1, 2, 2, 1, 1, 2, 2, 1]
PAD = [("Via2", 45), ("Via3", 83), ("Via4", 88), ("TopVia1", 20), ("TopVia2", 10), ("TopMetal2", 8.2, 4.5),
       ("TopMetal1", 8.2, 4.5)]
STUB = [("Via1", 6), ("Metal1", 1.6, 0.16), ("Metal1", 1.0, 0.16), ("Cont", 6)]


def hand_estimate(values):
    """Largest drop over the pin current, each band taking half of it."""
    bus = 1 / (1 / kit.path_resistance(PAD[-2:-1], values) + 1 / kit.path_resistance(PAD[-1:], values))
    pad = kit.path_resistance(PAD[:-2], values) + bus
    stub = kit.path_resistance(STUB, values)
    finger = 1 / 24
    worst = 0.0
    for columns in SOURCE_COLUMNS.values():
        current, drop, x = 0.5, 0.5 * pad, TRUNK_X
        for column, share in sorted(zip(columns, FINGER_SHARES), reverse=True):
            drop += current * kit.path_resistance([("Metal2", x - column, 2.5)], values)
            worst = max(worst, drop + share * finger * stub)
            current -= share * finger
            x = column
    return worst


def test_hand_estimate_of_the_drawn_layout(block_spec, extracted, tmp_path):
    typical = next(corner for corner in block_spec.corners if corner.name == "tt")
    results = wiring.measure(extracted, typical, block_spec.test_temp_c,
                             block_spec.test_vdd_v, block_spec.load_ff, tmp_path, block_spec)
    measured = {result.pin: result.ohm for result in results}["INP"]
    estimate = hand_estimate(kit.wire_values())
    print(f"\nINP wiring: {measured:.3f} ohm measured, {estimate:.3f} ohm by hand")
    assert 0.75 <= measured / estimate <= 1.33
