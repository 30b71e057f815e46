"""Cascade equations and link budgets."""
import math
from pathlib import Path

import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, budget, equations

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases"
THESIS = "tests/fixtures/thesis_link_budget.yaml"

# two unequal stages: A has 10 dB gain, 3 dB NF and IIP3 0 dBm; B has 20 dB, 10 dB and 10 dBm
STAGE_A = (10.0, 3.0, 0.0)
STAGE_B = (20.0, 10.0, 10.0)


def noise(*stages):
    return equations.friis_nf_db((gain, nf) for gain, nf, _ in stages)


def intercept(*stages):
    return equations.cascade_iip3_dbm((gain, iip3) for gain, _, iip3 in stages)


# cascade equations
def test_gains_add_in_db():
    assert equations.cascade_gain_db([-2, 25, -2, 14]) == 35
    assert equations.cascade_gain_db([0]) == 0
    with pytest.raises(FlugmidError, match="cannot add the gains"):
        equations.cascade_gain_db([])


def test_friis_two_stages_both_orders():
    # A then B: F = 10^0.3 + (10 - 1)/10 = 1.995262 + 0.9 = 2.895262, 10 log10 = 4.6169 dB
    assert noise(STAGE_A, STAGE_B) == pytest.approx(4.616879, abs=1e-6)
    # B then A: F = 10 + (1.995262 - 1)/100 = 10.009953, 10 log10 = 10.0043 dB
    assert noise(STAGE_B, STAGE_A) == pytest.approx(10.004320, abs=1e-6)


def test_iip3_two_stages_both_orders():
    # A then B: 1/IIP3 = 1/(1 mW) + 10/(10 mW) = 2/mW, so IIP3 = 0.5 mW = -3.0103 dBm
    assert intercept(STAGE_A, STAGE_B) == pytest.approx(-3.010300, abs=1e-6)
    # B then A: 1/IIP3 = 1/(10 mW) + 100/(1 mW) = 100.1/mW, so IIP3 = -20.0043 dBm
    assert intercept(STAGE_B, STAGE_A) == pytest.approx(-20.004341, abs=1e-6)


def test_stage_of_0_db():
    # 0 dB gain, 0 dB NF and infinite IIP3 is a wire, ahead of a stage or behind it
    wire = (0.0, 0.0, math.inf)
    for stages in ((wire, STAGE_A), (STAGE_A, wire)):
        assert noise(*stages) == pytest.approx(3.0, abs=1e-12)
        assert intercept(*stages) == pytest.approx(0.0, abs=1e-12)

    # two stages of 0 dB gain, 3 dB NF and 0 dBm: F = 1.995262 + 0.995262 = 2.990525, 4.7575 dB,
    # and 1/IIP3 = 1/(1 mW) + 1/(1 mW), so IIP3 = -3.0103 dBm
    flat = (0.0, 3.0, 0.0)
    assert noise(flat, flat) == pytest.approx(4.757474, abs=1e-6)
    assert intercept(flat, flat) == pytest.approx(-3.010300, abs=1e-6)


def test_infinite_iip3():
    # a 2 dB loss of infinite IIP3 ahead of an LNA of -10 dBm: 1/IIP3 = 0.630957/(0.1 mW), -8 dBm
    duplexer, lna = (-2.0, 2.0, math.inf), (25.0, 5.0, -10.0)
    assert intercept(duplexer, lna) == pytest.approx(-8.0, abs=1e-9)
    assert intercept(lna, duplexer) == pytest.approx(-10.0, abs=1e-9)
    assert intercept(duplexer, duplexer) == math.inf
    with pytest.raises(FlugmidError, match="stage 2: IIP3 -inf dBm is no intercept point"):
        equations.cascade_iip3_dbm([(25, -10), (10, -math.inf)])


def test_noise_figure_below_0_db_refused():
    assert equations.friis_nf_db([(10, 0.0), (10, 0.0)]) == 0.0
    with pytest.raises(FlugmidError, match="stage 2: noise figure -0.01 dB is below 0 dB"):
        equations.friis_nf_db([(10, 0.0), (10, -0.01)])
    with pytest.raises(FlugmidError, match="stage 1: gain nan dB is not a finite number"):
        equations.friis_nf_db([(math.nan, 3.0)])


# link budget files
THESIS_LINES = [
    "table9 gain_db 35.00 thesis 35 difference +0.00",
    "table9 nf_db 7.11 thesis 7.2 difference -0.09",
    "table9 iip3_dbm -14.81 thesis -17 difference +2.19",
    "table12 gain_db 36.60 thesis 36.6 difference +0.00",
    "table12 nf_db 8.02 thesis 8 difference +0.02",
    "table12 iip3_dbm -18.38 thesis -18.4 difference +0.02",
]


def test_thesis_budgets(flugmid):
    for result in (flugmid("budget"), flugmid("budget", "--file", THESIS)):
        assert result.returncode == 0, result.stderr
        assert result.stdout.splitlines() == THESIS_LINES


