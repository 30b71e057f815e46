"""The check that the slope rows at the worst point follow the worst point of the iip3 row."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_loader = importlib.util.spec_from_file_location("study_slope_point", ROOT / "study/slope_point.py")
slope = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(slope)

LIMITS = """
[[spec]]
name = "iip3"
figure = "tone.iip3_dbm"
min = -5

[[spec]]
name = "iip2"
figure = "tone.iip2_dbm"
min = 25
samples = 40
stretch = true
"""

FLOOR_ROW = """
[[spec]]
name = "iip2_floor"
figure = "tone.im2_floor_db"
min = 20
samples = 40
stretch = true
"""

SLOPES = """
[[spec]]
name = "im3_slope_worst"
figure = "slope.im3_slope"
min = 2.8
max = 3.2
corners = ["{corner}"]
at = {{temp = {temp}, vdd = 1.08}}

[[spec]]
name = "im2_slope_worst"
figure = "slope.im2_slope"
min = 1.8
max = 2.2
samples = 2
corners = ["{corner}"]
at = {{temp = {temp}, vdd = 1.08}}

[[spec]]
name = "im2_floor_worst"
figure = "slope.im2_floor_db"
min = 20
samples = 2
corners = ["{corner}"]
at = {{temp = {temp}, vdd = 1.08}}

