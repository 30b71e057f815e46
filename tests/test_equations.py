"""Cascade equations and link budgets, and the buffer's input capacitance against the kit and ngspice."""
import math
import shutil
from pathlib import Path

import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, budget, buffer, equations
from flugmid.kit import ihp_sg13g2 as kit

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
    assert without == pytest.approx(-20.379, abs=0.001)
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


# buffer input capacitance
def test_thesis_buffer_example():
    # 3 dB as a voltage gain, GB = 10^(3/20) = 1.412538; Cgd = 0.0117 * 40e-6 * 90e-9 / 5 = 8.424 fF;
    # Cin = 8.424 fF * (5/3 + 1.412538/2) = 8.424 fF * 2.372935 = 19.990 fF
    assert buffer.thesis_example() == pytest.approx(19.9896e-15, rel=1e-5)

    # only the 90 nm length gives about 20 fF; 80 nm and 100 nm give 17.8 fF and 22.2 fF
    gain = equations.voltage_ratio(3)
    for length, expected in ((80e-9, 17.769e-15), (100e-9, 22.211e-15)):
        assert equations.buffer_input_capacitance(0.0117, 40e-6, length, gain) == pytest.approx(expected, rel=1e-4)


def test_miller_formula_with_the_thesis_parts():
    # with Cgs = 2/3 Cox W L and Cgd = Cox W L / 5, (Cgs + Cgd GB)/2 is Cgd (5/3 + GB/2)
    cox, width, length, gain = 0.0117, 40e-6, 90e-9, equations.voltage_ratio(3)
    cgs = equations.gate_source_capacitance(cox, width, length)
    cgd = equations.gate_drain_capacitance(cox, width, length)
    assert cgs == pytest.approx(10 / 3 * cgd, rel=1e-12)
    assert equations.miller_input_capacitance(cgs, cgd, gain) == \
        pytest.approx(equations.buffer_input_capacitance(cox, width, length, gain), rel=1e-12)


def test_kit_oxide_capacitance():
    # tt: 8.8541878128e-12 F/m * 3.9 / 2.2404e-9 m = 15.413 fF/um2
    # ss: the toxo factor of mos_ss is 1.04, so 15.413 / 1.04 = 14.820 fF/um2
    # the PMOS at tt: 8.8541878128e-12 * 3.9 / 1.9704e-9 = 17.525 fF/um2
    for device, corner, expected in ((kit.NMOS, "tt", 15.41302e-3), (kit.NMOS, "ss", 14.82021e-3),
                                     (kit.PMOS, "tt", 17.52504e-3)):
        oxide = kit.gate_oxide(device, corner)
        assert equations.oxide_capacitance(oxide.relative_permittivity, oxide.thickness) == \
            pytest.approx(expected, rel=1e-6), (device, corner)


