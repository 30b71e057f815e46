"""The sp and ac benches on circuits of ideal elements whose answers are known by hand."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from flugmid import benches, ngspice
from flugmid.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VDD = 1.2
FIGURES = {"sp": ("s11_db", "nf_db", "nf_sim_db"), "ac": ("gain_db", "flat_db", "flat_wide_db")}
BAND_HZ = np.linspace(0.9e9, 2.7e9, 181)
PAD_LOSS = 10 ** 0.6

_loader = importlib.util.spec_from_file_location("study_rf_estimate", ROOT / "study/rf_estimate.py")
rf = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(rf)

# S11 from the .ac input impedance, v(inp, inn) over the differential current
ADMITTANCE_CONTROL = """.control
ac lin 181 0.9g 2.7g
let zin = v(inp, inn) / ((i(vsensp) - i(vsensn)) / 2)
let port = zin / 2
let s11_ac_db = vecmax(db((port - 50) / (port + 50)))
print s11_ac_db
.endc
.end
"""


@pytest.fixture(scope="module")
def bench(block_spec, tmp_path_factory):
    """Figures of one bench on one case of tests/cases, each run once a module."""
    done = {}

    def run(name, case, temp=27.0):
        key = (name, case, temp)
        if key not in done:
            deck = benches.standalone(benches.render(name, block_spec), CASES / f"known_{case}.spice", temp, VDD)
            done[key] = ngspice.run(deck, tmp_path_factory.mktemp(f"{name}_{case}"), FIGURES[name])
        return done[key]
    return run


def reflection_db(zdiff):
    """S11 at the 50 ohm port, which sees Zdiff/2 through the 1:sqrt(2) balun."""
    port = zdiff / 2
    return 20 * np.log10(np.abs((port - 50) / (port + 50)))


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def referred_db(factor, temp):
    return 10 * math.log10(1 + (factor - 1) * (temp + 273.15) / 290)


def gain_db(response, hz):
    return 20 * math.log10(abs(response(hz)))


# S11

def test_resistor(bench):
    expected = reflection_db(62)
    assert round(expected, 2) == -12.59
    assert bench("sp", "resistor")["s11_db"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("case", ["resistor", "shunt_capacitor"])
def test_s11_agrees_with_the_input_impedance_from_ac(bench, block_spec, tmp_path, case):
    head = benches.render("ac", block_spec).partition(".control")[0]
    deck = benches.standalone(head + ADMITTANCE_CONTROL, CASES / f"known_{case}.spice", 27, VDD)
    from_ac = ngspice.run(deck, tmp_path, ("s11_ac_db",))["s11_ac_db"]
    assert from_ac == pytest.approx(bench("sp", case)["s11_db"], abs=1e-3)


@pytest.mark.parametrize("case, edge_hz, impedance", [
    ("shunt_capacitor", 2.7e9, lambda omega: parallel(100, 1 / (1j * omega * 0.5e-12))),
    ("shunt_inductor", 0.9e9, lambda omega: parallel(100, 1j * omega * 10e-9)),
], ids=["worst_high", "worst_low"])
def test_worst_s11_at_either_band_edge(bench, case, edge_hz, impedance):
    hand = reflection_db(impedance(2 * np.pi * BAND_HZ))
    expected = reflection_db(impedance(2 * math.pi * edge_hz))
    assert expected == pytest.approx(hand.max(), abs=1e-9) and expected > hand.min() + 3
    assert bench("sp", case)["s11_db"] == pytest.approx(expected, abs=1e-4)


def test_mismatch_outside_the_band_is_left_out(bench):
    # 100 ohm with a parallel tank tuned near 1.56 GHz, under -19.8 dB in the band and worse out of it
    def impedance(hz):
        omega = 2 * np.pi * hz
        return parallel(100, 1 / (1j * omega * 0.18e-12), 1j * omega * 58e-9)

    expected = reflection_db(impedance(BAND_HZ)).max()
    outside = reflection_db(impedance(np.array([0.5e9, 0.89e9, 2.71e9, 6e9])))
    assert all(outside > expected)
    assert bench("sp", "tank")["s11_db"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("case, ohm, side", [("s11_better", 192, -1), ("s11_worse", 193, 1)],
                         ids=["better", "worse"])
def test_s11_just_past_the_limit(bench, case, ohm, side):
    expected = reflection_db(ohm)
    assert abs(expected + 10) < 0.05
    found = bench("sp", case)["s11_db"]
    assert found == pytest.approx(expected, abs=1e-4)
    assert np.sign(found + 10) == side


# noise figure

# The pad ends in a noiseless 100 ohm termination, and after it come the noiseless
# 20 fF loads and the port-2 sensing. F of the pad is the inverse of its available
# gain, which depends on the source side only, so none of these moves the hand value.

def test_pad_noise_figure_at_85_c(bench):
    assert round(referred_db(PAD_LOSS, 85), 2) == 6.70
    figures = bench("sp", "pad", 85.0)
    assert figures["nf_db"] == pytest.approx(referred_db(PAD_LOSS, 85), abs=1e-3)
    assert figures["nf_db"] == pytest.approx(6.70, abs=0.005)

    # ngspice's own figure, with the source at the circuit temperature, is the loss itself
    assert figures["nf_sim_db"] == pytest.approx(10 * math.log10(PAD_LOSS), abs=1e-3)
    assert figures["s11_db"] < -40


def test_pad_noise_figure_at_27_c(bench):
    expected = referred_db(PAD_LOSS, 27)
    assert round(expected, 2) == 6.11
    assert bench("sp", "pad", 27.0)["nf_db"] == pytest.approx(expected, abs=1e-3)


def test_noise_figure_is_read_at_2_ghz(bench):
    # The series branch's own noise reaches the pins divided against the 100 ohm
    # source, so F = 1 + R Rs / |Zbranch|^2 at the circuit temperature.
    def factor(hz):
        return 1 + 100 * 100 / abs(100 + 1 / (2j * math.pi * hz * 1e-12)) ** 2

    expected = referred_db(factor(2e9), 27)
    assert abs(referred_db(factor(1.99e9), 27) - expected) > 2e-3
    assert bench("sp", "series_rc")["nf_db"] == pytest.approx(expected, abs=1e-4)


# gain

def test_ideal_amplifier(bench):
    figures = bench("ac", "gain")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(7.3), abs=0.01)
    assert figures["flat_db"] == pytest.approx(0, abs=1e-4)
    assert figures["flat_wide_db"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("case, gain, side", [("gain_above", 5.63, 1), ("gain_below", 5.617, -1)],
                         ids=["above", "below"])
def test_gain_just_past_the_limit(bench, case, gain, side):
    expected = 20 * math.log10(gain)
    assert abs(expected - 15) < 0.011
    found = bench("ac", case)["gain_db"]
    assert found == pytest.approx(expected, abs=1e-3)
    assert np.sign(found - 15) == side


@pytest.mark.parametrize("case, response", [
    ("pole", lambda hz: 8 / (1 + 1j * hz * 2 * math.pi * 1e3 * 50e-15)),
    ("zero", lambda hz: 8 * (1 + 1j * hz * 2 * math.pi * 80e-9 / 1e3)),
], ids=["falling", "rising"])
def test_flatness_in_both_senses(bench, case, response):
    figures = bench("ac", case)
    assert figures["gain_db"] == pytest.approx(gain_db(response, 2e9), abs=1e-3)
    assert figures["flat_db"] == pytest.approx(abs(gain_db(response, 2.7e9) - gain_db(response, 2e9)), abs=1e-3)
    assert figures["flat_wide_db"] == pytest.approx(abs(gain_db(response, 4.5e9) - gain_db(response, 2e9)),
                                                    abs=1e-3)
    assert figures["flat_db"] > 0.5


# missing and garbled circuits

@pytest.mark.parametrize("name", ["sp", "ac"])
@pytest.mark.parametrize("case, message", [
    ("no_subckt", "unknown subckt"),
    ("floating_output", "ngspice failed"),
    ("shorted_output", "ngspice failed"),
])
def test_broken_circuit_gives_no_figure(block_spec, tmp_path, name, case, message):
    deck = benches.standalone(benches.render(name, block_spec), CASES / f"known_{case}.spice", 27, VDD)
    with pytest.raises(SimulationError, match=message):
        ngspice.run(deck, tmp_path, FIGURES[name])


# the real design against the RF estimate

# Both decks linearise the same operating point and differ only in ngspice's route
# (.sp against the .ac input impedance, two-port noise against .noise). On the
# schematic they agreed within 1e-5 dB. The 290 K referral is worth 0.075 dB of NF
# at 27 C, so 0.01 dB still catches a bench that leaves it out.
AGREEMENT_DB = 0.01


# Away from the test condition, so that both decks calibrate at 27 C and 1.2 V and then run hot at the low supply
def test_schematic_against_the_rf_estimate(block_spec, netlist, tmp_path):
    tt = next(corner for corner in block_spec.corners if corner.name == "tt")
    models = ngspice.models(tt.mos, tt.res, tt.cap)

    deck = benches.standalone(benches.render("sp", block_spec), netlist, 85, 1.08, models)
    figures = ngspice.run(deck, tmp_path / "sp", FIGURES["sp"])
    estimate = rf.simulate(rf.read_netlist(netlist, rf.ports(block_spec)), block_spec, rf.Point(tt, 85, 1.08),
                           tmp_path / "estimate")

    assert figures["s11_db"] == pytest.approx(estimate.s11_db, abs=AGREEMENT_DB)
    assert figures["nf_db"] == pytest.approx(estimate.nf_db, abs=AGREEMENT_DB)
