"""The trim solver on hand tables, its reading of the trim bench, and flugmid calibrate against the op bench."""
import dataclasses
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, benches, ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
JOBS = min(2, len(os.sched_getaffinity(0)))
BITS = 4
# target of the hand-made tables, near the replica of the sizes they were taken from
TARGET = 28.8

# unequal steps, as the extracted replica has them at tt (LSB 0.57 uA from the end points)
LADDER = (23.67, 24.35, 25.01, 25.65, 26.28, 26.88, 27.47, 28.05,
          28.61, 29.16, 29.70, 30.22, 30.74, 31.24, 31.74, 32.22)
LSB = (LADDER[15] - LADDER[0]) / 15


def ladder(change=None):
    """LADDER as code: uA, with some codes changed."""
    return dict(enumerate(LADDER)) | (change or {})


# solver
@pytest.mark.parametrize("order, currents", [
    ("ascending", dict(enumerate(LADDER))),
    ("descending", dict(reversed(list(enumerate(LADDER))))),
    ("descending pairs", list(reversed(list(enumerate(LADDER))))),
], ids=["ascending", "descending", "descending_pairs"])
def test_smallest_code_in_both_orders(order, currents):
    found = trim.solve("tt", currents, TARGET, BITS)
    assert found.code == 9, f"code {found.code} from the codes in {order} order, where 9 is the smallest code" \
                            " whose current reaches the target"
    assert found.replica_ua == 29.16


def test_figures_of_the_code_by_hand():
    found = trim.solve("tt", ladder(), TARGET, BITS)
    # LSB (32.22 - 23.67) / 15 = 0.57 uA, bias error (29.16 - 28.8) / 0.57 = 0.631579 LSB
    assert found == trim.Calibration("tt", 9, TARGET, 29.16, pytest.approx(0.57), pytest.approx(0.631579, abs=1e-6))


@pytest.mark.parametrize("code", [0, 7, 14])
def test_target_at_a_code_and_just_above_it(code):
    assert trim.solve("tt", ladder(), LADDER[code], BITS).code == code
    assert trim.solve("tt", ladder(), LADDER[code] + 1e-9, BITS).code == code + 1


def test_target_at_the_top_code():
    found = trim.solve("tt", ladder(), LADDER[15], BITS)
    assert (found.code, found.bias_err_lsb) == (15, 0)


@pytest.mark.parametrize("currents, largest", [
    (ladder(), "32.22 uA at code 15"),
    (ladder({14: 32.22, 15: 31.74}), "32.22 uA at code 14"),
], ids=["largest_last", "largest_before_last"])
def test_target_no_code_reaches_is_refused(currents, largest):
    with pytest.raises(FlugmidError) as refused:
        trim.solve("ss", currents, 32.22 + 1e-6, BITS)
    assert refused.value.lines == [f"corner ss: no code reaches the target 32.22 uA; the largest replica current"
                                   f" is {largest}"]


# code 0 is still the answer there, and the calibration row sees the bias error
@pytest.mark.parametrize("below_lsb", [1.01, 2.0])
def test_target_below_code_zero_gives_code_zero(below_lsb):
    found = trim.solve("ff", ladder(), LADDER[0] - below_lsb * LSB, BITS)
    assert found.code == 0
    assert found.bias_err_lsb == pytest.approx(below_lsb)
    assert found.bias_err_lsb > 1


def test_smallest_code_of_a_table_that_dips():
    # code 3 already reaches the target, and codes 4 to 8 fall below it again
    found = trim.solve("sf", ladder({3: 28.9}), TARGET, BITS)
    assert (found.code, found.replica_ua) == (3, 28.9)


@pytest.mark.parametrize("currents, problem", [
    ({code: value for code, value in ladder().items() if code != 7}, "corner tt: no replica current at code 7"),
    ({code: value for code, value in ladder().items() if code not in (0, 15)},
     "corner tt: no replica current at code 0, 15"),
    (ladder({16: 32.7}), "corner tt: code 16 is outside 0 to 15"),
    (ladder({-1: 23.0}), "corner tt: code -1 is outside 0 to 15"),
    ([*ladder().items(), (3, 25.7)], "corner tt: code 3 is given twice"),
    ([*ladder().items(), (3.5, 25.7)], "corner tt: code 3.5 is not a whole number"),
    ([*ladder().items(), ("3", 25.7)], "corner tt: code '3' is not a whole number"),
    ([*ladder().items(), (True, 25.7)], "corner tt: code True is not a whole number"),
    (ladder({5: math.nan}), "corner tt: replica current nan uA at code 5 is not a finite number"),
    (ladder({15: math.inf}), "corner tt: replica current inf uA at code 15 is not a finite number"),
    (ladder({5: "26.88"}), "corner tt: replica current '26.88' uA at code 5 is not a finite number"),
], ids=["missing", "missing_ends", "past_top", "below_zero", "twice", "fraction", "text", "bool", "nan", "inf",
        "text_current"])
