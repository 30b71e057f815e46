"""S11 and NF estimate on stand-in circuits of ideal elements with known answers."""
import importlib.util
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from flugmid import benches, spec
from flugmid.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "study/rf_estimate.py"

_loader = importlib.util.spec_from_file_location("study_rf_estimate", SCRIPT)
rf = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(rf)
EstimateError = rf.EstimateError

PAD_LOSS = 10 ** 0.6
PORTS = "INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS"


@pytest.fixture(scope="module")
def estimate(block_spec, tmp_path_factory):
    """Results of every point on one stand-in circuit of tests/cases, run once a module."""
    done = {}

    def run(case):
        if case not in done:
            netlist = rf.read_netlist(CASES / f"rf_{case}.spice", rf.ports(block_spec))
            done[case] = rf.run_points(netlist, block_spec, tmp_path_factory.mktemp(case), 2)
        return done[case]
    return run


def kelvin(temp):
    return temp + 273.15


def referred_db(factor, temp):
    return 10 * math.log10(1 + (factor - 1) * kelvin(temp) / 290)


def reflection_db(zin):
    return 20 * math.log10(abs((zin - 100) / (zin + 100)))


def script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def fabricated(name, temp, vdd, s11_db, nf_db):
    point = rf.Point(Corner(name, "mos_tt", "res_typ", "cap_typ"), temp, vdd)
    return rf.Result(point, np.array([1e9]), np.array([s11_db]), s11_db, 1e9, nf_db)


# known answers

def test_the_28_points(block_spec):
    found = [(point.corner.name, point.temp, point.vdd) for point in rf.points(block_spec)]
    assert len(found) == len(set(found)) == 28
    assert {name for name, _, _ in found} == {"tt", "ss", "ff", "sf", "fs", "ss_bcs", "ff_wcs"}
    assert {(temp, vdd) for _, temp, vdd in found} == {(-40, 1.08), (-40, 1.32), (85, 1.08), (85, 1.32)}


def test_resistive_input_gives_its_reflection_at_every_frequency(estimate):
    expected = 20 * math.log10(50 / 250)
    assert round(expected, 2) == -13.98
    for result in estimate("resistive"):
        assert len(result.frequencies) == 181
        assert result.frequencies[0] == pytest.approx(0.9e9) and result.frequencies[-1] == pytest.approx(2.7e9)
        assert np.allclose(result.s11, expected, rtol=0, atol=1e-6)


def test_one_sided_load_is_seen_through_the_balun(estimate):
    # The balun holds INP and INN at opposite potentials, so 1 kohm from INP alone draws as 4 kohm across.
    expected = reflection_db(1 / (1 / 150 + 1 / 4000))
    for result in estimate("one_sided"):
        assert np.allclose(result.s11, expected, rtol=0, atol=1e-6)


def test_shunt_resistor_noise_figure_referred_to_290_k(estimate):
    for result in estimate("resistive"):
        assert result.nf_db == pytest.approx(referred_db(1 + 100 / 150, result.point.temp), abs=1e-4)


def test_matched_6_db_pad_referred_to_290_k(estimate):
    assert round(referred_db(PAD_LOSS, 85), 2) == 6.70
    for result in estimate("pad"):
        assert result.nf_db == pytest.approx(referred_db(PAD_LOSS, result.point.temp), abs=1e-3)
        assert result.s11_db < -40
    hot = [result.nf_db for result in estimate("pad") if result.point.temp == 85]
    assert hot and all(value == pytest.approx(6.70, abs=0.005) for value in hot)


@pytest.mark.parametrize("case, frequency, reactance", [
    ("inductive", 2.7e9, lambda f: 2 * math.pi * f * 5e-9),
    ("capacitive", 0.9e9, lambda f: -1 / (2 * math.pi * f * 1e-12)),
], ids=["rising", "falling"])
def test_worst_s11_over_frequency_in_both_orders(estimate, case, frequency, reactance):
    for result in estimate(case):
        assert result.s11_hz == pytest.approx(frequency)
        assert result.s11_db == pytest.approx(reflection_db(100 + 1j * reactance(frequency)), abs=1e-4)
        assert result.s11_db == max(result.s11)


@pytest.mark.parametrize("case, tc1, temp", [("series_cold", -0.005, -40), ("series_hot", 0.005, 85)],
                         ids=["cold", "hot"])
