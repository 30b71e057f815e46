"""Unit values of the SG13G2 passives and wires, read from the model files and the extraction rules."""
import math
import shutil
from pathlib import Path

import pytest

from flugmid import FlugmidError
from flugmid.kit import ihp_sg13g2 as kit

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = CASES / "kit_corners.lib"
MODELS = CASES / "kit_models.lib"


@pytest.fixture
def small_kit(tmp_path, monkeypatch):
    """A PDK_ROOT whose three model files are the reader's cases."""
    folder = tmp_path / kit.MODEL_FOLDER
    folder.mkdir(parents=True)
    for name in (kit.CORNER_LIBRARIES["cap"], kit.CORNER_LIBRARIES["res"]):
        shutil.copy(CORNERS, folder / name)
    shutil.copy(MODELS, folder / kit.CAPACITOR_LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.unit_values.cache_clear()
    yield tmp_path
    kit.unit_values.cache_clear()


def test_section_parameters():
    assert kit.library_parameter(CORNERS, "res_typ", "rsh_rppd") == 260.0
    assert kit.library_parameter(CORNERS, "cap_typ", "cap_carea") == pytest.approx(1.5e-15, rel=1e-12)
    assert kit.library_parameter(CORNERS, "cap_bcs", "cap_carea") == pytest.approx(1.35e-15, rel=1e-12)


def test_model_parameter_on_continuation_line():
    assert kit.model_parameter(MODELS, "cmim_core", "CJSW") == pytest.approx(40e-18, rel=1e-12)
    assert kit.model_parameter(MODELS, "cmim_core", "tnom") == 27


@pytest.mark.parametrize("read, expected", [
    (lambda: kit.library_parameter(CORNERS, "cap_garbled", "cap_carea"),
     f"{CORNERS}: cap_garbled: cap_carea: cannot read the value '1.5E-1O'"),
    (lambda: kit.library_parameter(CORNERS, "cap_twice", "cap_carea"), f"{CORNERS}: cap_twice: cap_carea: set 2 times"),
    (lambda: kit.library_parameter(CORNERS, "cap_empty", "cap_carea"), f"{CORNERS}: cap_empty: cap_carea: missing"),
    (lambda: kit.library_parameter(CORNERS, "cap_wcs", "cap_carea"), f"{CORNERS}: cap_wcs: no such section"),
    (lambda: kit.library_parameter(CASES / "absent.lib", "cap_typ", "cap_carea"), f"{CASES}/absent.lib: no such file"),
    (lambda: kit.model_parameter(MODELS, "garbled_core", "CJSW"),
     f"{MODELS}: .model garbled_core: CJSW: cannot read the value '40E-l8'"),
    (lambda: kit.model_parameter(MODELS, "twice_core", "CJSW"), f"{MODELS}: .model twice_core: stated 2 times"),
    (lambda: kit.model_parameter(MODELS, "bare_core", "CJSW"), f"{MODELS}: .model bare_core: CJSW: missing"),
    (lambda: kit.model_parameter(MODELS, "rfcmim_core", "CJSW"), f"{MODELS}: .model rfcmim_core: missing"),
], ids=["garbled", "twice", "missing", "no_section", "no_file", "model_garbled", "model_twice",
        "model_missing_parameter", "no_model"])
def test_bad_values_refused(read, expected):
    with pytest.raises(FlugmidError) as error:
        read()
    assert str(error.value) == expected


def test_unit_values_of_a_small_kit(small_kit):
    values = kit.unit_values("res_typ", "cap_typ")
    assert values == kit.UnitValues(mim_area=pytest.approx(1.5e-15, rel=1e-12),
                                    mim_perimeter=pytest.approx(40e-18, rel=1e-12), rppd_sheet=260.0)
    with pytest.raises(FlugmidError, match="mim_area of res_typ and cap_zero is 0.0, not a positive value"):
        kit.unit_values("res_typ", "cap_zero")


def test_unit_values_of_the_kit():
    typical = kit.unit_values()
    best, worst = kit.unit_values("res_bcs", "cap_bcs"), kit.unit_values("res_wcs", "cap_wcs")
    assert best.mim_area < typical.mim_area < worst.mim_area
    assert best.rppd_sheet < typical.rppd_sheet < worst.rppd_sheet
    assert best.mim_perimeter == typical.mim_perimeter == worst.mim_perimeter


# wire resistance from Magic's extraction rules
def test_wire_values_of_the_kit():
    values = kit.wire_values()
    assert values.sheet == pytest.approx({"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
                                          "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}, rel=1e-12)
    assert values.cut == pytest.approx({"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0,
                                        "TopVia1": 2.2, "TopVia2": 1.1}, rel=1e-12)


def test_wire_values_of_the_nominal_ngspice_style_only():
    # the case gives other values in an lvs style before it, a high-resistance variant and a second ngspice style
    assert kit.wire_values(CASES / "magic_extract.tech") == kit.wire_values()


@pytest.mark.parametrize("case, expected", [
    ("magic_extract_garbled.tech", "magic_extract_garbled.tech: line 28: '9OOO' is not a positive resistance"),
    ("magic_extract_twice.tech", "magic_extract_twice.tech: line 19: Metal2 given twice in the ngspice style"),
    ("magic_extract_no_topmetal1.tech", "magic_extract_no_topmetal1.tech: the ngspice style gives no resistance of"
                                        " TopMetal1"),
    ("absent.tech", "absent.tech: no such file"),
], ids=["garbled", "twice", "missing_layer", "no_file"])
def test_bad_wire_rules_refused(case, expected):
    with pytest.raises(FlugmidError) as error:
        kit.wire_values(CASES / case)
    assert str(error.value) == f"{CASES}/{expected}"


def test_path_resistance():
    # 0.11 ohm x 24 squares + 9 ohm / 4 cuts + 0.011 ohm x 10 squares
    path = [("Metal1", 12, 0.5), ("Via1", 4), ("TopMetal2", 100, 10.0)]
    assert kit.path_resistance(path) == pytest.approx(5.0, rel=1e-12)
    assert kit.path_resistance([]) == 0.0


@pytest.mark.parametrize("part, expected", [
    (("Metal9", 1, 1), "neither (metal, length um, width um) nor (via, cuts)"),
    (("Via1", 0), "the cut count must be a whole number of 1 or more"),
    (("Via1", 2.5), "the cut count must be a whole number of 1 or more"),
    (("Metal1", -1, 1), "length and width must be positive numbers in um"),
    (("Metal1", 1, math.nan), "length and width must be positive numbers in um"),
    (("Metal1", 1), "neither (metal, length um, width um) nor (via, cuts)"),
], ids=["unknown_metal", "no_cuts", "half_cut", "negative_length", "nan_width", "via_form_of_a_metal"])
def test_bad_path_refused(part, expected):
    with pytest.raises(FlugmidError) as error:
        kit.path_resistance([("Metal2", 5, 1), part])
    assert expected in str(error.value)
