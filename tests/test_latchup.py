"""Latch-up rule LU.b on every part of N+Activ: small layouts with distances worked by hand, the drawn layout and
copies of it with planted faults."""
import functools
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from test_layout import klayout_python
from test_ring import ROOT, draw, drawn, klayout

CHECK = ROOT / "layout/latchup_check.py"
CASES = ROOT / "tests/cases"
TECH_TABLE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
WORST = re.compile(r"worst distance from N\+Activ to a substrate tie ([0-9.]+) um, at \((-?[0-9.]+), (-?[0-9.]+)\)")
FAR = re.compile(r"LU\.b: (\d+) parts of N\+Activ lie further than 20 um from a substrate tie, at \((-?[0-9.]+), (-?[0-9.]+)\)")

# a substrate tie: Activ under pSD, 1 um square left of x = 0
TIE = "activ -1 0 0 1;psd -1 0 0 1"


@functools.cache
def interpreter():
    return klayout_python()


def python(folder, *arguments, environment=None):
    """A script run by a Python with the klayout module, which starts faster than klayout itself."""
    return subprocess.run([interpreter(), *map(str, arguments)], cwd=folder, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def written(folder, shapes, name="case.gds"):
    gds = folder / name
    result = python(folder, CASES / "latchup_layout.py", gds, shapes)
    assert result.returncode == 0 and gds.exists(), result.stderr
    return gds


def check(folder, gds, *top, environment=None):
    return python(folder, CHECK, gds, *top, environment=environment)


def worst(result):
    """The worst distance and the first place named with it."""
    found = WORST.search(result.stdout + result.stderr)
    assert found, result.stdout + result.stderr
    return float(found.group(1)), (float(found.group(2)), float(found.group(3)))


def far(result):
    """The count of far parts and the first named."""
    found = FAR.search(result.stderr)
    assert found, result.stderr
    return int(found.group(1)), (float(found.group(2)), float(found.group(3)))


def passes(result):
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "latchup_check.py: PASS"
    return worst(result)


def fails(result, message):
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stderr, result.stderr
    assert "PASS" not in result.stdout


# a bar of N+Activ running out from the tie: its far end lies its length from the tie
@pytest.mark.parametrize("length", [19.99, 20.0])
def test_bar_within_the_limit_passes(tmp_path, length):
    figure, _ = passes(check(tmp_path, written(tmp_path, f"{TIE};activ 0 0.2 {length} 0.8")))
    assert figure == pytest.approx(length, abs=0.011)


def test_bar_just_past_the_limit_fails(tmp_path):
    result = check(tmp_path, written(tmp_path, f"{TIE};activ 0 0.2 20.01 0.8"))
    fails(result, "LU.b: 1 parts of N+Activ lie further than 20 um from a substrate tie")
    count, (x, y) = far(result)
    assert (count, x, y) == (1, pytest.approx(20.005, abs=0.006), 0.5)
    assert worst(result)[0] == pytest.approx(20.01, abs=0.011)


def test_bar_between_two_ties_is_worst_in_the_middle(tmp_path):
    # 60 um of N+Activ with a tie at each end: the middle lies 30 um from both, the ends 0
    shapes = f"{TIE};activ 0 0.2 60 0.8;activ 60 0 61 1;psd 60 0 61 1"
    result = check(tmp_path, written(tmp_path, shapes))
    fails(result, "LU.b: 1 parts of N+Activ lie further than 20 um from a substrate tie")
    assert far(result) == (1, (30.0, 0.5))
    figure, where = worst(result)
    assert figure == pytest.approx(30.0, abs=0.011)
    assert where == (30.0, 0.5)


def test_distance_is_euclidean(tmp_path):
    # a square of N+Activ off the tie's corner: its far corner lies sqrt(31^2 + 41^2) = 51.40 um from the
    # tie's corner at (0, 1), where the larger of the two offsets would give 41 and their sum 72
    shapes = f"{TIE};activ 30 41 31 42"
    figure, _ = worst(check(tmp_path, written(tmp_path, shapes)))
    assert figure == pytest.approx(math.hypot(31, 41), abs=0.02)


@pytest.mark.parametrize("left, right", [(12.0, 18.0), (18.0, 12.0)])
def test_worst_of_two_bars_in_both_orders(tmp_path, left, right):
    shapes = f"{TIE};activ {-1 - left} 0.2 -1 0.8;activ 0 0.2 {right} 0.8"
    figure, where = passes(check(tmp_path, written(tmp_path, shapes)))
    assert figure == pytest.approx(18.0, abs=0.011)
    far_end = -1 - left if left > right else right
    assert where == (pytest.approx(far_end, abs=0.011), 0.5)


def test_p_diffusion_and_diffusion_in_nwell_are_not_judged(tmp_path):
    # far off lie a P+ region outside NWell, which is a tie itself, and N+ diffusion in NWell, which is a well
    # tie; the only N+Activ outside NWell is a bar of 5 um
    shapes = (f"{TIE};activ 0 0.2 5 0.8;activ 60 0 61 1;psd 60 0 61 1;"
              "nwell 99 -1 111 11;activ 100 0 110 10")
    figure, _ = passes(check(tmp_path, written(tmp_path, shapes)))
    assert figure == pytest.approx(5.0, abs=0.011)


@pytest.mark.parametrize("cover", ["nwell", "pwellblock"])
def test_diffusion_under_pSD_in_nwell_or_pwell_block_is_no_tie(tmp_path, cover):
    # a pSD region 2 um off the bar lies in NWell or PWell block, so the nearest tie is the one 10 um off
    shapes = (f"activ -10 0 -9 1;psd -10 0 -9 1;activ 0 0.2 1 0.8;"
              f"activ 3 0 4 1;psd 3 0 4 1;{cover} 2 -1 5 2")
    figure, _ = passes(check(tmp_path, written(tmp_path, shapes)))
    assert figure == pytest.approx(10.0, abs=0.011)


def test_nsd_block_takes_activ_out_of_n_diffusion(tmp_path):
    shapes = f"{TIE};activ 0 0.2 5 0.8;activ 40 0 41 1;nsdblock 39 -1 42 2"
    figure, _ = passes(check(tmp_path, written(tmp_path, shapes)))
    assert figure == pytest.approx(5.0, abs=0.011)


@pytest.mark.parametrize("shapes, message", [
    (TIE, "no N+Activ outside NWell in osi_lna"),
    ("activ 0 0 5 1", "no substrate tie in osi_lna"),
    (f"{TIE};activ 0 0.2 5 0.8;digisub -50 -50 50 50", "DigiSub is drawn, which this check cannot judge"),
])
def test_layout_that_cannot_be_judged_fails(tmp_path, shapes, message):
    fails(check(tmp_path, written(tmp_path, shapes)), message)


def test_missing_layout_fails(tmp_path):
    fails(check(tmp_path, tmp_path / "absent.gds"), "cannot be read as a layout")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 4)
    fails(check(tmp_path, garbled), "cannot be read as a layout")


