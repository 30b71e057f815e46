"""The start bench: its deck, and on_ratio on stand-ins whose start-up is known by hand."""
import dataclasses
import math
from pathlib import Path

import pytest

from flugmid import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
PLAN = benches.StartPlan()
# the stand-ins' replica is the 1/24 replica's, so they are judged against its target
STAND_IN_TARGET_UA = 28.8


def stand_in_spec(block_spec):
    return dataclasses.replace(block_spec, replica_target_ua=STAND_IN_TARGET_UA)


def control_of(block_spec, **settings):
    return benches.render("start", stand_in_spec(block_spec), **settings).partition(".control")[2]


def replica_a(vdd):
    """Replica current of the stand-ins at code 12, the code that the calibration takes."""
    return vdd / 1.2 * (22e-6 + 0.6e-6 * 12 * vdd / 1.2)


def slow_fraction(tau, plan=PLAN):
    """SLOW over VDD at the reading, for an RC of tau driven by the ramp."""
    t, ramp = plan.read_s, plan.ramp_s
    return 1 - tau / ramp * math.exp(-t / tau) * (math.exp(ramp / tau) - 1)


def run(block_spec, tmp_path, case, temp=27.0, vdd=1.2, text=None, replace=None):
    netlist = tmp_path / "stand_in.spice"
    source = (CASES / case).read_text()
    if replace:
        source = source.replace(*replace)
    netlist.write_text(source)
    deck = benches.standalone(text or benches.render("start", stand_in_spec(block_spec)), netlist, temp, vdd)
    return ngspice.run(deck, tmp_path / "start", ("on_ratio", "idd_op_ma", "idd_on_ma"))


# deck
def test_calibration_comes_first(block_spec):
    control = control_of(block_spec)
    search, _, analysis = control.partition("* the code held at the deck's own temperature and supply")
    assert analysis
    assert search.count("\nop\n") == 4
    assert "if i(virep) >= 2.88e-05" in search
    assert "option temp=$deck_temp" in analysis
    assert analysis.index("\nop\n") < analysis.index("\ntran ")
    assert "reset" not in control.split()


def test_power_up_from_zero(block_spec):
    analysis = control_of(block_spec).partition("* the code held at the deck's own temperature and supply")[2]
    transient = analysis.partition("\nop\n")[2]
    assert "alter @vdd[pwl] = [ 0 0 1e-07 $deck_vdd ]" in transient
    for bit in range(4):
        assert f"let level = $trim_bit{bit} * $deck_vdd\nalter @vtrim{bit}[pwl] = [ 0 0 1e-07 $&level ]" in transient
    tran = [line for line in transient.splitlines() if line.startswith("tran ")]
    assert tran == ["tran 1e-08 1.11e-06 0 1e-08 uic"]
    assert "meas tran ivdd_on find i(vdd) at=1.1e-06" in transient
    assert "print on_ratio idd_op_ma idd_on_ma" in transient


def test_reading_follows_the_plan(block_spec):
    plan = benches.StartPlan(ramp_s=1e-6, step_s=5e-9)
    transient = control_of(block_spec, start=plan)
    assert "alter @vdd[pwl] = [ 0 0 1e-06 $deck_vdd ]" in transient
    assert "tran 5e-09 2.005e-06 0 5e-09 uic" in transient
    assert "meas tran ivdd_on find i(vdd) at=2e-06" in transient


# known answers
@pytest.mark.parametrize("temp, vdd", [(27, 1.2), (85, 1.32), (-40, 1.08)])
def test_on_at_once(block_spec, tmp_path, temp, vdd):
    figures = run(block_spec, tmp_path, "start_on.spice", temp, vdd)
    idd = 1e-3 * vdd * (1 + 0.01 * (temp - 27)) + replica_a(vdd)
    assert figures["idd_op_ma"] == pytest.approx(idd * 1e3, rel=1e-5)
    # the set bits must ramp to the deck's supply too, or the replica reads 7.2 uA low at 1.2 V
    assert figures["on_ratio"] == pytest.approx(1, abs=1e-5)


@pytest.mark.parametrize("temp, vdd", [(27, 1.2), (-40, 1.08)])
def test_latch_stays_off(block_spec, tmp_path, temp, vdd):
    figures = run(block_spec, tmp_path, "start_latch.spice", temp, vdd)
    idd = 1e-3 * vdd + replica_a(vdd)
    assert figures["idd_op_ma"] == pytest.approx(idd * 1e3, rel=1e-5)
    assert figures["idd_on_ma"] == pytest.approx(replica_a(vdd) * 1e3, rel=1e-5)
    assert figures["on_ratio"] == pytest.approx(replica_a(vdd) / idd, abs=1e-5)
    assert figures["on_ratio"] < 0.03


# tau of 455 ns reads about 0.9027 and 465 ns about 0.8977
@pytest.mark.parametrize("tau", [455e-9, 465e-9])
def test_slow_start_either_side_of_the_row(block_spec, tmp_path, tau):
    figures = run(block_spec, tmp_path, "start_slow.spice", replace=("tau=460n", f"tau={tau * 1e9:g}n"))
    idd = 1e-3 * 1.2 + replica_a(1.2)
    expected = (1e-3 * 1.2 * slow_fraction(tau) + replica_a(1.2)) / idd
    assert figures["on_ratio"] == pytest.approx(expected, abs=2e-5)
    assert (figures["on_ratio"] >= 0.9) == (tau < 460e-9)


# inputs that must fail
def test_no_osi_lna(block_spec, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(block_spec, tmp_path, "known_no_subckt.spice")


def test_missing_netlist(block_spec, tmp_path):
    deck = benches.standalone(benches.render("start", block_spec), tmp_path / "none.spice", 27, 1.2)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "start", ("on_ratio",))


def test_run_that_stops_before_the_reading(block_spec, tmp_path):
    text = benches.render("start", stand_in_spec(block_spec)).replace("tran 1e-08 1.11e-06 ", "tran 1e-08 1.09e-06 ")
    assert "tran 1e-08 1.09e-06 " in text
    with pytest.raises(ngspice.SimulationError, match="failed"):
        run(block_spec, tmp_path, "start_on.spice", text=text)