def test_bad_table_is_refused(currents, problem):
    with pytest.raises(FlugmidError) as refused:
        trim.solve("tt", currents, TARGET, BITS)
    assert problem in refused.value.lines


@pytest.mark.parametrize("currents", [
    {code: 28.0 for code in range(16)},
    dict(zip(range(16), reversed(LADDER))),
], ids=["flat", "falling"])
def test_trim_without_a_step_is_refused(currents):
    with pytest.raises(FlugmidError, match="corner fs: .* at code 15 is not above .* at code 0, so the trim has no LSB"):
        trim.solve("fs", currents, TARGET, BITS)


# codes 0, 1 and 15 all differ, so the message can only name code 0's current by reading code 0
def test_trim_without_a_step_names_the_end_currents():
    currents = dict(zip(range(16), reversed(LADDER)))
    with pytest.raises(FlugmidError) as refused:
        trim.solve("fs", currents, TARGET, BITS)
    assert refused.value.lines == [f"corner fs: replica current {LADDER[0]:.6g} uA at code 15 is not above"
                                   f" {LADDER[15]:.6g} uA at code 0, so the trim has no LSB"]


@pytest.mark.parametrize("target", [math.nan, math.inf, None])
def test_target_that_is_no_number_is_refused(target):
    with pytest.raises(FlugmidError, match="corner tt: target .* uA is not a finite number"):
        trim.solve("tt", ladder(), target, BITS)


# reading the trim bench
def test_read_a_trim_log():
    table = trim.currents(CASES / "trim_good.out", "tt", BITS)
    assert table == dict(enumerate(LADDER))
    assert trim.solve("tt", table, TARGET, BITS).code == 9


@pytest.mark.parametrize("case, problem", [
    ("trim_garbled.out", "line 18: 'abc' is not a number"),
    ("trim_bad_code.out", "line 18: cannot read 'replica_ua_3a = 2.5650000000e+01'"),
    ("trim_missing.out", "no replica current at code 7"),
    ("trim_twice.out", "code 3 is given twice"),
    ("trim_nan.out", "replica current nan uA at code 5 is not a finite number"),
    ("trim_error.out", "ngspice failed: Warning: singular matrix:  check node xdut.irep"),
    ("trim_empty.out", "ngspice printed no replica current"),
    ("trim_absent.out", "no such log"),
])
def test_bad_trim_log_is_refused(case, problem):
    with pytest.raises(FlugmidError) as refused:
        trim.currents(CASES / case, "ss_bcs", BITS)
    assert refused.value.lines == [f"corner ss_bcs: {CASES / case}: {problem}"]


def test_deck_is_the_trim_bench_at_the_test_condition(block_spec):
    slow = next(corner for corner in block_spec.corners if corner.name == "ss")
    lines = trim.deck(block_spec, slow, CASES / "known_resistor.spice").splitlines()
    assert lines[0] == benches.render("trim", block_spec).splitlines()[0]
    assert lines[1:4] == ngspice.models("mos_ss", "res_wcs", "cap_wcs")
    assert lines[4:7] == [f".include {CASES / 'known_resistor.spice'}", ".temp 27", ".param vdd=1.2"]
    assert lines.count("print dnl_lsb step_ua span") == 1


def test_failed_run_names_the_corner(block_spec, tmp_path):
    one = dataclasses.replace(block_spec, corners=block_spec.corners[:1])
    with pytest.raises(FlugmidError) as refused:
        trim.calibrate(one, CASES / "known_no_subckt.spice", tmp_path, jobs=1)
    assert len(refused.value.lines) == 1
    assert refused.value.lines[0].startswith(f"corner tt: ngspice failed in {tmp_path / 'tt'}")


def test_missing_netlist_is_refused(block_spec, tmp_path):
    with pytest.raises(FlugmidError, match="osi_lna_absent.spice: no such netlist"):
        trim.calibrate(block_spec, tmp_path / "osi_lna_absent.spice", tmp_path)


def test_table_names_the_netlist_and_the_condition(block_spec):
    results = [trim.solve("tt", ladder(), TARGET, BITS), trim.solve("ss", ladder({3: 28.9}), TARGET, BITS)]
    assert trim.table(results, "build/extracted/osi_lna.spice", block_spec).splitlines() == [
        "# Written by flugmid calibrate: trim codes of osi_lna on build/extracted/osi_lna.spice at 27 C and 1.2 V",
        "tt code 9 target_ua 28.8 replica_ua 29.16 lsb_ua 0.57 bias_err_lsb 0.6316",
        "ss code 3 target_ua 28.8 replica_ua 28.9 lsb_ua 0.57 bias_err_lsb 0.1754",
    ]
    assert trim.line(results[0]) == "tt code 9 target_ua 28.8 replica_ua 29.16"


