"""make layout draws a GDS from the sizes file and refuses a bad one."""
import os
import shutil
import subprocess

import pytest

TOP_CELLS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(" ".join(cell.name for cell in layout.top_cells()))
"""

# GDSII stream begins with a HEADER record: length 6, type 0x00, data type 0x02
GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])


def klayout_python():
    """The first Python that imports klayout.db; the venv usually has no klayout."""
    for candidate in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", "python3"):
        if candidate and shutil.which(candidate):
            found = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
            if found.returncode == 0:
                return candidate
    pytest.fail("no Python with klayout.db (tried $PYTHON_EXE, /opt/eda/bin/python3 and python3)")


def test_layout_from_default_sizes(make, tmp_path):
    result = make("layout", f"BUILD={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    gds = tmp_path / "gds" / "osi_lna.gds"
    assert gds.read_bytes()[:4] == GDS_HEADER

    read = subprocess.run([klayout_python(), "-c", TOP_CELLS, str(gds)], capture_output=True, text=True)
    assert read.returncode == 0, read.stderr
    assert read.stdout.split() == ["osi_lna"]


@pytest.mark.parametrize("sizes, expected", [
    ("tests/cases/absent_sizes.yaml", "No rule to make target 'tests/cases/absent_sizes.yaml'"),
    ("tests/cases/sizes_garbled.yaml", "flugmid: tests/cases/sizes_garbled.yaml: line 6, column 5: not valid YAML"),
])
def test_layout_stops_on_bad_sizes(sizes, expected, make, tmp_path):
    result = make("layout", f"SIZES={sizes}", f"BUILD={tmp_path}")
    assert result.returncode != 0
    assert expected in result.stderr, result.stderr
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())