@pytest.fixture
def small_kit(tmp_path, monkeypatch):
    """A PDK_ROOT whose lv MOS corner library and parameter file are the reader's cases."""
    folder = tmp_path / kit.MODEL_FOLDER
    folder.mkdir(parents=True)
    shutil.copy(ROOT / CASES / "kit_mos_corners.lib", folder / kit.CORNER_LIBRARIES["mos"])
    shutil.copy(ROOT / CASES / "kit_mos_parm.lib", folder / kit.MOS_PARAMETER_LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_small_kit_oxide(small_kit):
    assert kit.gate_oxide(kit.NMOS, "tt") == kit.GateOxide(3.9, pytest.approx(2.2404e-9, rel=1e-12))
    assert kit.gate_oxide(kit.NMOS, "ss").thickness == pytest.approx(1.04 * 2.2404e-9, rel=1e-12)


@pytest.mark.parametrize("device, corner, expected", [
    (kit.PMOS, "tt", ".model sg13g2_lv_pmos_psp: toxo: missing"),
    (kit.NMOS, "ff", "mos_ff: sg13g2_lv_nmos_toxo: missing"),
    (kit.NMOS, "sf", "mos_sf: sg13g2_lv_nmos_toxo: cannot read the value '1.O2'"),
    (kit.NMOS, "fs", ".model sg13g2_lv_nmos_psp: thickness at fs is 0.0, not a positive value"),
    (kit.NMOS, "nocorner", "corner 'nocorner' is not a MOS corner of ihp-sg13g2"),
    ("nodevice", "tt", "device 'nodevice' is not an lv MOS of ihp-sg13g2"),
], ids=["no_toxo", "no_factor", "garbled_factor", "zero", "no_corner", "no_device"])
def test_small_kit_oxide_refused(small_kit, device, corner, expected):
    with pytest.raises(FlugmidError) as error:
        kit.gate_oxide(device, corner)
    assert expected in str(error.value)


def test_garbled_thickness_refused(small_kit):
    with pytest.raises(FlugmidError) as error:
        kit.model_product(small_kit / kit.MOS_PARAMETER_LIBRARY, "garbled_psp", "toxo",
                          small_kit / kit.CORNER_LIBRARIES["mos"], "mos_tt")
    assert str(error.value).endswith(".model garbled_psp: toxo: cannot read the value"
                                     " '2.2404e-O9*sg13g2_lv_nmos_toxo'")


def test_missing_model_file_refused(small_kit):
    (small_kit / kit.MOS_PARAMETER_LIBRARY).unlink()
    with pytest.raises(FlugmidError, match=f"{kit.MOS_PARAMETER_LIBRARY}: no such file"):
        kit.gate_oxide(kit.NMOS, "tt")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return buffer.compare("tt", tmp_path_factory.mktemp("buffer"))


def test_formula_against_ngspice(typical):
    # Bands on formula / ngspice. The formula's Cgs + Cgd is about 1.43 times ngspice's Cgg, and
    # its Cin about 1.41 times Cin from ngspice's Cgs and Cgd, because the model's intrinsic Cgs is
    # far below 2/3 Cox W L. Both bands are 1.2 to 1.75, so a factor of 2 either way (0.7 or 2.8)
    # falls well outside. The overlap Cgd is close to Cox W L / 5, so its band is 0.8 to 1.25.
    simulated = typical.simulated
    assert simulated["cgd"] < 0.05 * simulated["cgdol"], "the device is not in saturation"
    assert 1.2 <= (typical.formula_cgs + typical.formula_cgd) / typical.cgg <= 1.75
    assert 1.2 <= typical.formula_cin / typical.cin <= 1.75
    assert 0.8 <= typical.formula_cgd / typical.cgd <= 1.25
    assert typical.cgs < typical.formula_cgs
    print(f"\nCgs + Cgd {1e15 * (typical.formula_cgs + typical.formula_cgd):.2f} fF against Cgg"
          f" {1e15 * typical.cgg:.2f} fF, Cin {1e15 * typical.formula_cin:.2f} fF against"
          f" {1e15 * typical.cin:.2f} fF")


def test_formula_uses_the_kit_oxide(typical):
    # Cox W L = 15.413 fF/um2 * 40 um * 0.13 um = 80.148 fF; Cgd = 16.030 fF; Cin = 16.030 * 2.372935 = 38.037 fF
    assert typical.formula_cgd == pytest.approx(16.0297e-15, rel=1e-4)
    assert typical.formula_cin == pytest.approx(38.0374e-15, rel=1e-4)


def test_buffer_command(flugmid, tmp_path):
    result = flugmid("buffer", "--work", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("thesis cin_ff 19.99 ")
    assert "sg13g2 cox_ff_um2 15.41 (epsroxo 3.9, toxo 2.2404 nm)" in lines
    for start in ("sg13g2 cin_ff 38.04 ngspice_cgg ", "sg13g2 cgs_ff 53.43 ngspice ", "sg13g2 cgd_ff 16.03 ngspice ",
                  "sg13g2 cgs_cgd_ff 69.46 ngspice_cgg ", "sg13g2 cin_ff 38.04 ngspice_cgs_cgd "):
        assert any(line.startswith(start) for line in lines), start
    assert (tmp_path / "tt" / "run.log").is_file()


def test_buffer_command_refuses_unknown_corner(flugmid, tmp_path):
    assert_rejected(flugmid("buffer", "--corner", "nocorner", "--work", tmp_path),
                    "corner 'nocorner' is not a MOS corner of ihp-sg13g2")
    assert not (tmp_path / "nocorner").exists()
