"""The block equations and flugmid predict: hand cases, the comparison rules and the run on the schematic."""
import dataclasses
import math
import os
from pathlib import Path

import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, benches, ngspice, sizes, spec
from flugmid.blocks.osi_lna import equations, predict
from flugmid.kit import load_kit
from flugmid.verify import Comparison, Tolerance, misses, report, worst

ROOT = Path(__file__).resolve().parents[1]
KIT = load_kit("ihp-sg13g2")
RESISTORS_DECK = ROOT / "tests/cases/rppd_op.sp"
PERCENT = Tolerance("relative", 0.05)
DECIBEL = Tolerance("absolute", 0.5, "dB")


def ideal(**change):
    """A half circuit with no capacitance but the coupling, so its answers are the textbook ones."""
    figures = dict.fromkeys(equations.FIGURES, 0.0)
    figures.update(gm1=10e-3, gm3=2e-3)
    figures.update(change)
    return figures


def solve(figures, coupling=(1.0, 1.0), bias=(1e30, 1e30), load=700.0, cload=0.0, frequency=1.0):
    return equations.half_circuit(figures, coupling, bias, load, cload, frequency)


# half circuit by hand
def test_ideal_coupling_gives_the_thesis_forms():
    # With C1 and C3 of 1 F at 1 Hz both gates follow INN exactly, so the gain is (2 gm1 + gm3) RL/2 and
    # the differential input impedance is 2 / (2 gm1) = 1/gm1.
    result = solve(ideal())
    assert result["k1"] == pytest.approx(1, abs=1e-9)
    assert result["gain"].real == pytest.approx(equations.thesis_gain(10e-3, 2e-3, 700.0), rel=1e-9)
    assert result["zin"].real == pytest.approx(equations.thesis_rin(10e-3, 0.0, 700.0), rel=1e-9)
    assert equations.thesis_gain(10e-3, 2e-3, 700.0) == pytest.approx(15.4)
    assert equations.thesis_rin(10e-3, 0.0, 700.0) == pytest.approx(100.0)


def test_output_conductances_and_body_effect_by_hand():
    # gm1 10 mS, gmb1 1 mS, gds1 0.5 mS, gm3 2 mS, gds3 0.1 mS, RL 700 ohm, gates on INN:
    # A = (2 gm1 + gmb1 + gds1 + gm3) / (gds1 + gds3 + 1/RL) = 23.5 mS / 2.028571 mS = 11.58451
    # Zin = 2 / (2 gm1 + gmb1 + gds1 (1 - A)) = 2 / (21 mS - 5.292254 mS) = 127.3257 ohm
    result = solve(ideal(gmb1=1e-3, gds1=0.5e-3, gds3=0.1e-3))
    assert result["gain"].real == pytest.approx(11.58451, rel=1e-6)
    assert result["zin"].real == pytest.approx(127.3257, rel=1e-6)
    # the thesis form leaves out gmb1 and the gain across gds1
    assert equations.thesis_rin(10e-3, 0.5e-3, 700.0) == pytest.approx(135.0)


def test_gate_node_divides_as_the_hand_sizing_writes():
    # k = (C1 - Cgs - A Cgd) / (C1 + Cgs + Cgd + Cgb) with no output capacitance, so A is real
    figures = ideal(cgs1=40e-15, cgd1=20e-15, cgb1=2e-15)
    result = solve(figures, coupling=(1e-12, 1.0), frequency=1e3)
    gain = result["gain"].real
    assert abs(result["gain"].imag) < 1e-5
    assert result["k1"] == pytest.approx((1e-12 - 40e-15 - gain * 20e-15) / (1e-12 + 62e-15), rel=1e-6)
    assert result["k1"] < 0.7


