import pytest

from flugmid import ngspice


def test_first_error_quotes_the_line_after_blank_lines():
    log = "\nNote: No compatibility mode selected!\n\n\nError: unknown subckt: xdut.xres inp inn\n    in line no. 3\n"
    assert ngspice.first_error(log) == "Error: unknown subckt: xdut.xres inp inn"


def test_first_error_of_a_log_without_one():
    assert ngspice.first_error("Note: done\n") == "exit status non-zero"


def test_run_names_the_error_of_a_failed_deck(tmp_path):
    deck = "* unknown subcircuit\nx1 a 0 missing_cell\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="unknown subckt: x1 a 0 missing_cell"):
        ngspice.run(deck, tmp_path)