def test_worst_point_in_both_orders(estimate, case, tc1, temp):
    results = estimate(case)
    series = 50 * (1 + tc1 * (temp - 27))
    s11, nf = rf.worst(results, "s11_db"), rf.worst(results, "nf_db")
    assert s11.point.temp == temp and nf.point.temp == temp
    assert s11.s11_db == pytest.approx(reflection_db(100 + series), abs=1e-4)
    assert nf.nf_db == pytest.approx(referred_db(1 + series / 100, temp), abs=1e-4)


# picking the worst

@pytest.mark.parametrize("values, index", [([-12.0, -9.0], 1), ([-9.0, -12.0], 0), ([-9.0, -9.0], 0)],
                         ids=["rising", "falling", "tie"])
def test_worst_index(values, index):
    assert rf.worst_index(np.array(values)) == index


@pytest.mark.parametrize("figure", ["s11_db", "nf_db"])
def test_worst_point_picked_in_both_orders(figure):
    low = fabricated("tt", -40, 1.32, -12.0, 3.0)
    high = fabricated("ss", 85, 1.08, -9.0, 4.8)
    assert rf.worst([low, high], figure) is high
    assert rf.worst([high, low], figure) is high


def test_worst_point_keeps_the_first_of_a_tie():
    first, second = fabricated("tt", -40, 1.08, -9.0, 4.0), fabricated("ff", 85, 1.32, -9.0, 4.0)
    assert rf.worst([first, second], "s11_db") is first
    assert rf.worst([second, first], "nf_db") is second


def test_worst_point_of_no_results():
    with pytest.raises(EstimateError, match="no results"):
        rf.worst([], "nf_db")


@pytest.mark.parametrize("value, verdict", [(-10.001, "within"), (-10.0, "within"), (-9.999, "above")])
def test_verdict_at_the_limit(value, verdict):
    assert rf.verdict(value, -10) == verdict


# noise figure

def test_noise_figure_of_a_noiseless_circuit_is_0_db():
    density = rf.equations.thermal_density(85) * 50
    assert rf.noise_figure_db(density * 4.0, 4.0, 50, 85) == pytest.approx(0, abs=1e-12)


def test_noise_figure_at_290_k_is_not_moved():
    density = rf.equations.thermal_density(290 - 273.15) * 50
    assert rf.noise_figure_db(2 * density, 1.0, 50, 290 - 273.15) == pytest.approx(10 * math.log10(2))


@pytest.mark.parametrize("factor, fails", [(1 - 2e-6, True), (1 - 0.5e-6, False)], ids=["below", "above"])
def test_noise_below_the_source_part(factor, fails):
    density = rf.equations.thermal_density(27) * 50
    if fails:
        with pytest.raises(EstimateError, match="below the source's own part"):
            rf.noise_figure_db(factor * density, 1.0, 50, 27)
    else:
        assert rf.noise_figure_db(factor * density, 1.0, 50, 27) == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("noise, gain", [(0.0, 1.0), (1e-18, 0.0), (math.nan, 1.0), (1e-18, math.inf)])
def test_noise_figure_refuses_a_figure_out_of_range(noise, gain):
    with pytest.raises(EstimateError, match="no noise factor"):
        rf.noise_figure_db(noise, gain, 50, 27)


# sweep file

def sweep_text(frequencies, rows=None):
    header = "frequency zin_re zin_im\n"
    return header + "".join(rows or [f" {frequency:.10e} 1.5e+02 -1.0e+00\n" for frequency in frequencies])


def test_sweep_read(tmp_path):
    path = tmp_path / "zin.txt"
    path.write_text(sweep_text(np.linspace(0.9e9, 2.7e9, 181)))
    frequencies, zin = rf.read_sweep(path, (0.9, 2.7))
    assert len(frequencies) == 181 and zin[0] == 150 - 1j