@pytest.mark.parametrize("name, value", [("cgd1", 20e-15), ("cgs1", 40e-15), ("cjd1", 20e-15), ("cgd3", 10e-15)])
def test_each_capacitance_lowers_the_gain(name, value):
    coupling = (1.5e-12, 1.5e-12)
    base = abs(solve(ideal(), coupling=coupling, cload=20e-15, frequency=2e9)["gain"])
    loaded = abs(solve(ideal(**{name: value}), coupling=coupling, cload=20e-15, frequency=2e9)["gain"])
    assert loaded < base


def test_matched_stage_noise_by_hand():
    # Matched (2 gm1 = 1/50 ohm), gates on INN, gm3 = 0, gamma = 1: M1 adds gamma/2 and the two loads add
    # 2/(gm1 RL), so F = 1 + 0.5 + 2/(10 mS * 700 ohm) = 1.785714
    thermal = 4 * 1.380649e-23 * 300.15
    figures = ideal(gm3=0.0, sid1=thermal * 10e-3, sid3=0.0)
    result = equations.noise_half_circuit(figures, (1.0, 1.0), (1e30, 1e30), 700.0, 0.0, 1.0, 100.0, 27)
    assert result["factor"] == pytest.approx(1.785714, rel=1e-6)
    assert result["shares"]["M1"] == pytest.approx(0.5, rel=1e-9)
    assert equations.thesis_noise_factor(1.0) == 1.5


def test_noise_circuit_carries_the_signal_of_the_half_circuit():
    # the gain from the pins to the outputs must not depend on the source, and both circuits must agree
    figures = ideal(gmb1=1e-3, gds1=0.5e-3, gds3=0.1e-3, cgs1=36e-15, cgd1=20e-15, cgb1=2e-15, cjd1=9e-15,
                    cjs1=11e-15, cgs3=11e-15, cgd3=5e-15, cjd3=3e-15, sid1=1e-22, sid3=2e-23)
    arguments = ((1.5e-12, 1.5e-12), (1e4, 1e4), 700.0, 20e-15, 2e9)
    gain = equations.half_circuit(figures, *arguments)["gain"]
    for source in (100.0, 200.0):
        noise = equations.noise_half_circuit(figures, *arguments, source, 27)
        assert abs(noise["gain"] - gain) < 1e-9 * abs(gain)
    hot = equations.noise_half_circuit(figures, *arguments, 100.0, 27)["factor"]
    noisier = equations.noise_half_circuit(dict(figures, sid1=2e-22), *arguments, 100.0, 27)["factor"]
    assert 1 < hot < noisier


def test_a_missing_figure_is_refused():
    figures = ideal()
    del figures["cjs1"]
    with pytest.raises(KeyError, match="cjs1"):
        solve(figures)
    with pytest.raises(KeyError, match="sid1"):
        equations.noise_half_circuit(ideal(), (1.0, 1.0), (1e30, 1e30), 700.0, 0.0, 1.0, 100.0, 27)


# comparisons
@pytest.mark.parametrize("predicted, miss", [(19.0, False), (19.499, False), (19.501, True), (18.501, False),
                                             (18.499, True)])
def test_absolute_tolerance_either_side(predicted, miss):
    assert Comparison("tt", "gain_db", "extended", predicted, 19.0, DECIBEL, "dB").miss is miss


def test_relative_limit_just_past():
    assert Comparison("tt", "rin_ohm", "extended", 105.01, 100.0, PERCENT).miss is True
    assert Comparison("tt", "rin_ohm", "extended", 104.99, 100.0, PERCENT).miss is False
    assert Comparison("tt", "rin_ohm", "extended", 94.99, 100.0, PERCENT).miss is True
    assert Comparison("tt", "rin_ohm", "extended", 95.01, 100.0, PERCENT).miss is False


# 1.5 - 1.0 and 1.5 / 1.0 - 1 are exactly 0.5 in binary, so the difference lies on the limit itself
@pytest.mark.parametrize("tolerance, unit", [(Tolerance("absolute", 0.5, "dB"), "dB"), (Tolerance("relative", 0.5), "")],
                         ids=["absolute", "relative"])
