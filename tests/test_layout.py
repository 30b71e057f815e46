"""make layout draws a GDS from the sizes file and refuses a bad one."""
import os
import shutil
import subprocess
import sys

import pytest

from conftest import run_make

TOP_CELLS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(" ".join(cell.name for cell in layout.top_cells()))
"""

# GDSII stream begins with a HEADER record: length 6, type 0x00, data type 0x02
GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])

CASES = "tests/cases"
OUTPUTS = ("netlist/osi_lna.spice", "gds/osi_lna.gds")


def klayout_python():
    """The first Python that imports klayout.db; the venv usually has no klayout."""
    for candidate in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", "python3"):
        if candidate and shutil.which(candidate):
            found = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
            if found.returncode == 0:
                return candidate
    pytest.fail("no Python with klayout.db (tried $PYTHON_EXE, /opt/eda/bin/python3 and python3)")


@pytest.fixture(scope="module")
def good_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("good_build")
    result = run_make("netlist", "layout", f"BUILD={build}")
    assert result.returncode == 0, result.stdout + result.stderr
    return build


@pytest.fixture
def earlier_build(good_build, tmp_path):
    # copytree keeps the file times, which make compares
    build = tmp_path / "build"
    shutil.copytree(good_build, build)
    return build


def outputs(build, names=OUTPUTS):
    return {name: ((build / name).read_bytes(), (build / name).stat().st_mtime_ns) for name in names}


def test_layout_from_default_sizes(good_build):
    gds = good_build / "gds" / "osi_lna.gds"
    assert gds.read_bytes()[:4] == GDS_HEADER

    read = subprocess.run([klayout_python(), "-c", TOP_CELLS, str(gds)], capture_output=True, text=True)
    assert read.returncode == 0, read.stderr
    assert read.stdout.split() == ["osi_lna"]


@pytest.mark.parametrize("sizes, expected", [
    (f"{CASES}/absent_sizes.yaml", f"No rule to make target '{CASES}/absent_sizes.yaml'"),
    (f"{CASES}/sizes_garbled.yaml", f"flugmid: {CASES}/sizes_garbled.yaml: line 6, column 5: not valid YAML"),
])
def test_layout_stops_on_bad_sizes(sizes, expected, make, tmp_path):
    result = make("layout", f"SIZES={sizes}", f"BUILD={tmp_path}")
    assert result.returncode != 0
    assert expected in result.stderr, result.stderr
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())


@pytest.mark.parametrize("option, expected", [
    (f"SPEC={CASES}/spec_garbled.yaml", f"flugmid: {CASES}/spec_garbled.yaml: line 5, column 8: not valid YAML"),
    (f"SPEC={CASES}/spec_nokit.yaml", f"flugmid: {CASES}/spec_nokit.yaml: kit: unknown kit 'nokit'"),
    (f"SIZES={CASES}/sizes_garbled.yaml", f"flugmid: {CASES}/sizes_garbled.yaml: line 6, column 5: not valid YAML"),
    (f"SIZES={CASES}/sizes_off_grid.yaml",
     f"flugmid: {CASES}/sizes_off_grid.yaml: devices.M1.w: 48.003 is off the 5 nm grid"),
])
def test_bad_input_keeps_earlier_build(option, expected, earlier_build):
    before = outputs(earlier_build)
    result = run_make("--keep-going", "netlist", "layout", option, f"BUILD={earlier_build}")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr

    # refused once by the netlist recipe and once by the layout recipe
    assert result.stderr.count(expected) == 2, result.stderr
    assert outputs(earlier_build) == before


def test_failed_layout_run_leaves_no_gds(earlier_build):
    netlist = outputs(earlier_build, OUTPUTS[:1])
    result = run_make("layout", f"BUILD={earlier_build}", "-W", "specs/osi_lna_sizes.yaml",
                      f"KLAYOUT={sys.executable} {CASES}/layout_dies.py")
    assert result.returncode != 0
    assert "layout_dies.py: stopped after the GDS header" in result.stderr, result.stderr
    assert not (earlier_build / "gds" / "osi_lna.gds").exists()
    assert outputs(earlier_build, OUTPUTS[:1]) == netlist