@pytest.mark.parametrize("text, message", [
    ("", "the first line is not"),
    ("frequency zin\n 9e8 1.5e2\n", "the first line is not"),
    (sweep_text([], [" 9.0e+08 1.5e+02 -1.0e+00\n", " 9.1e+08 1.5e+02\n"]), "line 3"),
    (sweep_text([], [" 9.0e+08 1.5e+02 -1.0e+00\n", " 9.1e+08 nan -1.0e+00\n"]), "line 3"),
    (sweep_text([], [" 9.0e+08 1.5e+02 -1.0e+00\n", " 9.1e+08 1.5e+02 x\n"]), "line 3"),
    (sweep_text(np.linspace(0.9e9, 2.69e9, 180)), "in 180"),
    (sweep_text(np.linspace(0.91e9, 2.7e9, 180)), "in 180"),
    (sweep_text(np.linspace(0.9e9, 2.71e9, 181)), "not 9e\\+08 to 2.71e\\+09 Hz"),
    (sweep_text(np.linspace(2.7e9, 0.9e9, 181)), "in 181"),
    ("frequency zin_re zin_im\n", "not nothing in 0"),
], ids=["empty", "header", "short_row", "nan", "word", "short_top", "short_bottom", "past_top", "descending",
        "no_rows"])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "zin.txt"
    path.write_text(text)
    with pytest.raises(EstimateError, match=message):
        rf.read_sweep(path, (0.9, 2.7))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(EstimateError, match="ngspice wrote no input impedance"):
        rf.read_sweep(tmp_path / "zin.txt", (0.9, 2.7))


# netlist and deck

def subckt(tmp_path, header, tail=".ends osi_lna\n"):
    path = tmp_path / "osi_lna.spice"
    path.write_text(f"* stand-in\n{header}\nrin INP INN 100\n{tail}")
    return path


def test_netlist_ports_in_either_case_and_over_two_lines(tmp_path, block_spec):
    path = subckt(tmp_path, ".subckt osi_lna inp inn outp outn trim0 trim1\n+ TRIM2 TRIM3 IREP VDD VSS")
    assert rf.read_netlist(path, rf.ports(block_spec)) == path.resolve()


@pytest.mark.parametrize("header, tail, message", [
    (".subckt osi_lna INN INP OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS", ".ends\n", "has the ports INN INP"),
    (".subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD", ".ends\n", "has the ports"),
    (".subckt other " + PORTS, ".ends\n", "no osi_lna subcircuit"),
    (".subckt osi_lna " + PORTS, "", "has no .ends"),
], ids=["swapped", "short", "other_cell", "no_ends"])
def test_netlist_refused(tmp_path, block_spec, header, tail, message):
    with pytest.raises(EstimateError, match=message):
        rf.read_netlist(subckt(tmp_path, header, tail), rf.ports(block_spec))


def test_missing_netlist_refused(tmp_path, block_spec):
    with pytest.raises(EstimateError, match="no such netlist"):
        rf.read_netlist(tmp_path / "osi_lna.spice", rf.ports(block_spec))


@pytest.mark.parametrize("code, levels", [(8, ["0", "0", "0", "1.2"]), (15, ["1.2"] * 4), (0, ["0"] * 4)])
def test_trim_levels_in_the_deck(block_spec, code, levels):
    point = rf.Point(block_spec.corners[0], 27, 1.2)
    lines = rf.deck(Path("/netlists/osi_lna.spice"), block_spec, point, code).splitlines()
    assert [line.split()[-1] for line in lines if line.startswith("vtrim")] == levels
    assert "* the code held at the deck's own temperature and supply" not in lines


def test_deck_calibrates_as_the_benches_do(block_spec):
    point = rf.Point(block_spec.corners[0], 85, 1.08)
    text = rf.deck(Path("/netlists/osi_lna.spice"), block_spec, point)
    search = benches.source(block_spec).calibrate()
    assert search in text
    assert text.index(search) < text.index("ac lin")


@pytest.mark.parametrize("code, bits", [(16, 4), (-1, 4), (8, 3)])
def test_trim_code_past_the_bits(block_spec, code, bits):
    narrow = replace(block_spec, trim_bits=bits)
    with pytest.raises(EstimateError, match=f"does not fit in {bits} bits"):
        rf.deck(Path("/netlists/osi_lna.spice"), narrow, rf.points(narrow)[0], code)


def test_deck_holds_the_bench(block_spec):
    point = rf.points(block_spec)[-1]
    lines = rf.deck(Path("/netlists/osi_lna.spice"), block_spec, point, 8).splitlines()
    assert lines[0].startswith("* ")
    assert "vtrim3 trim3 0 1.32" in lines and "vtrim0 trim0 0 0" in lines
    assert "virep vdd irep 0" in lines
    assert "ebalp inpx 0 port 0 0.7071067812" in lines and "fbaln port 0 vsensn -0.7071067812" in lines
    assert "ac lin 181 9e+08 2.7e+09" in lines
    assert "noise v(outp, outn) vsrc lin 1 2e+09 2e+09" in lines
    circuit = lines[:lines.index(".control")]
    on_outputs = [line.split()[0] for line in circuit
                  if not line.startswith("*") and {"outp", "outn"} & set(line.split())]
    assert on_outputs == ["xdut", "cload1", "cload2"]
    assert "cload1 outp 0 20f" in lines and "cload2 outn 0 20f" in lines


