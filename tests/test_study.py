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
import yaml

from flugmid import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

_loader = importlib.util.spec_from_file_location("study_mismatch", ROOT / "study/mismatch.py")
mismatch = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(mismatch)
StudyError = mismatch.StudyError

VDD = 1.2
RISING = [10.0 + code for code in range(16)]


def write_netlist(folder, sizes):
    out = folder / "osi_lna.spice"
    subprocess.run([sys.executable, "-m", "flugmid", "netlist", "--spec", "specs/osi_lna.yaml",
                    "--sizes", sizes, "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    return out


@pytest.fixture(scope="module")
def netlist_path(tmp_path_factory):
    return write_netlist(tmp_path_factory.mktemp("netlist"), "specs/osi_lna_sizes.yaml")


@pytest.fixture(scope="module")
def netlist(netlist_path):
    return netlist_path.read_text()


# the 1/24 replica, the only one that replica-scale takes
@pytest.fixture(scope="module")
def netlist_1_24_path(tmp_path_factory):
    return write_netlist(tmp_path_factory.mktemp("netlist_1_24"), "tests/cases/osi_lna_sizes_1_24.yaml")


@pytest.fixture(scope="module")
def netlist_1_24(netlist_1_24_path):
    return netlist_1_24_path.read_text()


# the 1/8 replica of the trial resize, which replica-scale must refuse
@pytest.fixture(scope="module")
def netlist_1_8_path(tmp_path_factory):
    return write_netlist(tmp_path_factory.mktemp("netlist_1_8"), "tests/cases/osi_lna_sizes_1_8.yaml")


def spec_target():
    """test.replica_target_ua as the spec file gives it."""
    return yaml.safe_load((ROOT / "specs/osi_lna.yaml").read_text())["test"]["replica_target_ua"]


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


def study_arguments(netlist_path, out, samples=2, corners=("tt",), devices=None, target=None):
    return argparse.Namespace(netlist=netlist_path, out=out, samples=samples, devices=devices, corners=list(corners),
                              corner=corners[0], target=target)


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


@pytest.mark.parametrize("target, taken, error", [
    (None, None, None), ("28.8", 28.8, None), ("1e-9", 1e-9, None),
    ("0", None, "--target must be a current above 0 uA"), ("-28.8", None, "--target must be a current above 0 uA"),
    ("nan", None, "--target must be a current above 0 uA"), ("inf", None, "--target must be a current above 0 uA"),
    ("abc", None, "argument --target: invalid float value: 'abc'"),
], ids=["default", "given", "just_above_zero", "zero", "negative", "nan", "infinite", "text"])
def test_main_takes_a_target_above_zero(monkeypatch, capsys, target, taken, error):
    seen = []
    monkeypatch.setattr(mismatch, "trim", lambda arguments: seen.append(arguments.target))
    argv = ["trim"] + ([] if target is None else [f"--target={target}"])
    if error:
        with pytest.raises(SystemExit) as stopped:
            mismatch.main(argv)
        assert stopped.value.code == 2
        assert error in capsys.readouterr().err
        assert seen == []
    else:
        assert mismatch.main(argv) == 0
        assert seen == [taken]


def test_main_reports_a_study_error(monkeypatch, capsys):
    def fail(arguments):
        raise StudyError("the 16 codes miss the target at ss_bcs")
    monkeypatch.setattr(mismatch, "trim", fail)
    assert mismatch.main(["trim"]) == 1
    assert capsys.readouterr().err == "study: the 16 codes miss the target at ss_bcs\n"


# spec target

def test_target_is_the_spec_value_scaled_with_the_replica():
    target = spec_target()
    assert mismatch.target_ua() == target
    assert [mismatch.target_ua(denominator) for denominator in (24, 12, 8)] == pytest.approx(
        [target, 2 * target, 3 * target])


def test_target_scales_the_base_given_with_the_replica():
    assert [mismatch.target_ua(denominator, 28.8) for denominator in (24, 12, 8)] == pytest.approx([28.8, 57.6, 86.4])
    assert mismatch.target_ua(base=28.8) == 28.8


@pytest.mark.parametrize("base, error", [
    (0.0, StudyError), (-28.8, StudyError), (math.nan, StudyError), (math.inf, StudyError), ("28.8", TypeError),
], ids=["zero", "negative", "nan", "infinite", "text"])
def test_target_refuses_a_base_that_is_no_current(base, error):
    with pytest.raises(error):
        mismatch.target_ua(24, base)


def test_target_takes_a_base_just_above_zero():
    assert mismatch.target_ua(12, math.nextafter(0.0, 1.0)) > 0


@pytest.mark.parametrize("denominator", [0, 7, 48, 2.5, True, None])
def test_target_refuses_a_replica_that_is_no_whole_number_of_1_24_replicas(denominator):
    with pytest.raises(StudyError, match="not a whole number"):
        mismatch.target_ua(denominator)


def test_trim_takes_the_spec_target(monkeypatch, capsys, netlist_path, tmp_path):
    target = spec_target()
    answer(monkeypatch, lambda folder, name, code: {"replica_ua": target - 3.5 + code, "m3_ua": 0.0}.get(name, 1.0))
    mismatch.trim(study_arguments(netlist_path, tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"target replica current (test.replica_target_ua): {target:.3f} uA"
    assert {int(line.split()[4]) for line in lines[2:-1]} == {4}


def test_trim_takes_the_target_given(monkeypatch, capsys, netlist_path, tmp_path):
    answer(monkeypatch, lambda folder, name, code: {"replica_ua": 25.0 + code, "m3_ua": 0.0}.get(name, 1.0))
    mismatch.trim(study_arguments(netlist_path, tmp_path, target=28.8))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "target replica current (--target): 28.800 uA"
    assert {int(line.split()[4]) for line in lines[2:-1]} == {4}


def test_trim_refuses_a_target_of_zero_before_it_simulates(monkeypatch, netlist_path, tmp_path):
    monkeypatch.setattr(mismatch, "simulate", lambda jobs: pytest.fail("simulated with a target of zero"))
    with pytest.raises(StudyError, match="a replica target of 0.0 uA"):
        mismatch.trim(study_arguments(netlist_path, tmp_path, target=0.0))


# calibration_code

def test_calibration_code_is_the_smallest_code_at_or_above_target():
    assert mismatch.calibration_code(RISING, 15.0) == 5
    assert mismatch.calibration_code(RISING, math.nextafter(15.0, 0.0)) == 5
    assert mismatch.calibration_code(RISING, math.nextafter(15.0, 30.0)) == 6


@pytest.mark.parametrize("replica, code", [
    ([10.0, 12.0, 11.0] + [20.0] * 13, 1),
    ([10.0, 11.0, 12.0] + [20.0] * 13, 2),
], ids=["dip_after", "rising"])
def test_calibration_code_takes_the_first_code_that_reaches_in_either_order(replica, code):
    assert mismatch.calibration_code(replica, 11.5) == code


@pytest.mark.parametrize("target, code", [(10.0, 0), (9.0, 0), (25.0, 15), (math.nextafter(25.0, 30.0), None)],
                         ids=["code_0", "above_at_code_0", "code_15", "past_code_15"])
def test_calibration_code_at_and_past_the_ends(target, code):
    assert mismatch.calibration_code(RISING, target) == code


@pytest.mark.parametrize("replica, target", [
    (RISING[:15], 15.0), (RISING + [26.0], 15.0), (RISING[:3] + [math.nan] + RISING[4:], 15.0), (RISING, math.inf),
], ids=["15_codes", "17_codes", "nan_current", "infinite_target"])
def test_calibration_code_refuses_garbled_currents(replica, target):
    with pytest.raises(StudyError):
        mismatch.calibration_code(replica, target)


@pytest.mark.parametrize("replica, target", [(None, 15.0), (["10"] * 16, 15.0)], ids=["missing", "text"])
def test_calibration_code_refuses_missing_currents(replica, target):
    with pytest.raises(TypeError):
        mismatch.calibration_code(replica, target)


# Calibration

def sample(start, m1):
    figures = {f"replica_ua_c{code}": start + code for code in range(16)}
    figures.update({f"m1_ua_c{code}": m1 + 10 * code for code in range(16)})
    return figures


def test_calibration_leaves_out_samples_that_reach_no_code_and_keeps_those_high_at_code_0():
    outcome = mismatch.Calibration({1: sample(10.0, 800.0), 2: sample(19.0, 700.0), 3: sample(2.0, 600.0)}, 18.0)
    assert outcome.codes == {1: 8, 2: 0}
    assert outcome.m1 == [880.0, 700.0]
    assert outcome.replica == [18.0, 27.0, 10.0]
    assert outcome.missed == [3]
    assert outcome.high == [2]


def test_calibration_counts_a_sample_on_target_at_code_0_as_not_high():
    outcome = mismatch.Calibration({1: sample(18.0, 800.0), 2: sample(math.nextafter(18.0, 30.0), 800.0)}, 18.0)
    assert outcome.codes == {1: 0, 2: 0}
    assert outcome.high == [2]


@pytest.mark.parametrize("m1", [(700.0, 900.0), (900.0, 700.0)], ids=["least_first", "greatest_first"])
def test_calibration_span_is_the_range_about_the_mean(m1):
    outcome = mismatch.Calibration({1: sample(10.0, m1[0]), 2: sample(10.0, m1[1])}, 18.0)
    assert outcome.span() == pytest.approx((100 * (780 / 880 - 1), 100 * (980 / 880 - 1)))
    assert outcome.spreads("all") == pytest.approx([mismatch.spread([780.0, 980.0]), 0.0])


def test_calibration_refuses_fewer_than_two_samples_on_target():
    outcome = mismatch.Calibration({1: sample(10.0, 800.0), 2: sample(2.0, 800.0)}, 18.0)
    with pytest.raises(StudyError, match="MND: fewer than two samples reach the target"):
        outcome.spreads("MND")


def test_calibration_refuses_no_samples_or_a_missing_figure():
    with pytest.raises(StudyError, match="no samples"):
        mismatch.Calibration({}, 18.0)
    figures = sample(10.0, 800.0)
    del figures["replica_ua_c5"]
    with pytest.raises(KeyError):
        mismatch.Calibration({1: figures}, 18.0)


# shares

@pytest.mark.parametrize("row, total, expected", [
    ([0.05, 0.1], [0.1, 0.1], [0.25, 1.0]),
    ([0.1, 0.05], [0.1, 0.1], [1.0, 0.25]),
    ([0.0, 0.2], [0.1, 0.1], [0.0, 4.0]),
], ids=["rising", "falling", "zero_and_above_total"])
def test_shares_are_variance_over_the_total(row, total, expected):
    assert mismatch.shares(row, total) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("row, total, error", [
    ([], [], StudyError),
    ([0.1], [0.1, 0.1], StudyError),
    ([0.1, math.nan], [0.1, 0.1], StudyError),
    ([-0.1, 0.1], [0.1, 0.1], StudyError),
    ([0.1, 0.1], [0.1, 0.0], StudyError),
    (None, [0.1], TypeError),
    (["0.1"], [0.1], TypeError),
], ids=["empty", "unequal", "nan", "negative", "zero_total", "missing", "garbled"])
def test_shares_refuse(row, total, error):
    with pytest.raises(error):
        mismatch.shares(row, total)


# calibrated groups, simulate() answered from tables

# replica at code 0 and M1 at code 0 for each seed
CALIBRATED_GROUPS = {"none": {1: (10.0, 900.0)},
                     "all": {1: (10.0, 800.0), 2: (19.0, 700.0), 3: (2.0, 600.0), 4: (12.0, 900.0)},
                     "MND": {1: (11.0, 800.0), 2: (10.0, 880.0), 3: (10.0, 840.0), 4: (10.0, 860.0)}}


def calibrated_groups_figure(table):
    def figure(folder, name, code):
        start, m1 = table[folder.parent.name][int(folder.name.removeprefix("seed_"))]
        return start + code if name == "replica_ua" else m1 + 10 * code if name == "m1_ua" else 1.0
    return figure


@pytest.mark.parametrize("order", [(1, 4), (4, 1)], ids=["least_first", "greatest_first"])
def test_calibrated_groups_counts_and_shares(monkeypatch, capsys, netlist_path, tmp_path, target_18, order):
    table = {name: dict(seeds) for name, seeds in CALIBRATED_GROUPS.items()}
    table["all"][1], table["all"][4] = CALIBRATED_GROUPS["all"][order[0]], CALIBRATED_GROUPS["all"][order[1]]
    answer(monkeypatch, calibrated_groups_figure(table))
    mismatch.calibrated_groups(study_arguments(netlist_path, tmp_path, samples=4, devices=["MND"]))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("calibrated at tt, 27 C, 1.2 V to 18.000 uA over 4 seeds; mismatch off: code 8, M1 980.0 uA,"
                        " replica 18.000 uA at code 8")
    m1 = mismatch.spread([880.0, 700.0, 960.0])
    replica = mismatch.spread([18.0, 27.0, 10.0, 20.0])
    low, high = 100 * (700 / (2540 / 3) - 1), 100 * (960 / (2540 / 3) - 1)
    assert lines[2] == (f"all          {100 * m1:12.2f}   1.00 {100 * replica:13.2f}   1.00"
                        f" {low:+7.1f} {high:+7.1f}       1         1")
    mnd = [mismatch.spread([870.0, 960.0, 920.0, 940.0]), mismatch.spread([19.0, 18.0, 18.0, 18.0])]
    mnd_shares = mismatch.shares(mnd, [m1, replica])
    assert lines[3].startswith(f"MND          {100 * mnd[0]:12.2f} {mnd_shares[0]:6.2f} {100 * mnd[1]:13.2f}"
                               f" {mnd_shares[1]:6.2f}")
    assert lines[3].endswith("      0         0")
    assert lines[4] == f"sum of the group shares (variance): {mnd_shares[0]:.2f} {mnd_shares[1]:.2f}"
    assert lines[5] == ("all mismatch on: 1 of 4 samples reach no code (seed 3), left out of the calibrated spread")


def test_calibrated_groups_fails_when_a_group_has_fewer_than_two_on_target(monkeypatch, netlist_path, tmp_path,
                                                                           target_18):
    table = {name: dict(seeds) for name, seeds in CALIBRATED_GROUPS.items()}
    table["MND"] = {1: (10.0, 800.0), 2: (2.0, 800.0), 3: (1.0, 800.0), 4: (0.0, 800.0)}
    answer(monkeypatch, calibrated_groups_figure(table))
    with pytest.raises(StudyError, match="MND: fewer than two samples reach the target"):
        mismatch.calibrated_groups(study_arguments(netlist_path, tmp_path, samples=4, devices=["MND"]))


# scaled_replica and split_fingers

def instances(text, name):
    return [line for line in text.splitlines() if re.match(rf"X{name}(_\d+)? ", line)]


@pytest.mark.parametrize("denominator, count, length", [(24, 1, "32.525u"), (12, 2, "16.2625u"), (8, 3, "10.8417u")])
def test_scaled_replica_repeats_mr1_and_mr3_and_shortens_rlr(netlist_1_24, denominator, count, length):
    netlist = netlist_1_24
    text = mismatch.scaled_replica(netlist, denominator)
    mr1, _ = mismatch.device_line(netlist, "MR1")
    assert instances(text, "MR1") == [mr1] + [mr1.replace("XMR1 ", f"XMR1_{index} ") for index in range(2, count + 1)]
    assert len(instances(text, "MR3")) == count
    assert instances(text, "RLR") == [f"XRLR IREP OUTR VSS rppd w=0.5u l={length} b=0"]
    assert len(text.splitlines()) == len(netlist.splitlines()) + 2 * (count - 1)
    assert " m=" not in text


def test_scaled_replica_without_mr3_scales_the_load(netlist_1_24):
    text = mismatch.scaled_replica(netlist_1_24, 12, pmos=False, load=0.8)
    assert instances(text, "MR3") == []
    assert len(instances(text, "MR1")) == 2
    assert instances(text, "RLR") == ["XRLR IREP OUTR VSS rppd w=0.5u l=13.01u b=0"]


@pytest.mark.parametrize("change, message", [
    (("XMR1 OUTR VBN VSS VSS sg13_lv_nmos w=2u", "XMR1 OUTR VBN VSS VSS sg13_lv_nmos w=4u"), "1/12 of a branch"),
    (("XMR1 OUTR VBN VSS VSS sg13_lv_nmos w=2u", "XMR1 OUTR VBN VSS VSS sg13_lv_nmos w=2.001u"),
     "1/23.988 of a branch"),
    (("XMR3 ", "* XMR3 "), "0 instances of XMR3"),
    (("XMR1 ", "XMR1 OUTR VBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\nXMR1 "), "2 instances of XMR1"),
    (("l=32.525u", "l=32.525"), "'32.525' is not a size in um"),
    (("l=32.525u", "l=abcu"), "'abcu' is not a size in um"),
    (("rppd w=0.5u l=32.525u", "rppd w=0.5u"), "XRLR: None is not a size in um"),
], ids=["not_1_24", "just_past_1_24", "no_mr3", "two_mr1", "no_unit", "garbled_length", "no_length"])
def test_scaled_replica_refuses_a_netlist_it_cannot_scale(netlist_1_24, change, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        mismatch.scaled_replica(netlist_1_24.replace(*change), 12)


def test_scaled_replica_refuses_the_resized_replica(netlist_1_8_path):
    with pytest.raises(StudyError, match=re.escape("the replica is 1/8 of a branch, and only a 1/24 replica")):
        mismatch.scaled_replica(netlist_1_8_path.read_text(), 24)


@pytest.mark.parametrize("denominator, load", [(7, 1.0), (12, 0.0), (12, math.nan), (12, -0.8)])
def test_scaled_replica_refuses_a_scale_or_load_outside_reason(netlist_1_24, denominator, load):
    with pytest.raises(StudyError):
        mismatch.scaled_replica(netlist_1_24, denominator, load=load)


@pytest.mark.parametrize("fixture", ["netlist", "netlist_1_24"])
def test_split_fingers_draws_each_finger_as_its_own_instance(request, fixture):
    netlist = request.getfixturevalue(fixture)
    text = mismatch.split_fingers(netlist, ["MN1", "MND"])
    added = 0
    for name in ("MN1", "MND"):
        [line] = instances(netlist, name)
        count = int(re.search(r" ng=(\d+)", line)[1])
        width = float(re.search(r" w=([\d.]+)u", line)[1]) / count
        one = re.sub(r" ng=\d+", " ng=1", re.sub(r" w=[\d.]+u", f" w={width:g}u", line))
        assert instances(text, name) == [one] + [one.replace(f"X{name} ", f"X{name}_{index} ", 1)
                                                 for index in range(2, count + 1)]
        added += count - 1
    assert len(text.splitlines()) == len(netlist.splitlines()) + added


def test_split_fingers_leaves_a_one_finger_mos_as_it_is(netlist_1_24):
    assert "ng=1" in mismatch.device_line(netlist_1_24, "MND")[0]
    assert mismatch.split_fingers(netlist_1_24, ["MND"]) == netlist_1_24


def test_split_fingers_keeps_the_width_of_every_bias_mos(netlist):
    text = mismatch.split_fingers(netlist, mismatch.bias_mos())
    assert "MR1" in mismatch.bias_mos() and "M1" not in mismatch.bias_mos()
    for name in mismatch.bias_mos():
        _, sizes = mismatch.device_line(netlist, name)
        split = instances(text, name)
        assert len(split) == int(sizes["ng"])
        assert all(line.endswith(" ng=1") for line in split)
        width = sum(float(re.search(r" w=([\d.]+)u", line)[1]) for line in split)
        assert width == pytest.approx(float(sizes["w"].removesuffix("u")))
    assert instances(text, "M1") == instances(netlist, "M1")


@pytest.mark.parametrize("change, message", [
    (("ng=40", "ng=x"), "XMN2: 'x' is not a finger count"),
    (("ng=40", "ng=0"), "XMN2: '0' is not a finger count"),
    (("w=80u l=4u ng=40", "l=4u ng=40"), "XMN2: None is not a size in um"),
    (("XMN2 ", "* XMN2 "), "0 instances of XMN2"),
], ids=["garbled_ng", "zero_ng", "no_width", "missing"])
def test_split_fingers_refuses_a_device_it_cannot_split(netlist, change, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        mismatch.split_fingers(netlist.replace(*change), ["MN2"])


# replica-scale and fingers, simulate() answered from tables

def test_replica_scale_scales_the_target_with_the_replica(monkeypatch, capsys, netlist_1_24_path, tmp_path):
    def figure(folder, name, code):
        if folder.name == "load":
            return {"replica_ua": 20.0, "mr1_ua": 25.0}.get(name, 1.0)
        scale = {"1_24": 1, "1_12": 2, "1_8": 3}[folder.parent.name.removesuffix("_without_MR3")]
        pmos = 1.0 if folder.parent.name.count("_") == 1 else 1.25
        seed = int(folder.name.removeprefix("seed_"))
        if name == "replica_ua":
            return scale * pmos * (20.8 + code + (seed == 2) - (seed == 3))
        return {"m1_ua": 800.0 + 10 * code, "outp_v": 0.6, "outr_v": 0.6}.get(name, 1.0)
    answer(monkeypatch, figure)
    mismatch.replica_scale(study_arguments(netlist_1_24_path, tmp_path, samples=3, target=28.8))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "without MR3: RLR length and 1/target times 0.8000 (replica over MR1 current, tt, code 8)"
    rows = {line[:22].strip(): line[22:].split() for line in lines[3:]}
    assert list(rows) == ["1/24", "1/12", "1/8", "1/24 without MR3", "1/12 without MR3", "1/8 without MR3"]
    assert [row[0] for row in rows.values()] == ["28.800", "57.600", "86.400", "36.000", "72.000", "108.000"]
    assert {row[2] for row in rows.values()} == {"8"}
    assert {row[3] for row in rows.values()} == {"+0.0"}
    assert {tuple(row[-2:]) for row in rows.values()} == {("0", "0")}


def test_replica_scale_refuses_the_resized_replica_before_it_simulates(monkeypatch, capsys, netlist_1_8_path,
                                                                        tmp_path):
    monkeypatch.setattr(mismatch, "simulate", lambda jobs: pytest.fail("simulated a replica that it cannot scale"))
    status = mismatch.main(["replica-scale", "--netlist", str(netlist_1_8_path), "--out", str(tmp_path),
                            "--target", "28.8"])
    assert status == 1
    assert capsys.readouterr().err == ("study: the replica is 1/8 of a branch, and only a 1/24 replica can be"
                                       " scaled\n")


def test_fingers_compares_the_schematic_with_one_finger_instances(monkeypatch, capsys, netlist_path, tmp_path):
    decks = []

    def simulate(jobs):
        decks.extend(text for _, text, _ in jobs)
        raise StudyError("stop")
    monkeypatch.setattr(mismatch, "simulate", simulate)
    with pytest.raises(StudyError, match="stop"):
        mismatch.fingers(study_arguments(netlist_path, tmp_path, samples=2))
    assert len(decks) == 6
    assert all("XMN2 NB NA NR VSS sg13_lv_nmos w=80u l=4u ng=40" in text for text in decks[:3])
    assert all(text.count("XMN2") == 40 for text in decks[3:])
    assert all(".option seed=1\n" in text for text in (decks[0], decks[1], decks[3], decks[4]))


@pytest.mark.parametrize("study, function", [("calibrated-groups", "calibrated_groups"),
                                             ("replica-scale", "replica_scale"), ("fingers", "fingers")])
def test_main_runs_the_new_studies(monkeypatch, study, function):
    ran = []
    monkeypatch.setattr(mismatch, function, lambda arguments: ran.append(arguments.corner))
    assert mismatch.main([study, "--corner", "ss_bcs", "--samples", "2"]) == 0
    assert ran == ["ss_bcs"]
