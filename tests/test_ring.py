"""Guard ring rule on the drawn layout and on copies with planted faults."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests/faults"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"


def klayout(folder, script, **values):
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def draw(folder, patch=None):
    """The layout script run on the default sizes in a copy of the project, with a planted fault applied;
    returns the run and the GDS it was to write."""
    for part in ("layout", "flugmid", "specs"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(folder), "-i", str(FAULTS / patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    gds = folder / "osi_lna.gds"
    return klayout(folder, "layout/osi_lna.py", sizes="specs/osi_lna_sizes.yaml", out=gds), gds


def drawn(folder, patch=None):
    """The default sizes drawn by a copy of the layout script, with a planted fault applied."""
    result, gds = draw(folder, patch)
    assert result.returncode == 0 and gds.exists(), result.stderr
    return gds


def ring_check(folder, gds):
    return klayout(folder, ROOT / "layout/ring_check.py", gds=gds)


def test_drawn_layout_passes(tmp_path):
    result = ring_check(tmp_path, drawn(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "closed ring of substrate taps on VSS around the input pair" in result.stdout
    assert result.stdout.splitlines()[-1] == "ring_check.py: PASS"


@pytest.mark.parametrize("patch, message", [
    ("ring_gap.patch", "no closed ring of substrate taps encloses the input pair"),
    ("ring_beside.patch", "no closed ring of substrate taps encloses the input pair"),
    ("ring_floating.patch", "the ring around the input pair is not connected to VSS"),
    ("ring_no_label.patch", "no net labelled INP"),
    ("ring_input_on_ground.patch", "INP is shorted to VSS"),
])
def test_planted_fault_fails(tmp_path, patch, message):
    result = ring_check(tmp_path, drawn(tmp_path, patch))
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_missing_layout_fails(tmp_path):
    result = ring_check(tmp_path, tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "cannot be read as a layout" in result.stderr


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 4)
    result = ring_check(tmp_path, garbled)
    assert result.returncode == 1
    assert "cannot be read as a layout" in result.stderr


def test_other_top_cell_fails(tmp_path):
    result = klayout(tmp_path, ROOT / "layout/ring_check.py", gds=drawn(tmp_path), top="nokit_lna")
    assert result.returncode == 1
    assert "no cell nokit_lna" in result.stderr