def test_deck_follows_the_spec(monkeypatch):
    monkeypatch.chdir(ROOT)
    other = spec.load(CASES / "spec_other_source.yaml")
    lines = rf.deck(Path("/netlists/osi_lna.spice"), other, rf.points(other)[0]).splitlines()
    for line in ("rsrc src port 75", "ebalp inpx 0 port 0 0.5773502692", "fbaln port 0 vsensn -0.5773502692",
                 "cload1 outp 0 30f", "cload2 outn 0 30f"):
        assert line in lines


def test_limits_from_the_spec(block_spec):
    assert rf.upper_limit(block_spec, "s11") == -10
    assert rf.upper_limit(block_spec, "nf") == 4.5
    with pytest.raises(EstimateError, match="no single upper limit named gain"):
        rf.upper_limit(block_spec, "gain")


# command

def test_command_prints_every_point_and_the_worst(tmp_path):
    done = script("--netlist", CASES / "rf_resistive.spice", "--work", tmp_path, "--jobs", 2)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].split() == ["corner", "temp", "C", "vdd", "V", "S11", "dB", "at", "GHz", "NF", "dB"]
    rows = [line.split() for line in lines[1:29]]
    assert [row[:3] for row in rows[:4]] == [["tt", "-40", "1.08"], ["tt", "-40", "1.32"],
                                            ["tt", "85", "1.08"], ["tt", "85", "1.32"]]
    assert all(row[3] == "-13.979" for row in rows)
    assert lines[29].startswith("worst S11 -13.979 dB at tt ") and lines[29].endswith("within the -10 dB limit")
    assert lines[30] == "worst NF 2.609 dB at tt 85 C 1.08 V, within the 4.5 dB limit"
    assert lines[31:33] == ["s11_db = -13.979", "nf_db = 2.609"]
    assert lines[33].startswith("28 points in ")


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = script("--netlist", tmp_path / "none.spice", "--work", tmp_path)
    assert done.returncode == 1
    assert done.stderr == f"rf_estimate: {tmp_path / 'none.spice'}: no such netlist\n"


def test_command_fails_on_an_ngspice_error(tmp_path):
    done = script("--netlist", CASES / "rf_unknown_model.spice", "--work", tmp_path)
    assert done.returncode == 1
    assert "ngspice failed in" in done.stderr and "unknown subckt" in done.stderr
    assert "Traceback" not in done.stderr and "s11_db =" not in done.stdout


FAKE_NGSPICE = """#!/bin/sh
printf 'frequency zin_re zin_im\\n' > zin.txt
{sweep}
echo '{figures}'
"""
GOOD_SWEEP = "seq 900000000 10000000 2700000000 | sed 's/$/ 150 0/' >> zin.txt"


@pytest.mark.parametrize("sweep, figures, message", [
    ("echo '900000000 150' >> zin.txt", "gain_sq = 1\nonoise_sq = 1e-18", "line 2"),
    (GOOD_SWEEP, "gain_sq = 1\nonoise_sq = nan", "printed no onoise_sq"),
    (GOOD_SWEEP, "gain_sq = \nonoise_sq = 1e-18", "printed no gain_sq"),
], ids=["sweep", "noise", "gain"])
def test_command_fails_on_garbled_ngspice_output(tmp_path, sweep, figures, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(sweep=sweep, figures=figures))
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    done = script("--netlist", CASES / "rf_resistive.spice", "--work", tmp_path / "work", env=env)
    assert done.returncode == 1
    assert message in done.stderr and "Traceback" not in done.stderr


def test_command_fails_without_the_kit(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = script("--netlist", CASES / "rf_resistive.spice", "--work", tmp_path, env=env)
    assert done.returncode == 1
    assert done.stderr == "rf_estimate: PDK_ROOT is not set, so the kit's models cannot be found\n"


def test_command_refuses_no_jobs(tmp_path):
    done = script("--netlist", CASES / "rf_resistive.spice", "--work", tmp_path, "--jobs", 0)
    assert done.returncode == 2 and "--jobs must be 1 or more" in done.stderr