"""

HEADER = "row,where,value,unit,netlist\n"


def files(tmp_path, values, corner="ff_wcs", temp=85, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    config = tmp_path / "block.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n' + SLOPES.format(corner=corner, temp=temp)
                      + FLOOR_ROW)
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{row},{where},{value},dBm,layout\n" for row, where, value in values))
    return config, path


IIP2 = [("iip2", "tt sample 3", "77.35"), ("iip2", "tt sample 18", "39.08"),
        ("iip2_floor", "tt sample 3", "19.17"), ("iip2_floor", "tt sample 18", "47.99")]
FF = ("iip3", "ff temp=85 vdd=1.08", "2.634")
FF_WCS = ("iip3", "ff_wcs temp=85 vdd=1.08", "2.309")
TT = ("iip3", "tt temp=27 vdd=1.2", "4.2")


@pytest.mark.parametrize("values", [[FF, FF_WCS, TT], [TT, FF_WCS, FF]], ids=["ascending", "descending"])
def test_slope_rows_at_the_worst_point_in_either_order(tmp_path, values):
    lines, held = slope.check(*files(tmp_path, values))
    assert held
    assert lines[0] == "iip3: worst 2.309 at ff_wcs temp=85 vdd=1.08, of 3 points"
    assert lines[1] == "im3_slope_worst: at ff_wcs temp=85 vdd=1.08, the worst point"


@pytest.mark.parametrize("values", [[FF, FF_WCS, TT], [TT, FF_WCS, FF]], ids=["ascending", "descending"])
def test_slope_rows_left_behind(tmp_path, values):
    lines, held = slope.check(*files(tmp_path, values, corner="ff"))
    assert not held
    assert lines[2] == "im2_slope_worst: at ff temp=85 vdd=1.08, NOT the worst point"


def test_just_past_the_worst_value(tmp_path):
    # ff reads 1e-4 dB above ff_wcs, so ff is not the worst point
    values = [("iip3", "ff temp=85 vdd=1.08", "2.3091"), ("iip3", "ff_wcs temp=85 vdd=1.08", "2.309")]
    assert not slope.check(*files(tmp_path, values, corner="ff"))[1]
    assert slope.check(*files(tmp_path, values, corner="ff_wcs"))[1]


def test_same_corner_at_another_temperature(tmp_path):
    assert not slope.check(*files(tmp_path, [FF_WCS, TT], temp=-40))[1]


def test_a_row_with_a_max_takes_the_greatest(tmp_path):
    limits = LIMITS.replace("min = -5", "max = 5")
    assert slope.check(*files(tmp_path, [FF, FF_WCS, TT], corner="tt", temp=27, limits=limits))[1] is False
    lines, _ = slope.check(*files(tmp_path, [FF, FF_WCS, TT], corner="tt", temp=27, limits=limits))
    assert lines[0].startswith("iip3: worst 4.2 at tt temp=27 vdd=1.2")


@pytest.mark.parametrize("values, message", [
    ([], "no value of row iip3"),
    ([("iip3", "ff temp=85 vdd=1.08", "abc")], "'abc' is not a number"),
    ([("iip3", "ff temp=85 vdd=1.08", "nan")], "'nan' is not a number"),
    ([("iip3", "ff temp=hot vdd=1.08", "2.6")], "'hot' of temp is not a number"),
    ([("iip3", "ff at 85 C", "2.6")], "cannot read the point"),
])
def test_garbled_values_fail(tmp_path, values, message):
    with pytest.raises(slope.PointError, match=message):
        slope.check(*files(tmp_path, values))


def test_missing_files_fail(tmp_path):
    config, values = files(tmp_path, [FF])
    with pytest.raises(slope.PointError, match="no such file"):
        slope.check(config, tmp_path / "absent.csv")
    with pytest.raises(slope.PointError, match="no such file"):
        slope.check(tmp_path / "absent.toml", values)


def test_rows_that_cannot_be_judged(tmp_path):
    config, values = files(tmp_path, [FF], limits=LIMITS.replace("min = -5", "min = -5\nmax = 9"))
    with pytest.raises(slope.PointError, match="exactly one of min and max"):
        slope.check(config, values)
    config, values = files(tmp_path, [FF], corner='ff", "ss')
    with pytest.raises(slope.PointError, match="not one corner"):
        slope.check(config, values)
    config, values = files(tmp_path, [FF], temp="[-40, 85]")
    with pytest.raises(slope.PointError, match="not one value"):
        slope.check(config, values)
    config, values = files(tmp_path, [FF], limits=LIMITS.replace("iip3", "gain"))
    with pytest.raises(slope.PointError, match="no row iip3"):
        slope.check(config, values)


def test_garbled_configuration_fails(tmp_path):
    config, values = files(tmp_path, [FF])
    config.write_text("[[spec]\n")
    with pytest.raises(slope.PointError, match="not TOML"):
        slope.check(config, values)


# sample 3 lies under the floor's limit, but sample 18 sets the iip2 row, whichever order they come in
@pytest.mark.parametrize("order", [1, -1])
def test_floor_is_held_where_iip2_is_worst(tmp_path, order):
    lines, held = slope.floor_check(*files(tmp_path, IIP2[::order]))
    assert held
    assert lines == ["iip2_floor: 47.99 at tt sample 18, where iip2 is worst (39.08), at least 20"]


@pytest.mark.parametrize("floor, held", [("20", True), ("19.99", False)])
def test_floor_just_past_its_limit(tmp_path, floor, held):
    values = [row if row[:2] != ("iip2_floor", "tt sample 18") else ("iip2_floor", "tt sample 18", floor)
              for row in IIP2]
    lines, found = slope.floor_check(*files(tmp_path, values))
    assert found is held
    assert ("BELOW" in lines[0]) is not held


def test_floor_missing_at_the_worst_sample_fails(tmp_path):
    with pytest.raises(slope.PointError, match="no value of row iip2_floor at tt sample 18"):
        slope.floor_check(*files(tmp_path, IIP2[:3]))


def test_floor_row_without_a_min_fails(tmp_path):
    config, values = files(tmp_path, IIP2)
    config.write_text(config.read_text().replace("min = 20\nsamples = 40", "max = 20\nsamples = 40"))
    with pytest.raises(slope.PointError, match="row iip2_floor: needs a min"):
        slope.floor_check(config, values)


def test_command_exit_status(tmp_path, capsys):
    config, values = files(tmp_path, [FF, FF_WCS, *IIP2])
    assert slope.main(["--config", str(config), "--values", str(values)]) == 0
    config, values = files(tmp_path, [FF, FF_WCS, *IIP2], corner="ff")
    assert slope.main(["--config", str(config), "--values", str(values)]) == 1
    assert slope.main(["--config", str(config), "--values", str(tmp_path / "absent.csv")]) == 1
    assert "slope_point: " in capsys.readouterr().err
    low = [(row, where, "19.99" if (row, where) == ("iip2_floor", "tt sample 18") else value)
           for row, where, value in IIP2]
    config, values = files(tmp_path, [FF, FF_WCS, *low])
    assert slope.main(["--config", str(config), "--values", str(values)]) == 1


def test_project_configuration_names_its_rows():
    tables = slope.rows(ROOT / slope.CONFIG)
    assert slope.ROW in tables and all(name in tables for name in (*slope.SLOPE_ROWS, *slope.FLOOR))