def test_thesis_budgets_against_hand_figures():
    table9, table12 = budget.load(ROOT / THESIS)
    assert [stage.name for stage in table9.stages] == ["switch/duplexer", "LNA", "mixer", "VGA"]
    assert table9.specification == table12.specification == {"gain_db": 35, "nf_db": 8, "iip3_dbm": -3}
    for chain, expected in ((table9, (35.0, 7.108, -14.806)), (table12, (36.6, 8.015, -18.379))):
        found = budget.cascade(chain.stages)
        assert [found[figure] for figure in budget.FIGURES] == pytest.approx(expected, abs=0.001)


def test_thesis_iip3_readings():
    # Table 9's -17 dBm is the cascade from the LNA on, without the duplexer ahead of it;
    # table 12's -18.4 dBm is the cascade with the duplexer.
    table9, table12 = budget.load(ROOT / THESIS)
    with_duplexer = budget.cascade(table9.stages)["iip3_dbm"]
    without = budget.cascade(table9.stages[1:])["iip3_dbm"]
    assert without == pytest.approx(-16.806, abs=0.001)
    assert round(without) == table9.cascaded["iip3_dbm"] != round(with_duplexer)

    with_duplexer = budget.cascade(table12.stages)["iip3_dbm"]
    without = budget.cascade(table12.stages[1:])["iip3_dbm"]
    assert round(with_duplexer, 1) == table12.cascaded["iip3_dbm"] != round(without, 1)


def test_budget_both_orders(flugmid):
    result = flugmid("budget", "--file", f"{CASES}/budget_two_orders.yaml")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "quiet_first gain_db 30.00 thesis 30 difference +0.00",
        "quiet_first nf_db 4.62 thesis 4.62 difference +0.00",
        "quiet_first iip3_dbm -3.01 thesis -3.01 difference +0.00",
        "loud_first gain_db 30.00 thesis 30 difference +0.00",
        "loud_first nf_db 10.00 thesis 10 difference +0.00",
        "loud_first iip3_dbm -20.00 thesis -20 difference +0.00",
    ]


def test_budget_infinity_in_words(flugmid):
    result = flugmid("budget", "--file", f"{CASES}/budget_inf_words.yaml")
    assert result.returncode == 0, result.stderr
    assert "words iip3_dbm -8.00 thesis -8 difference +0.00" in result.stdout.splitlines()


BAD_BUDGETS = {
    "absent": [f"{CASES}/budget_absent.yaml: no such file"],
    "garbled": [f"{CASES}/budget_garbled.yaml: line 4, column 11: not valid YAML"],
    "negative_nf": [
        f"{CASES}/budget_negative_nf.yaml: chain.stages[1].nf_db: -0.01 dB is below 0 dB",
        f"{CASES}/budget_negative_nf.yaml: chain.cascaded.nf_db: -0.01 dB is below 0 dB"],
    "missing_figure": [
        f"{CASES}/budget_missing_figure.yaml: chain.stages[1].nf_db: missing",
        f"{CASES}/budget_missing_figure.yaml: chain.cascaded.iip3_dbm: missing"],
    "not_number": [
        f"{CASES}/budget_not_number.yaml: chain.stages[0].gain_db: '-2 dB' is not a number",
        f"{CASES}/budget_not_number.yaml: chain.stages[1].nf_db: nan is not a number",
        f"{CASES}/budget_not_number.yaml: chain.stages[1].iip3_dbm: 'minus ten' is not a number",
        f"{CASES}/budget_not_number.yaml: chain.stages[2].gain_db: inf is not a finite number",
        f"{CASES}/budget_not_number.yaml: chain.stages[2].nf_db: True is not a number",
        f"{CASES}/budget_not_number.yaml: chain.stages[2].iip3_dbm: -inf is no intercept point"],
    "shape": [
        f"{CASES}/budget_shape.yaml: chain.notes: unknown key",
        f"{CASES}/budget_shape.yaml: chain.stages: must be a list of stages",
        f"{CASES}/budget_shape.yaml: chain.cascaded: missing",
        f"{CASES}/budget_shape.yaml: chain.specification.band_ghz: unknown key",
        f"{CASES}/budget_shape.yaml: bare: must map stages, cascaded and specification",
        f"{CASES}/budget_shape.yaml: named.stages[0].name: None is not a name",
        f"{CASES}/budget_shape.yaml: named.stages[1]: must be a mapping"],
}


@pytest.mark.parametrize("case", BAD_BUDGETS)
def test_bad_budget_refused(case, flugmid):
    result = flugmid("budget", "--file", f"{CASES}/budget_{case}.yaml")
    assert_rejected(result, *BAD_BUDGETS[case])
    assert len(result.stderr.splitlines()) == len(BAD_BUDGETS[case])
    assert result.stdout == ""
