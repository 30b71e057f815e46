"""Parsing of the bench timing study, without ngspice."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

_loader = importlib.util.spec_from_file_location("study_bench_times", ROOT / "study/bench_times.py")
bench_times = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(bench_times)
TimingError = bench_times.TimingError

LOG = """
No. of Data Rows : 2877

Total analysis time (seconds) = 21.4837

Total elapsed time (seconds) = 22.337 

Total DRAM available = 24103.809 MB.
Maximum ngspice program size =   20.234 MB.
Note: Simulation executed from .control section 
"""


def test_times_of_a_log():
    assert bench_times.times(LOG) == (21.4837, 22.337)


def test_analysis_may_pass_elapsed_by_its_rounding():
    log = LOG.replace("= 21.4837", "= 22.3379")
    assert bench_times.times(log) == (22.3379, 22.337)


@pytest.mark.parametrize("log, expected", [
    (LOG.replace("= 21.4837", "= 22.3390"), "the analysis took 22.339 s of an elapsed 22.337 s"),
    (LOG.replace("= 21.4837", "= 21.48.37"), "is not a time in seconds"),
    (LOG.replace("= 21.4837", "= nan"), "is not a time in seconds"),
    (LOG.replace("= 21.4837", "= -1"), "is not a time in seconds"),
    (LOG.replace("= 22.337", "="), "is not a time in seconds"),
    (LOG.replace("(seconds) = 22.337", "(seconds) 22.337"), "is not a time in seconds"),
    (LOG.replace("Total analysis time", "Total analysis"), "0 lines of 'Total analysis time (seconds)'"),
    (LOG.replace("Total elapsed time (seconds) = 22.337", ""), "0 lines of 'Total elapsed time (seconds)'"),
    (LOG + LOG, "2 lines of 'Total analysis time (seconds)'"),
    ("", "0 lines of"),
], ids=["analysis past elapsed", "two points", "nan", "negative", "no value", "no equals", "no analysis",
        "no elapsed", "twice", "empty"])
def test_garbled_log_is_refused(log, expected):
    with pytest.raises(TimingError, match=expected.replace("(", r"\(").replace(")", r"\)")):
        bench_times.times(log)


def test_rusage_goes_before_endc():
    deck = "* title\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    assert bench_times.with_rusage(deck) == "* title\nv1 a 0 1\n.control\nop\nprint v(a)\nrusage\n.endc\n.end\n"


@pytest.mark.parametrize("deck, count", [
    ("* title\nv1 a 0 1\n.op\n.end\n", 0),
    ("* title\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", 2),
])
def test_deck_without_one_control_block_is_refused(deck, count):
    with pytest.raises(TimingError, match=f"the deck has {count} .endc lines, not one"):
        bench_times.with_rusage(deck)


def test_every_bench_takes_rusage():
    block_spec = bench_times.load_spec()
    for name in bench_times.benches.DECKS:
        assert "\nrusage\n.endc\n" in bench_times.with_rusage(bench_times.benches.render(name, block_spec))


def test_missing_netlist_is_refused(tmp_path, capsys):
    assert bench_times.main(["--netlist", str(tmp_path / "osi_lna.spice"), "--work", str(tmp_path)]) == 1
    assert "osi_lna.spice: no such file" in capsys.readouterr().err


def test_unknown_bench_is_refused(tmp_path, capsys):
    assert bench_times.main(["--work", str(tmp_path), "nobench"]) == 1
    assert "no bench named nobench" in capsys.readouterr().err


@pytest.mark.parametrize("values, expected", [([3.0], 3.0), ([5.0, 1.0, 3.0], 3.0), ([1.0, 5.0, 3.0], 3.0),
                                              ([4.0, 1.0, 2.0, 3.0], 2.5)])
def test_median(values, expected):
    assert bench_times.median(values) == expected


def test_median_of_nothing_is_refused():
    with pytest.raises(TimingError, match="no runs"):
        bench_times.median([])


def test_unknown_corner_and_count_are_refused(tmp_path, capsys):
    netlist = tmp_path / "osi_lna.spice"
    netlist.write_text("* empty\n")
    assert bench_times.main(["--netlist", str(netlist), "--work", str(tmp_path), "--corner", "nocorner", "op"]) == 1
    assert "no corner named nocorner" in capsys.readouterr().err
    assert bench_times.main(["--netlist", str(netlist), "--work", str(tmp_path), "--repeat", "0", "op"]) == 1
    assert "--repeat 0 is not a count" in capsys.readouterr().err
