import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import tone_runs

from flugmid import spec

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def block_spec():
    """The default spec, read from the project's root."""
    return spec.load("specs/osi_lna.yaml", root=ROOT)


def _run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture
def flugmid():
    """Run the real entry point from the project's root."""
    return lambda *arguments: _run([sys.executable, "-m", "flugmid", *map(str, arguments)])


def run_make(*arguments):
    """make from the project's root with the Python that runs the tests"""
    return _run(["make", "--no-print-directory", f"PYTHON={sys.executable}", *map(str, arguments)])


@pytest.fixture
def make():
    return run_make


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The schematic netlist of the default spec and sizes."""
    out = tmp_path_factory.mktemp("netlist") / "osi_lna.spice"
    subprocess.run([sys.executable, "-m", "flugmid", "netlist", "--spec", "specs/osi_lna.yaml",
                    "--sizes", "specs/osi_lna_sizes.yaml", "--out", str(out)], cwd=ROOT, check=True)
    return out


@pytest.fixture
def netlist_out(tmp_path):
    return tmp_path / "netlist" / "osi_lna.spice"


def assert_rejected(result, *expected):
    """A clean refusal: exit 2, one 'flugmid:' line per problem, no traceback, each text present."""
    assert result.returncode == 2, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert lines and all(line.startswith("flugmid: ") for line in lines), result.stderr
    for text in expected:
        assert text in result.stderr, f"{text!r} not in {result.stderr!r}"


@pytest.fixture(scope="session")
def extracted():
    """The layout of the default sizes, extracted with R and C as sign-off extracts it."""
    built = run_make("netlist", "layout")
    assert built.returncode == 0, built.stdout + built.stderr
    done = _run(["signoff", "extract", "signoff/osi_lna.toml", "osi_lna"])
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build/extracted/osi_lna.spice"


@pytest.fixture(scope="session", autouse=True)
def tone_long_runs(request, tmp_path_factory):
    """The long runs of tests/test_tone_bench.py, started on two threads at the session's start, so that the
    other tests run beside them; None in a session that does not read them."""
    if not any("long_runs" in item.fixturenames for item in request.session.items):
        yield None
        return
    # some modules have a block_spec of their own, so the default spec is read here
    default = spec.load("specs/osi_lna.yaml", root=ROOT)
    netlist = request.getfixturevalue("extracted")
    with ThreadPoolExecutor(2) as pool:
        yield tone_runs.start(pool, default, netlist, tmp_path_factory.mktemp("long_runs"))