def test_a_difference_at_the_limit_is_no_miss(tolerance, unit):
    assert Comparison("tt", "gain_db", "extended", 1.5, 1.0, tolerance, unit).miss is False
    assert Comparison("tt", "gain_db", "extended", 0.5, 1.0, tolerance, unit).miss is False


def test_context_figures_have_no_verdict():
    comparison = Comparison("tt", "gain_db", "thesis", 23.0, 19.5, unit="dB")
    assert comparison.miss is None
    assert comparison.show_difference() == "+3.500 dB"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_difference_in_either_order(order):
    small = Comparison("tt", "gain_db", "extended", 19.1, 19.0, DECIBEL, "dB")
    large = Comparison("ss", "gain_db", "extended", 18.7, 19.0, DECIBEL, "dB")
    other = Comparison("ff", "rin_ohm", "extended", 101.0, 100.0, PERCENT)
    context = Comparison("sf", "gain_db", "thesis", 25.0, 19.0, unit="dB")
    found = worst([small, large, other, context][::order])
    assert found[("gain_db", "extended")] is large
    assert found[("rin_ohm", "extended")] is other
    assert ("gain_db", "thesis") not in found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_tie_is_the_first_given(order):
    first, second = [Comparison(corner, "gain_db", "extended", 19.0 + difference, 19.0, DECIBEL, "dB")
                     for corner, difference in (("ss", 0.25), ("ff", -0.25))][::order]
    assert worst([first, second])[("gain_db", "extended")] is first


def test_report_columns_line_up():
    comparisons = [Comparison("tt", "gain_db", "extended", 19.1, 19.0, DECIBEL, "dB"),
                   Comparison("ss_bcs", "rin_ohm", "extended", 101.2345, 100.0, PERCENT),
                   Comparison("ff", "nf_db", "thesis", 3.0, 2.5, unit="dB")]
    table = report(comparisons)[:4]
    head = table[0]
    starts = [head.index(name) for name in ("figure", "form", "predicted", "ngspice", "difference", "tolerance",
                                            "result")]
    for row, comparison in zip(table[1:], comparisons):
        cells = [comparison.figure, comparison.form, f"{comparison.predicted:.5g}", f"{comparison.simulated:.5g}",
                 comparison.show_difference()]
        assert row.startswith(comparison.corner + " ")
        for start, cell in zip(starts, cells):
            assert (row[start:] + " ").startswith(cell + " "), (row, cell)
    assert table[2][starts[-1]:] == "ok"


def test_misses_are_named_and_printed():
    fine = Comparison("tt", "gain_db", "extended", 19.1, 19.0, DECIBEL, "dB")
    missed = Comparison("ff_wcs", "rin_ohm", "extended", 120.0, 100.0, PERCENT)
    assert misses([fine, missed]) == [missed]
    lines = report([fine, missed])
    assert lines[-1] == "miss flugmid:miss:predict_ff_wcs_rin_ohm"
    assert "worst rin_ohm extended +20.00% at ff_wcs" in lines
    assert report([fine])[-1] == "misses: none"


@pytest.mark.parametrize("make, message", [
    (lambda: Comparison("tt", "gain_db", "extended", math.nan, 19.0, DECIBEL, "dB"), "predicted value nan"),
    (lambda: Comparison("tt", "gain_db", "extended", 19.0, math.inf, DECIBEL, "dB"), "simulated value inf"),
    (lambda: Comparison("tt", "rin_ohm", "extended", 1.0, 0.0, PERCENT), "a relative difference to 0"),
    (lambda: Comparison("tt", "gain_db", "extended", 19.0, 19.0, DECIBEL), "unit '' differs"),
    (lambda: Tolerance("squared", 0.1), "neither relative nor absolute"),
    (lambda: Tolerance("relative", -0.1), "not a positive number"),
    (lambda: Tolerance("absolute", 0.0, "dB"), "not a positive number"),
])
def test_garbled_comparisons_are_refused(make, message):
    with pytest.raises(FlugmidError, match=message):
        make()


