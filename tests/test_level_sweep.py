"""The tone level sweep study, on hand-made readings and on the cubic stand-in."""
import importlib.util
import re
from pathlib import Path

import pytest

from flugmid import spec, tone

ROOT = Path(__file__).resolve().parents[1]
CUBIC = ROOT / "tests/cases/tone_cubic.spice"

_loader = importlib.util.spec_from_file_location("study_level_sweep", ROOT / "study/level_sweep.py")
level_sweep = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(level_sweep)


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in spec.load("specs/osi_lna.yaml", root=ROOT).corners}


def test_point_is_read(corners):
    point = level_sweep.parse_point("ff_wcs:85:1.08", corners)
    assert (point.corner.name, point.temp, point.vdd) == ("ff_wcs", 85.0, 1.08)
    assert point.label == "ff_wcs 85 C 1.08 V"


@pytest.mark.parametrize("text, message", [
    ("tt:27", "is not CORNER:TEMP:VDD"),
    ("nokit:27:1.2", "no corner 'nokit'"),
    ("tt:hot:1.2", "are not numbers"),
], ids=["two fields", "unknown corner", "word"])
def test_bad_point_is_refused(corners, text, message):
    with pytest.raises(level_sweep.SweepError, match=message):
        level_sweep.parse_point(text, corners)


def reading(pin, im2, im3=1e-4, tones=(0.1, 0.1)):
    return tone.Reading(pin, tones, (im3, im3), im2, 0.0, "low", 0.0, im2 / 100)


# IM2 falls 20 dB and IM3 30 dB over the 10 dB from -30 to -40 dBm, whichever order the runs are given in
@pytest.mark.parametrize("order", [1, -1])
def test_table_gives_the_slope_up_to_the_next_level(corners, order):
    point = level_sweep.Point(corners["tt"], 27.0, 1.2)
    by_level = {-30.0: reading(-30.0, 1e-5, 1e-4), -40.0: reading(-40.0, 1e-6, 1e-4 * 10 ** -1.5)}
    runs = [level_sweep.Run(point, 2, 20e-9, 12.2e-12, level) for level in by_level][::order]
    lines = level_sweep.table({run: by_level[run.level_dbm] for run in runs}, runs)
    assert lines[0] == "tt 27 C 1.2 V, sample 2, settling 20 ns, step 12.2 ps"
    lower = lines[2].split()
    assert lower[0] == "-40" and [float(word) for word in lower[-2:]] == pytest.approx([2.0, 3.0])
    assert lines[3].split()[0] == "-30" and len(lines[3].split()) == 7


def test_settling_pairs_a_run_with_its_doubled_settling(corners):
    point = level_sweep.Point(corners["tt"], 27.0, 1.2)
    short, long, other = (level_sweep.Run(point, 1, settle, 12.2e-12, -40.0) for settle in (20e-9, 40e-9, 60e-9))
    readings = {short: reading(-40.0, 1e-6), long: reading(-40.0, 1.1e-6), other: reading(-40.0, 2e-6)}
    lines = level_sweep.settling(readings, [short, long, other])
    assert lines == ["tt 27 C 1.2 V, sample 1, step 12.2 ps, -40 dBm: IM2 moves +0.83 dB from 20 to 40 ns of settling"]


def test_sweep_of_the_cubic(tmp_path, capsys):
    assert level_sweep.main(["--netlist", str(CUBIC), "--point", "tt:27:1.2", "--samples", "0",
                             "--levels", "-40", "-30", "--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    row = out[2].split()
    assert row[0] == "-40"
    assert [float(word) for word in row[-2:]] == pytest.approx([2.0, 3.0], abs=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["--netlist", "absent.spice", "--point", "tt:27:1.2"], "absent.spice: no such netlist"),
    (["--netlist", str(CUBIC), "--point", "tt:27:1.2", "--jobs", "0"], "jobs 1 or more"),
    (["--netlist", str(CUBIC), "--point", "tt:27:1.2", "--samples", "-1"], "samples must be 0 or more"),
], ids=["no netlist", "no jobs", "negative sample"])
def test_sweep_refuses(tmp_path, capsys, arguments, message):
    assert level_sweep.main([*arguments, "--work", str(tmp_path)]) == 1
    assert re.search(re.escape(message), capsys.readouterr().err)