# the solver against the op bench's own search, on the extracted netlist
@pytest.fixture(scope="session")
def calibrated(block_spec, extracted, tmp_path_factory):
    """The solver's result at every corner, from one trim run a corner."""
    results = trim.calibrate(block_spec, extracted, tmp_path_factory.mktemp("calibrate"), jobs=JOBS)
    return {result.corner: result for result in results}


@pytest.fixture(scope="session")
def searched(block_spec, extracted, tmp_path_factory):
    """The op bench's figures at every corner at the test condition, after its successive approximation."""
    text = benches.render("op", block_spec)
    work = tmp_path_factory.mktemp("search")

    def run(corner):
        deck = benches.standalone(text, extracted, block_spec.test_temp_c, block_spec.test_vdd_v,
                                  ngspice.models(corner.mos, corner.res, corner.cap))
        return ngspice.run(deck, work / corner.name, want=("trim_code", "replica_ua", "bias_err_lsb"))

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        figures = list(pool.map(run, block_spec.corners))
    return {corner.name: found for corner, found in zip(block_spec.corners, figures)}


def test_solver_finds_the_code_of_the_op_bench(block_spec, calibrated, searched):
    names = [corner.name for corner in block_spec.corners]
    assert list(calibrated) == names
    assert {name: calibrated[name].code for name in names} == {name: searched[name]["trim_code"] for name in names}


def test_op_bench_holds_the_current_and_error_of_the_solver(calibrated, searched, block_spec):
    for name, result in calibrated.items():
        assert searched[name]["replica_ua"] == pytest.approx(result.replica_ua, abs=1e-3), name
        assert searched[name]["bias_err_lsb"] == pytest.approx(result.bias_err_lsb, abs=1e-3), name
        assert result.replica_ua >= result.target_ua == block_spec.replica_target_ua, name


# the command
LINE = re.compile(r"(\w+) code (\d+) target_ua (\S+) replica_ua (\S+)")


def test_command_on_the_schematic(flugmid, make, block_spec, tmp_path):
    built = make("netlist")
    assert built.returncode == 0, built.stdout + built.stderr
    out = tmp_path / "report" / "calibration.txt"
    result = flugmid("calibrate", "--schematic", "--work", tmp_path / "work", "--out", out, "--jobs", JOBS)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = result.stdout.splitlines()
    names = [corner.name for corner in block_spec.corners]
    assert len(names) == 7 and len(lines) == 8
    matches = [LINE.fullmatch(line) for line in lines[:7]]
    assert all(matches), lines
    assert [match[1] for match in matches] == names
    for match in matches:
        assert 0 <= int(match[2]) <= 15
        assert float(match[3]) == block_spec.replica_target_ua
        assert float(match[4]) >= block_spec.replica_target_ua
    assert lines[7] == f"{out}: written"

    table = out.read_text().splitlines()
    assert table[0] == ("# Written by flugmid calibrate: trim codes of osi_lna on build/netlist/osi_lna.spice"
                        " at 27 C and 1.2 V")
    assert [row.split()[:3] for row in table[1:]] == [[match[1], "code", match[2]] for match in matches]
    deck = (tmp_path / "work" / "tt" / "deck.sp").read_text()
    assert f".include {ROOT / 'build/netlist/osi_lna.spice'}" in deck.splitlines()


def test_command_refuses_a_garbled_spec(flugmid, tmp_path):
    result = flugmid("calibrate", "--spec", CASES / "spec_garbled.yaml", "--work", tmp_path / "work",
                     "--out", tmp_path / "calibration.txt")
    assert_rejected(result, "spec_garbled.yaml: line 5, column 8: not valid YAML")
    assert not (tmp_path / "calibration.txt").exists()


@pytest.mark.parametrize("arguments, problem", [
    (("--jobs", "0"), "--jobs: 0 is not a whole number of 1 or more"),
    (("--schematic", "--netlist", "build/netlist/osi_lna.spice"), "--schematic and --netlist: give one of the two"),
    (("--netlist", "tests/cases/osi_lna_absent.spice"), "tests/cases/osi_lna_absent.spice: no such netlist"),
])
def test_command_refuses_bad_options(flugmid, tmp_path, arguments, problem):
    result = flugmid("calibrate", *arguments, "--work", tmp_path / "work", "--out", tmp_path / "calibration.txt")
    assert_rejected(result, problem)
    assert not (tmp_path / "calibration.txt").exists()