# the deck
def test_deck_keeps_the_bench_circuit_and_drops_its_control():
    design = spec_and_sizes()[0]
    corner = design.corners[0]
    text = predict.deck(benches.render("ac", design), corner, 27, 1.2, "net.spice", 50.0)
    assert text.startswith("* osi_lna small-signal gain")
    assert text.count(".control") == 1 and "meas ac gain_2g7" not in text
    assert "vsensp inpx inp 0" in text and ".param vdd=1.2" in text and ".temp 27" in text


@pytest.mark.parametrize("text, message", [
    ("vdd vdd 0 1.2\n.control\n.endc\n", "no title line"),
    ("* title\nvsensp a b 0\nxdut a b c osi_lna\n.end\n", "no .control block"),
    ("* title\nxdut a b c osi_lna\n.control\n.endc\n", "no vsensp in the circuit"),
    ("* title\nvsensp a b 0\nxdut a b c osi_lna\n.control\n.endc\n", "no port resistor rsrc"),
    ("* title\nrsrc a b 51\nvsensp a b 0\nxdut a b c osi_lna\n.control\n.endc\n", "rsrc is 51, not the spec's 50 ohm"),
    ("* title\nrsrc a b 50r\nvsensp a b 0\nxdut a b c osi_lna\n.control\n.endc\n", "rsrc is 50r"),
])
def test_garbled_bench_is_refused(text, message):
    corner = spec_and_sizes()[0].corners[0]
    with pytest.raises(FlugmidError, match=message):
        predict.deck(text, corner, 27, 1.2, "net.spice", 50.0)


def test_sizes_without_the_core_devices_are_refused():
    block_sizes = spec_and_sizes()[1]
    kept = {name: device for name, device in block_sizes.devices.items() if name not in ("M3", "RL1")}
    crippled = dataclasses.replace(block_sizes, devices=kept)
    with pytest.raises(FlugmidError, match="sizes: no device M3"):
        predict.device_figures(crippled, KIT, spec_and_sizes()[0].corners[0], 27, {}, "build/gmid")
    with pytest.raises(FlugmidError, match="sizes: no device RL1"):
        predict.passives(crippled, KIT, spec_and_sizes()[0].corners[0])


# passives against ngspice
@pytest.mark.parametrize("res", ["res_typ", "res_bcs", "res_wcs"])
def test_rppd_resistance_against_ngspice(res, tmp_path):
    header = ngspice.models("mos_tt", res, "cap_typ")[1:2] + [".temp 27"]
    title, body = RESISTORS_DECK.read_text().split("\n", 1)
    figures = ngspice.run(title + "\n" + "\n".join(header) + "\n" + body, tmp_path, want=("rload", "rbias"))
    for name, (w, l) in (("rload", (2.0, 5.1)), ("rbias", (0.5, 19.0))):
        assert KIT.rppd_resistance(w, l, res) == pytest.approx(figures[name], rel=1e-4), name


def test_mim_capacitance_by_hand():
    # 32 um by 32 um: 1.5 fF/um2 * 1024 um2 + 40 aF/um * 128 um = 1536 fF + 5.12 fF
    assert KIT.mim_capacitance(32, 32) == pytest.approx(1.54112e-12, rel=1e-9)
    assert KIT.mim_capacitance(32, 32, "cap_wcs") == pytest.approx(0.9 * 1.536e-12 + 5.12e-15, rel=1e-9)


