"""Measurement and parsing logic of the bias mismatch study, without ngspice."""
import argparse
import dataclasses
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from flugmid import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

_loader = importlib.util.spec_from_file_location("study_mismatch", ROOT / "study/mismatch.py")
mismatch = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(mismatch)
StudyError = mismatch.StudyError

VDD = 1.2
RISING = [10.0 + code for code in range(16)]


@pytest.fixture(scope="module")
def netlist_path(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist") / "osi_lna.spice"
    subprocess.run([sys.executable, "-m", "flugmid", "netlist", "--spec", "specs/osi_lna.yaml",
                    "--sizes", "specs/osi_lna_sizes.yaml", "--out", str(out)], cwd=ROOT, check=True,
                   capture_output=True)
    return out


@pytest.fixture(scope="module")
def netlist(netlist_path):
    return netlist_path.read_text()


def instance_names(text):
    return [line.split()[0][1:] for line in text.splitlines() if line[:1] == "X"]


# study_netlist

@pytest.mark.parametrize("enabled", [set(), {"MND"}, set(mismatch.GROUPS["reference"]),
                                     {name for names in mismatch.GROUPS.values() for name in names}],
                         ids=["none", "one", "group", "all"])
def test_study_netlist_switches_off_every_other_instance(netlist, enabled):
    text = mismatch.study_netlist(netlist, enabled)
    before, after = netlist.splitlines(), text.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old[:1] == "X" and old.split()[0][1:] not in enabled:
            assert new == old + " mm_ok=0"
        else:
            assert new == old
    assert text.count("mm_ok=0") == len(instance_names(netlist)) - len(enabled)


def test_study_netlist_takes_device_names_in_either_case(netlist):
    assert mismatch.study_netlist(netlist, {"mnd"}) == mismatch.study_netlist(netlist, {"MND"})


def test_groups_hold_every_device_of_the_netlist_once(netlist):
    grouped = [name for names in mismatch.GROUPS.values() for name in names]
    assert sorted(grouped) == sorted(instance_names(netlist))


@pytest.mark.parametrize("extra, stranger", [
    ("XM9 OUTP G1 INP VSS sg13_lv_nmos w=1u l=0.13u ng=1", "['M9']"),
    ("xm9 OUTP G1 INP VSS sg13_lv_nmos w=1u l=0.13u ng=1", "['M9']"),
    ("R9 OUTP VSS 1k", "['R9']"),
], ids=["not_grouped", "lower_case", "primitive"])
def test_study_netlist_refuses_a_device_not_grouped(netlist, extra, stranger):
    text = netlist.replace(".ends osi_lna", extra + "\n.ends osi_lna")
    with pytest.raises(StudyError, match=re.escape(f"not grouped {stranger}, not in the netlist []")):
        mismatch.study_netlist(text, set())


def test_study_netlist_refuses_a_grouped_device_missing(netlist):
    text = "\n".join(line for line in netlist.splitlines() if not line.startswith("XMND "))
    with pytest.raises(StudyError, match=re.escape("not grouped [], not in the netlist ['MND']")):
        mismatch.study_netlist(text, set())


def test_study_netlist_refuses_an_empty_or_missing_netlist():
    with pytest.raises(StudyError, match=re.escape("not grouped [], not in the netlist ['C1', 'C2'")):
        mismatch.study_netlist("", set())
    with pytest.raises(TypeError):
        mismatch.study_netlist(None, set())


def test_study_netlist_refuses_an_enabled_device_not_in_the_netlist(netlist):
    with pytest.raises(StudyError, match="no such device in the netlist: M9"):
        mismatch.study_netlist(netlist, {"MND", "M9"})


# spread

@pytest.mark.parametrize("values, expected", [
    ([9.0, 10.0, 11.0], 0.1),
    ([1.0, 3.0], math.sqrt(2) / 2),
    ([3.0, 1.0], math.sqrt(2) / 2),
    ([5.0, 5.0, 5.0], 0.0),
], ids=["three", "rising", "falling", "no_spread"])
def test_spread_is_sample_sigma_over_mean(values, expected):
    assert mismatch.spread(values) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("values, error", [
    ([], StudyError),
    ([10.0], StudyError),
    ([10.0, math.nan], StudyError),
    ([-1.0, -3.0], StudyError),
    ([-1.0, 1.0], StudyError),
    (None, TypeError),
    (["9", "10"], TypeError),
], ids=["empty", "one_value", "nan", "negative_mean", "zero_mean", "missing", "garbled"])
def test_spread_refuses(values, error):
    with pytest.raises(error):
        mismatch.spread(values)


# crossing

def test_crossing_interpolates_between_codes():
    assert mismatch.crossing(RISING, 15.25) == pytest.approx(5.25)


def test_crossing_uses_the_step_it_falls_in():
    replica = RISING[:8] + [21.0 + code for code in range(8)]
    assert mismatch.crossing(replica, 18.0) == pytest.approx(7.25)


def test_crossing_needs_a_rising_replica():
    assert mismatch.crossing(RISING[::-1], 15.25) is None


def test_crossing_takes_the_first_rising_step_through_the_target():
    replica = [19.0, 17.0] + [18.0 + code for code in range(14)]
    assert mismatch.crossing(replica, 17.5) == pytest.approx(1.5)


@pytest.mark.parametrize("target, expected", [
    (10.0, 0.0), (18.0, 8.0), (25.0, 15.0),
    (math.nextafter(10.0, 0.0), None), (math.nextafter(25.0, 30.0), None),
], ids=["code_0", "code_8", "code_15", "below_code_0", "above_code_15"])
def test_crossing_at_and_past_the_ends(target, expected):
    assert mismatch.crossing(RISING, target) == expected


def test_crossing_on_a_flat_step_at_the_target():
    assert mismatch.crossing([18.0] + [18.0 + code for code in range(15)], 18.0) == 0.0


@pytest.mark.parametrize("replica, target", [
    (RISING[:15], 15.25),
    (RISING + [26.0], 15.25),
    (RISING[:5] + [math.nan] + RISING[6:], 15.25),
    (RISING, math.nan),
], ids=["15_codes", "17_codes", "nan_current", "nan_target"])
def test_crossing_refuses_garbled_currents(replica, target):
    with pytest.raises(StudyError):
        mismatch.crossing(replica, target)


def test_crossing_refuses_no_currents():
    with pytest.raises(TypeError):
        mismatch.crossing(None, 15.25)


# bits

@pytest.mark.parametrize("code, levels", [
    (0, [0.0, 0.0, 0.0, 0.0]), (1, [VDD, 0.0, 0.0, 0.0]), (8, [0.0, 0.0, 0.0, VDD]),
    (5, [VDD, 0.0, VDD, 0.0]), (10, [0.0, VDD, 0.0, VDD]), (15, [VDD, VDD, VDD, VDD]),
])
def test_bits_are_lsb_first(code, levels):
    assert mismatch.bits(code, VDD) == levels


@pytest.mark.parametrize("code, error", [(-1, StudyError), (16, StudyError), ("8", TypeError), (None, TypeError)])
def test_bits_refuse_codes_outside_the_trim(code, error):
    with pytest.raises(error):
        mismatch.bits(code, VDD)


# wanted, deck and subckt

def test_wanted_names_every_figure_of_each_code_in_order():
    names = ["idd_ma", "m1_ua", "m3_ua", "replica_ua", "outp_v", "outr_v", "mn1_ua", "mn2_ua", "mpd_ua", "mnd_ua",
             "mr1_ua"]
    assert mismatch.wanted([8]) == [f"{name}_c8" for name in names]
    assert mismatch.wanted([15, 0]) == [f"{name}_c15" for name in names] + [f"{name}_c0" for name in names]


def test_wanted_refuses_no_codes():
    with pytest.raises(TypeError):
        mismatch.wanted(None)


@pytest.mark.parametrize("codes", [[8], list(range(16))])
def test_deck_prints_what_wanted_asks_for(codes):
    text = mismatch.deck("", "tt", 27, 1.2, 1, codes)
    printed = [name for line in text.splitlines() if line.startswith("print ") for name in line.split()[1:]]
    assert sorted(printed) == sorted(mismatch.wanted(codes))


@pytest.mark.parametrize("seed, suffix, option", [(0, "", 1), (7, "_mismatch", 7)])
def test_deck_draws_mismatch_only_with_a_seed(seed, suffix, option):
    text = mismatch.deck("", "ss_bcs", -40, 1.32, seed, [8])
    assert f"cornerMOSlv.lib mos_ss{suffix}\n" in text
    assert f"cornerRES.lib res_bcs{suffix}\n" in text
    assert f".option seed={option}\n" in text


def test_deck_takes_the_bench_source():
    lines = mismatch.deck("", "tt", 27, 1.32, 0, [8]).splitlines()
    for line in ("vdd vdd 0 {vdd}", "virep vdd irep 0", "vtrim0 trim0 0 0", "vtrim3 trim3 0 1.32",
                 "vsrc src 0 dc 0", "rsrc src port 50", "ebalp inpx 0 port 0 0.7071067812",
                 "fbaln port 0 vsensn -0.7071067812",
                 "xdut inp inn outp outn trim0 trim1 trim2 trim3 irep vdd 0 osi_lna",
                 "cload1 outp 0 20f", "cload2 outn 0 20f"):
        assert line in lines


def test_deck_follows_the_spec(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(mismatch, "SPEC", spec.load(CASES / "spec_other_source.yaml"))
    lines = mismatch.deck("", "tt", 27, 1.2, 0, [8]).splitlines()
    for line in ("rsrc src port 75", "ebalp inpx 0 port 0 0.5773502692", "fbaln port 0 vsensn -0.5773502692",
                 "cload1 outp 0 30f", "cload2 outn 0 30f"):
        assert line in lines


@pytest.mark.parametrize("codes", [[16], [8, -1]])
def test_deck_refuses_a_code_outside_the_trim(codes):
    with pytest.raises(StudyError, match="outside 0 to 15"):
        mismatch.deck("", "tt", 27, 1.2, 0, codes)


def test_subckt_reads_the_netlist(netlist_path, netlist):
    assert mismatch.subckt(netlist_path) == netlist


@pytest.mark.parametrize("name", ["osi_lna_probe.sp", "study_other_subckt.spice", "study_no_ends.spice"])
def test_subckt_refuses_a_file_without_osi_lna(name):
    with pytest.raises(StudyError, match="no osi_lna subcircuit"):
        mismatch.subckt(CASES / name)


def test_subckt_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.subckt(tmp_path / "osi_lna.spice")


# worst, least and greatest samples, simulate() answered from tables

def answer(monkeypatch, figure):
    """simulate() gives figure(folder, name, code) for each wanted name and writes it as run.log."""
    def simulate(jobs):
        results = []
        for folder, _, want in jobs:
            folder = Path(folder)
            figures = {}
            for wanted_name in want:
                name, code = wanted_name.rsplit("_c", 1)
                figures[wanted_name] = float(figure(folder, name, int(code)))
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
            results.append(figures)
        return results
    monkeypatch.setattr(mismatch, "simulate", simulate)


def study_arguments(netlist_path, out, samples=2, corners=("tt",), devices=None):
    return argparse.Namespace(netlist=netlist_path, out=out, samples=samples, devices=devices, corners=list(corners),
                              corner=corners[0])


@pytest.fixture
def target_18(monkeypatch):
    monkeypatch.setattr(mismatch, "SPEC", dataclasses.replace(mismatch.SPEC, replica_target_ua=18.0))


@pytest.mark.parametrize("supply, worst", [
    ({"tt_-40": [2.1, 2.9], "tt_85": [3.0001, 3.0]}, "3.0001"),
    ({"tt_-40": [3.0, 3.0001], "tt_85": [2.9, 2.1]}, "3.0001"),
], ids=["worst_later", "worst_earlier"])
def test_corners_reports_the_worst_sample(monkeypatch, capsys, netlist_path, tmp_path, supply, worst):
    def figure(folder, name, code):
        seed = int(folder.name.removeprefix("seed_"))
        return supply[folder.parent.name][seed - 1] if name == "idd_ma" else 1.0
    answer(monkeypatch, figure)
    mismatch.corners(study_arguments(netlist_path, tmp_path))
    lines = capsys.readouterr().out.splitlines()
    for line, (point, values) in zip(lines, supply.items()):
        corner, temp = point.split("_")
        seed = values.index(max(values)) + 1
        over = sum(value > 3 for value in values)
        assert line.startswith(f"{corner:8s} {int(temp):4d} C:")
        assert line.endswith(f"worst {max(values):.4f} mA (seed {seed}), {over} of 2 above 3 mA")
    assert lines[-1] == f"worst of all: {worst} mA"


def test_corners_counts_only_samples_above_3_ma(monkeypatch, capsys, netlist_path, tmp_path):
    answer(monkeypatch, lambda folder, name, code: 3.0 if folder.name == "seed_1" else 2.9999)
    mismatch.corners(study_arguments(netlist_path, tmp_path))
    out = capsys.readouterr().out
    assert out.count("worst 3.0000 mA (seed 1), 0 of 2 above 3 mA") == 2


def test_points_names_the_largest_bias_branch(monkeypatch, capsys, netlist_path, tmp_path):
    largest = {
        "tt_27_1.2": {"mnd": 20.0},
        "tt_-40_1.08": {"mn1": 20.0},
        "tt_-40_1.32": {"mr1": 20.0},
        "tt_85_1.08": {"mn1": 19.0, "mr1": 20.0},
        "tt_85_1.32": {"mn1": 20.0, "mr1": 19.0},
    }

    def figure(folder, name, code):
        if name == "m1_ua":
            return 900.0
        if name.removesuffix("_ua") in mismatch.BRANCHES:
            return largest[folder.name].get(name.removesuffix("_ua"), 10.0)
        return 1.0
    answer(monkeypatch, figure)
    mismatch.points(study_arguments(netlist_path, tmp_path))
    ends = [line.split()[-2:] for line in capsys.readouterr().out.splitlines()[1:]]
    assert ends == [["45.0", "(MND)"], ["45.0", "(MN1)"], ["45.0", "(MR1)"], ["45.0", "(MR1)"], ["45.0", "(MN1)"]]


# replica current at code 0 by corner, against a target of 18 uA
TRIM_REPLICA = {"tt": 10.0, "ss": 8.0, "ff": 12.0, "sf": 10.5, "fs": 18.0, "ss_bcs": 3.0, "ff_wcs": 11.0}


@pytest.mark.parametrize("ratios", [{"ss": 1.1, "ff": 0.9}, {"ss": 0.9, "ff": 1.1}],
                         ids=["greatest_first", "least_first"])
def test_trim_finds_the_first_code_at_or_above_target(monkeypatch, capsys, netlist_path, tmp_path, ratios,
                                                       target_18):
    def figure(folder, name, code):
        replica = TRIM_REPLICA[folder.name] + code
        if name == "replica_ua":
            return replica
        if name == "m1_ua":
            return ratios.get(folder.name, 1.0) * (TRIM_REPLICA[folder.name] + 8)
        return 0.0 if name == "m3_ua" else 1.0
    answer(monkeypatch, figure)
    mismatch.trim(study_arguments(netlist_path, tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "target replica current (test.replica_target_ua): 18.000 uA"
    codes = {line.split()[0]: int(line.split()[4]) for line in lines[2:-1]}
    assert codes == {"tt": 8, "ss": 10, "ff": 6, "sf": 8, "fs": 0, "ss_bcs": 15, "ff_wcs": 7}
    assert lines[-1] == "load current over replica current at code 8 moves by 22.22 % over the corners"


def test_trim_fails_just_past_either_end(monkeypatch, capsys, netlist_path, tmp_path, target_18):
    ends = dict(TRIM_REPLICA, fs=18.001, ss_bcs=2.999)

    def figure(folder, name, code):
        return ends[folder.name] + code if name == "replica_ua" else 0.0 if name == "m3_ua" else 1.0
    answer(monkeypatch, figure)
    with pytest.raises(StudyError, match="the 16 codes miss the target at fs, ss_bcs$"):
        mismatch.trim(study_arguments(netlist_path, tmp_path))
    out = capsys.readouterr().out
    assert "fs         18.001   33.001  1.000  out of range" in out
    assert "ss_bcs      2.999   17.999  1.000  out of range" in out


# replica at code 0 and M1 by code, for the nominal part and each seed
CALIBRATED = {"nominal": (10.0, lambda code: 900.0), "seed_1": (10.0, lambda code: 800.0 + 10 * code),
              "seed_2": (10.5, lambda code: 800.0 + 20 * code), "seed_3": (19.0, lambda code: 700.0 + code)}


def calibrated_figure(table):
    def figure(folder, name, code):
        start, m1 = table[folder.name]
        return start + code if name == "replica_ua" else m1(code) if name == "m1_ua" else 1.0
    return figure


@pytest.mark.parametrize("order", [("seed_1", "seed_2"), ("seed_2", "seed_1")], ids=["least_first", "greatest_first"])
def test_calibrated_reads_m1_where_the_replica_meets_the_target(monkeypatch, capsys, netlist_path, tmp_path,
                                                                 order, target_18):
    table = dict(CALIBRATED, seed_1=CALIBRATED[order[0]], seed_2=CALIBRATED[order[1]])
    answer(monkeypatch, calibrated_figure(table))
    mismatch.calibrated(study_arguments(netlist_path, tmp_path, samples=3))
    assert capsys.readouterr().out.splitlines() == [
        "target replica current 18.000 uA; M1 without mismatch at code 8: 900.0 uA",
        "1 of 3 samples cannot reach the target: seed 3 (19.00 to 34.00 uA, M1 700 uA at code 0)",
        "M1 with the replica exactly on target (2 samples): mean 915.0 uA, sigma/mean 5.41 %,"
        " from 880.0 to 950.0 uA (-3.8 % to +3.8 %)",
        "M1 at the first code at or above target (2 samples): mean 920.0 uA, sigma/mean 6.15 %,"
        " from 880.0 to 960.0 uA (-4.3 % to +4.3 %)",
    ]


def test_calibrated_fails_with_fewer_than_two_samples_on_target(monkeypatch, capsys, netlist_path, tmp_path,
                                                                 target_18):
    table = dict(CALIBRATED, seed_2=(2.0, lambda code: 600.0 + code))
    answer(monkeypatch, calibrated_figure(table))
    with pytest.raises(StudyError, match="fewer than two samples reach the target"):
        mismatch.calibrated(study_arguments(netlist_path, tmp_path, samples=3))
    assert "seed 2 (2.00 to 17.00 uA, M1 615 uA at code 15), seed 3" in capsys.readouterr().out


# command line

@pytest.mark.parametrize("samples, status", [("1", None), ("2", 0), ("200", 0), ("201", None)])
def test_main_takes_2_to_200_samples(monkeypatch, capsys, samples, status):
    monkeypatch.setattr(mismatch, "corners", lambda arguments: None)
    if status is None:
        with pytest.raises(SystemExit) as stopped:
            mismatch.main(["corners", "--samples", samples])
        assert stopped.value.code == 2
        assert "--samples must be from 2 to 200" in capsys.readouterr().err
    else:
        assert mismatch.main(["corners", "--samples", samples]) == status


def test_main_reports_a_study_error(monkeypatch, capsys):
    def fail(arguments):
        raise StudyError("the 16 codes miss the target at ss_bcs")
    monkeypatch.setattr(mismatch, "trim", fail)
    assert mismatch.main(["trim"]) == 1
    assert capsys.readouterr().err == "study: the 16 codes miss the target at ss_bcs\n"