def test_other_top_cell_fails(tmp_path):
    gds = written(tmp_path, f"{TIE};activ 0 0.2 5 0.8")
    fails(check(tmp_path, gds, "nokit_lna"), "no cell nokit_lna")


@pytest.mark.parametrize("value, message", [
    (None, "drc_rules.LU_b: missing"),
    ("twenty", "drc_rules.LU_b: 'twenty' is not a length in um"),
    (0, "drc_rules.LU_b: 0 is not a positive length in um"),
])
def test_kit_distance_missing_or_garbled_fails(tmp_path, value, message):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    table = json.loads((kit / TECH_TABLE).read_text(encoding="utf-8"))
    if value is None:
        del table["drc_rules"]["LU_b"]
    else:
        table["drc_rules"]["LU_b"] = value
    fake = tmp_path / "pdk"
    (fake / TECH_TABLE).parent.mkdir(parents=True)
    (fake / TECH_TABLE).write_text(json.dumps(table), encoding="utf-8")
    gds = written(tmp_path, f"{TIE};activ 0 0.2 5 0.8")
    fails(check(tmp_path, gds, environment=dict(os.environ, PDK_ROOT=str(fake))), message)


def test_wrong_arguments_fail(tmp_path):
    result = python(tmp_path, CHECK)
    assert result.returncode == 2
    assert "give -rd gds=... to klayout" in result.stderr


# the drawn layout, checked as make checks it
def test_drawn_layout_passes(tmp_path):
    result = klayout(tmp_path, CHECK, gds=drawn(tmp_path))
    figure, _ = passes(result)
    assert figure < 20.0


@pytest.mark.parametrize("patch", ["latchup_no_straps.patch", "latchup_strap_n_diffusion.patch"])
def test_planted_fault_fails(tmp_path, patch):
    result = check(tmp_path, drawn(tmp_path, patch))
    fails(result, "parts of N+Activ lie further than 20 um from a substrate tie")
    assert worst(result)[0] > 20.0


def test_row_beyond_reach_is_refused(tmp_path):
    result, gds = draw(tmp_path, "latchup_reach_too_short.patch")
    assert result.returncode == 1
    assert "M1M2: row 0 lies more than 0.5 um from a tap" in result.stderr
    assert not gds.exists()