def test_rppd_of_a_garbled_library_is_refused(tmp_path, monkeypatch):
    folder = tmp_path / KIT.MODEL_FOLDER
    folder.mkdir(parents=True)
    (folder / KIT.RESISTOR_LIBRARY).write_text(".subckt rppd 1 2 bn\n.param w=1 l=1\n+rzspec=35e-6\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    KIT.rppd_geometry.cache_clear()
    try:
        with pytest.raises(FlugmidError, match="weff: not of the form w\\+offset"):
            KIT.rppd_geometry()
        (folder / KIT.RESISTOR_LIBRARY).unlink()
        with pytest.raises(FlugmidError, match="no such file"):
            KIT.rppd_geometry()
    finally:
        KIT.rppd_geometry.cache_clear()


# the command on the schematic
def spec_and_sizes():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return spec.load("specs/osi_lna.yaml"), sizes.load("specs/osi_lna_sizes.yaml")
    finally:
        os.chdir(cwd)


@pytest.fixture(scope="module")
def printed(netlist, tmp_path_factory):
    tables = ROOT / os.environ.get("FLUGMID_TABLES", "build/gmid")
    work = tmp_path_factory.mktemp("predict")
    block_spec, block_sizes = spec_and_sizes()
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        comparisons, notes = predict.predict(block_spec, block_sizes, netlist, tables=tables, work=work, jobs=2)
    finally:
        os.chdir(cwd)
    assert [note.split()[0] for note in notes] == [corner.name for corner in block_spec.corners]
    return block_spec, comparisons


def pending_misses():
    rows = (ROOT / "signoff/pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.startswith("flugmid:miss:predict_")}


def test_every_corner_is_compared(printed):
    block_spec, comparisons = printed
    toleranced = {(item.corner, item.figure) for item in comparisons if item.tolerance}
    assert toleranced == {(corner.name, figure) for corner in block_spec.corners
                          for figure in ("rin_ohm", "gain_db", "nf_db")}
    for line in report(comparisons):
        print(line)


def test_each_miss_has_its_pending_row(printed):
    found = {comparison.miss_name for comparison in misses(printed[1])}
    assert found == pending_misses()


def test_the_thesis_gain_would_miss_everywhere(printed):
    # the tolerance tells the forms apart: Cgd times the gain costs the thesis form about 3.5 dB
    for comparison in printed[1]:
        if comparison.figure == "gain_db" and comparison.form == "thesis":
            assert abs(comparison.difference) > DECIBEL.limit, comparison.corner


def test_noise_factor_of_the_port():
    # (1.2874 nV/sqrt(Hz))^2 = 1.65740e-18 V2/Hz against 4 k 300.15 K 50 ohm = 8.28803e-19 V2/Hz gives F = 1.99975
    assert predict.noise_factor(1.2874e-9, 50.0, 27) == pytest.approx(1.99975, rel=1e-5)


def test_command_prints_the_table(flugmid, tmp_path, netlist):
    tables = ROOT / os.environ.get("FLUGMID_TABLES", "build/gmid")
    result = flugmid("predict", "--netlist", netlist, "--tables", tables, "--work", tmp_path, "--jobs", 2)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["corner", "figure", "form", "predicted", "ngspice", "difference", "tolerance", "result"]
    assert sum(line.startswith("worst ") for line in lines) == 3


@pytest.mark.parametrize("options, message", [
    (["--netlist", "nowhere/osi_lna.spice"], "nowhere/osi_lna.spice: no such netlist; run make"),
    (["--tables", "nowhere"], "nowhere/ihp-sg13g2_tt.npz: no such table; run make tables"),
    (["--jobs", "0"], "--jobs: 0 is not a whole number of 1 or more"),
    (["--spec", "nowhere.yaml"], "nowhere.yaml: no such file"),
])
def test_command_refuses(flugmid, tmp_path, netlist, options, message):
    arguments = {"--netlist": str(netlist), "--work": str(tmp_path)}
    for index in range(0, len(options), 2):
        arguments[options[index]] = options[index + 1]
    result = flugmid("predict", *[item for pair in arguments.items() for item in pair])
    assert_rejected(result, message)
