"""Arithmetic, parsing and runs of the trim range study, on hand-made currents and a stand-in netlist."""
import dataclasses
import importlib.util
import math
import re
import statistics
from pathlib import Path

import pytest

from flugmid import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LINEAR = CASES / "trim_range_linear.spice"

_loader = importlib.util.spec_from_file_location("study_trim_range", ROOT / "study/trim_range.py")
trim_range = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(trim_range)
StudyError = trim_range.StudyError

# 10 uA at code 0, 25 uA at code 15, so the end-point LSB is exactly 1 uA; every step is 0.875 uA but the
# one into code 8, which is 2.75 uA. All of these are exact in binary.
WIDE = [10 + 0.875 * code + (1.875 if code >= 8 else 0) for code in range(16)]
EVEN = [10.0 + code for code in range(16)]
M1 = [100.0 + 10 * code for code in range(16)]


def shifted(currents, offset):
    return [value + offset for value in currents]


# replica currents

@pytest.mark.parametrize("currents, message", [
    (WIDE[:7] + [WIDE[6]] + WIDE[8:], "does not rise into code 7"),
    (WIDE[:8] + [WIDE[7] - 0.1] + WIDE[9:], "does not rise into code 8"),
    (WIDE[:5] + [math.nan] + WIDE[6:], "finite"),
    (WIDE[:15] + [math.inf], "finite"),
    (WIDE[:15], "needs 16"),
    (WIDE + [26.0], "needs 16"),
    ([0.0] + WIDE[1:], "above zero"),
    ([-1.0] + WIDE[1:], "above zero"),
    (WIDE[:3] + ["1.2.3"] + WIDE[4:], "not currents"),
    (WIDE[:3] + [None] + WIDE[4:], "not currents"),
], ids=["flat", "falling", "nan", "inf", "short", "long", "zero", "negative", "garbled", "missing"])
def test_replica_refuses_bad_currents(currents, message):
    with pytest.raises(StudyError, match=message):
        trim_range.replica(currents)
    with pytest.raises(StudyError):
        trim_range.span(currents)
    with pytest.raises(StudyError):
        trim_range.steps(currents)


def test_span_lsb_and_steps_by_hand():
    assert trim_range.span(WIDE) == 2.5
    assert trim_range.lsb(WIDE) == 1.0
    assert trim_range.steps(WIDE) == [0.875] * 7 + [2.75] + [0.875] * 7
    assert trim_range.steps(EVEN) == [1.0] * 15


# widest step

@pytest.mark.parametrize("step_list, code, value", [
    ([1.5] + [1.0] * 14, 1, 1.5),
    ([1.0] * 14 + [1.5], 15, 1.5),
    ([1.2] + [1.0] * 13 + [1.5], 15, 1.5),
    ([1.5] + [1.0] * 13 + [1.2], 1, 1.5),
    ([1.0] * 7 + [2.75] + [1.0] * 7, 8, 2.75),
    ([1.5] + [1.0] * 13 + [1.5], 1, 1.5),
], ids=["first", "last", "last_of_two", "first_of_two", "middle", "tie"])
def test_widest_step(step_list, code, value):
    assert trim_range.widest(step_list) == (code, value)


@pytest.mark.parametrize("step_list", [[1.0] * 14, [1.0] * 16, [1.0] * 14 + [math.nan], [1.0] * 14 + [math.inf]],
                         ids=["short", "long", "nan", "inf"])
def test_widest_refuses_bad_steps(step_list):
    with pytest.raises(StudyError):
        trim_range.widest(step_list)


# calibration of one sample

def test_exactly_one_lsb_above_the_target_is_inside():
    landing = trim_range.land(WIDE, 17.875)
    assert (landing.code, landing.above_lsb, landing.high, landing.outside) == (8, 1.0, False, False)
    assert landing.step_lsb == 2.75


def test_just_past_one_lsb_is_outside():
    landing = trim_range.land(WIDE, 17.875 - 2 ** -20)
    assert landing.code == 8
    assert landing.above_lsb > 1
    assert landing.outside


def test_exactly_at_the_target():
    landing = trim_range.land(WIDE, WIDE[8])
    assert (landing.code, landing.above_lsb, landing.outside) == (8, 0.0, False)
    landing = trim_range.land(WIDE, WIDE[7])
    assert (landing.code, landing.above_lsb, landing.step_lsb) == (7, 0.0, 0.875)


def test_top_code_exactly_at_the_target_and_just_below():
    landing = trim_range.land(WIDE, 25.0)
    assert (landing.code, landing.above_lsb, landing.outside) == (15, 0.0, False)
    landing = trim_range.land(WIDE, 25.0 + 2 ** -20)
    assert (landing.code, landing.above_lsb, landing.step_lsb, landing.high) == (None, None, None, False)
    assert landing.outside


def test_above_the_target_at_code_0():
    # within one LSB the die still lands inside; it is counted as high all the same
    landing = trim_range.land(WIDE, 9.5)
    assert (landing.code, landing.above_lsb, landing.high, landing.outside, landing.step_lsb) == \
        (0, 0.5, True, False, None)
    landing = trim_range.land(WIDE, 8.75)
    assert (landing.code, landing.above_lsb, landing.high, landing.outside) == (0, 1.25, True, True)


def test_code_0_exactly_at_the_target_is_not_high():
    landing = trim_range.land(WIDE, 10.0)
    assert (landing.code, landing.high, landing.outside) == (0, False, False)


@pytest.mark.parametrize("target", [0.0, -1.0, math.nan, math.inf, "17", None])
def test_land_refuses_a_bad_target(target):
    with pytest.raises(StudyError, match="a target of"):
        trim_range.land(WIDE, target)


def test_land_refuses_a_falling_replica():
    with pytest.raises(StudyError, match="does not rise"):
        trim_range.land(WIDE[:8] + [WIDE[7]] + WIDE[9:], 17.0)


# picks over corners and samples

@pytest.mark.parametrize("values, low, high", [
    ({"tt": 1.2, "ss": 1.5, "ff": 1.1}, ("ff", 1.1), ("ss", 1.5)),
    ({"ff": 1.1, "tt": 1.2, "ss": 1.5}, ("ff", 1.1), ("ss", 1.5)),
    ({"ss": 1.5, "tt": 1.2, "ff": 1.1}, ("ff", 1.1), ("ss", 1.5)),
    ({"tt": 1.2, "ss": 1.2}, ("tt", 1.2), ("tt", 1.2)),
], ids=["middle", "least_first", "greatest_first", "tie"])
def test_smallest_and_largest(values, low, high):
    assert trim_range.smallest(values) == low
    assert trim_range.largest(values) == high


@pytest.mark.parametrize("values", [{}, {"tt": math.nan}, {"tt": 1.0, "ss": math.inf}, {"tt": "1.0"},
                                    {"tt": None}], ids=["empty", "nan", "inf", "text", "missing"])
def test_picks_refuse_bad_values(values):
    with pytest.raises(StudyError):
        trim_range.smallest(values)
    with pytest.raises(StudyError):
        trim_range.largest(values)


@pytest.mark.parametrize("values", [{"ss": 20.0, "tt": 25.0, "ff": 30.0}, {"ff": 30.0, "tt": 25.0, "ss": 20.0}],
                         ids=["least_first", "greatest_first"])
def test_corner_spread(values):
    assert trim_range.corner_spread(values) == (1.5, "ss", "ff")


def test_corner_spread_refuses_a_current_of_zero():
    with pytest.raises(StudyError, match="reach 0.0 at ss"):
        trim_range.corner_spread({"tt": 1.0, "ss": 0.0})


def test_spread_and_range_by_hand():
    assert trim_range.spread([1.0, 2.0, 3.0]) == 0.5
    low, high = trim_range.about_mean([9.0, 11.0, 10.0])
    assert low == pytest.approx(-0.1, abs=1e-15)
    assert high == pytest.approx(0.1, abs=1e-15)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan], [1.0, math.inf], [-1.0, 0.5]],
                         ids=["one", "none", "nan", "inf", "negative_mean"])
def test_spread_refuses_bad_values(values):
    with pytest.raises(StudyError):
        trim_range.spread(values)
    with pytest.raises(StudyError):
        trim_range.about_mean(values)


# span needed and target window

def test_span_needed_by_hand():
    assert trim_range.span_needed(1.2, 0.05) == pytest.approx(1.2 * 1.15 / 0.85, rel=1e-15)
    assert trim_range.span_needed(1.0, 0.0) == 1.0


@pytest.mark.parametrize("ratio, sigma", [(1.2, 1 / 3), (1.2, 0.4), (1.2, -0.01), (1.2, math.nan),
                                          (0.9, 0.05), (math.inf, 0.05)],
                         ids=["three_sigma_at_one", "past_one", "negative", "nan", "ratio_below_one", "inf"])
def test_span_needed_refuses(ratio, sigma):
    with pytest.raises(StudyError):
        trim_range.span_needed(ratio, sigma)


@pytest.mark.parametrize("ends", [
    {"tt": (20.0, 32.0), "ss": (18.0, 29.0), "ff": (22.0, 35.0)},
    {"ff": (22.0, 35.0), "tt": (20.0, 32.0), "ss": (18.0, 29.0)},
    {"ss": (18.0, 29.0), "ff": (22.0, 35.0), "tt": (20.0, 32.0)},
], ids=["middle", "tightest_last", "tightest_first"])
def test_window_by_hand(ends):
    limits = trim_range.window(ends, 0.02)
    high, low = 29.0 * 0.94, 22.0 * 1.06
    assert limits.ratio == pytest.approx(high / low, rel=1e-15)
    assert limits.target == pytest.approx(math.sqrt(high * low), rel=1e-15)
    assert (limits.top_corner, limits.bottom_corner) == ("ss", "ff")


def test_window_below_one_and_at_zero_sigma():
    limits = trim_range.window({"tt": (20.0, 24.0), "ss": (22.0, 30.0)}, 0.05)
    assert limits.ratio == pytest.approx(24 * 0.85 / (22 * 1.15), rel=1e-15)
    assert limits.ratio < 1
    limits = trim_range.window({"tt": (20.0, 32.0)}, 0.0)
    assert (limits.ratio, limits.target) == (1.6, math.sqrt(640.0))


@pytest.mark.parametrize("ends, sigma", [({}, 0.02), ({"tt": (20.0,)}, 0.02), ({"tt": (20.0, math.nan)}, 0.02),
                                         ({"tt": (20.0, 30.0)}, 0.4), ({"tt": (0.0, 30.0)}, 0.02)],
                         ids=["empty", "one_end", "nan", "sigma", "zero"])
def test_window_refuses(ends, sigma):
    with pytest.raises(StudyError):
        trim_range.window(ends, sigma)


# one corner's samples

def sample(currents, m1=M1):
    return trim_range.Sample(list(currents), list(m1))


def test_summary_of_hand_made_samples():
    # seed 1 lands 1 LSB above on code 8, seed 2 at code 0 0.125 LSB above, seed 3 nowhere,
    # seed 4 at code 0 1.625 LSB above
    samples = {1: sample(WIDE), 2: sample(shifted(WIDE, 8)), 3: sample(shifted(WIDE, -8)),
               4: sample(shifted(WIDE, 9.5), shifted(M1, 20))}
    row = trim_range.summarise(samples, 17.875, "tt")
    assert (row.missed, row.high, row.outside, row.calibrated) == (1, 2, 2, 3)
    calibrated = [180.0, 100.0, 120.0]
    assert row.m1_sigma == pytest.approx(statistics.stdev(calibrated) / statistics.fmean(calibrated), rel=1e-15)
    mean = statistics.fmean(calibrated)
    assert row.m1_range == pytest.approx((100 / mean - 1, 180 / mean - 1), rel=1e-15)
    middle = [WIDE[8], WIDE[8] + 8, WIDE[8] - 8, WIDE[8] + 9.5]
    assert row.sigma == pytest.approx(statistics.stdev(middle) / statistics.fmean(middle), rel=1e-15)
    assert row.widest == (2.75, 1, 8)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["wide_first", "wide_last"])
def test_summary_widest_landed_step_in_either_order(order):
    # both land on code 8 at 17.875 uA, by a step of 2.75 LSB and of 1 LSB
    currents = dict(zip(order, (WIDE, EVEN)))
    row = trim_range.summarise({seed: sample(currents[seed]) for seed in sorted(currents)}, 17.875, "tt")
    assert row.widest == (2.75, order[0], 8)
    assert row.outside == 0


def test_summary_with_no_step_landed_on():
    # both land on code 0, 1 and 2 LSB above
    row = trim_range.summarise({1: sample(WIDE), 2: sample(shifted(WIDE, 1))}, 9.0, "tt")
    assert row.widest is None
    assert (row.high, row.outside) == (2, 1)


@pytest.mark.parametrize("offsets", [(-8, -8, -8), (0, -8, -8)], ids=["none", "one"])
def test_summary_with_fewer_than_two_calibrated_has_no_m1_spread(offsets):
    samples = {seed: sample(shifted(WIDE, offset)) for seed, offset in enumerate(offsets, 1)}
    row = trim_range.summarise(samples, 17.875, "tt")
    assert (row.m1_sigma, row.m1_range, row.calibrated) == (None, None, 3 - offsets.count(-8))


def test_summary_refuses_no_samples_and_bad_m1():
    with pytest.raises(StudyError, match="no samples"):
        trim_range.summarise({}, 17.875, "tt")
    with pytest.raises(StudyError, match="tt seed 2 M1"):
        trim_range.summarise({1: sample(WIDE), 2: sample(WIDE, M1[:8] + [math.nan] + M1[9:])}, 17.875, "tt")


# printed figures

def printed(replica=EVEN, m1=M1):
    lines = ["Circuit: * osi_lna trim range", "No. of Data Rows : 1"]
    for code in range(16):
        lines += [f"replica_ua_c{code} = {replica[code]:.10e}", f"m1_ua_c{code} = {m1[code]:.10e}"]
    return "\n".join(lines) + "\n"


def test_read_figures():
    figures = trim_range.read_figures(printed(), trim_range.names())
    assert trim_range.sample(figures) == sample(EVEN)


@pytest.mark.parametrize("old, new, message", [
    ("replica_ua_c3 = 1.3000000000e+01", "replica_ua_c3 = 1.3.0", "not a number"),
    ("replica_ua_c3 = 1.3000000000e+01", "replica_ua_c3 = 13 uA", "not a number"),
    ("replica_ua_c3 = 1.3000000000e+01", "replica_ua_c3 =", "not a number"),
    ("replica_ua_c3 = 1.3000000000e+01", "replica_ua_c3 = nan", "not a finite number"),
    ("m1_ua_c15 = 2.5000000000e+02", "m1_ua_c15 = inf", "not a finite number"),
    ("replica_ua_c3 = 1.3000000000e+01\n", "", "no replica_ua_c3"),
    ("m1_ua_c15 = 2.5000000000e+02\n", "m1_ua_c15 = 2.5000000000e+02\nm1_ua_c15 = 2.5e+02\n", "printed twice"),
], ids=["two_points", "unit", "empty", "nan", "inf", "missing", "twice"])
def test_read_figures_refuses(old, new, message):
    text = printed()
    assert old in text
    with pytest.raises(StudyError, match=message):
        trim_range.read_figures(text.replace(old, new), trim_range.names())


# decks and runs

@pytest.fixture(scope="module")
def block_spec():
    return trim_range.spec.load("specs/osi_lna.yaml", root=ROOT)


def corner(block_spec, name):
    return next(entry for entry in block_spec.corners if entry.name == name)


def test_deck_with_and_without_mismatch(block_spec):
    nominal = trim_range.deck(LINEAR, corner(block_spec, "ss_bcs"), 0, block_spec)
    assert "_mismatch" not in nominal and ".option seed" not in nominal
    assert re.search(r"^\.lib \S+/cornerRES\.lib res_bcs$", nominal, re.M)
    drawn = trim_range.deck(LINEAR, corner(block_spec, "ss_bcs"), 7, block_spec)
    for section in ("mos_ss_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch", "hbt_typ_mismatch"):
        assert section in drawn
    assert re.search(r"^\.option seed=7$", drawn, re.M)
    assert drawn.count("\nop\n") == 16
    assert f".include {LINEAR.resolve()}\n" in drawn
    # code 5 sets bits 0 and 2
    code5 = drawn.split("print replica_ua_c4 m1_ua_c4\n")[1].split("op\n")[0].split()
    assert code5 == ["alter", "vtrim0", "dc=1.2", "alter", "vtrim1", "dc=0", "alter", "vtrim2", "dc=1.2",
                     "alter", "vtrim3", "dc=0"]


def test_a_failed_run_stops_the_study(monkeypatch, tmp_path):
    def run(text, folder, want=()):
        if Path(folder).name == "4":
            raise ngspice.SimulationError(f"ngspice failed in {folder}")
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text(printed())
        return {}
    monkeypatch.setattr(trim_range.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(tmp_path / "4"))):
        trim_range.simulate([(tmp_path / str(index), "") for index in range(9)])


def test_a_garbled_figure_stops_the_study(monkeypatch, tmp_path):
    def run(text, folder, want=()):
        Path(folder).mkdir(parents=True, exist_ok=True)
        log = printed()
        if Path(folder).name == "2":
            log = log.replace("m1_ua_c9 = 1.9000000000e+02", "m1_ua_c9 = 1.9.0e+02")
        (Path(folder) / "run.log").write_text(log)
        return {}
    monkeypatch.setattr(trim_range.ngspice, "run", run)
    with pytest.raises(StudyError, match=re.escape(f"{tmp_path / '2'}: m1_ua_c9: '1.9.0e+02' is not a number")):
        trim_range.simulate([(tmp_path / str(index), "") for index in range(4)])
    assert len(trim_range.simulate([(tmp_path / str(index), "") for index in (0, 1)])) == 2


def test_subckt_refuses_a_missing_file_or_subcircuit(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        trim_range.subckt(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(LINEAR.read_text().replace("osi_lna", "pair"))
    with pytest.raises(StudyError, match="no osi_lna subcircuit"):
        trim_range.subckt(other)
    unended = tmp_path / "unended.spice"
    unended.write_text(LINEAR.read_text().replace(".ends osi_lna", ""))
    with pytest.raises(StudyError, match="no osi_lna subcircuit"):
        trim_range.subckt(unended)


@pytest.mark.parametrize("extra", [["--samples", "1"], ["--samples", "201"], ["--target", "0"], ["--target", "nan"],
                                   ["--target", "x"], ["--mismatch-corners", "tt", "tt"],
                                   ["--mismatch-corners", "nokit"]],
                         ids=["one_sample", "many_samples", "zero_target", "nan_target", "garbled_target",
                              "twice", "unknown_corner"])
def test_command_line_refusals(extra, tmp_path):
    with pytest.raises(SystemExit) as stopped:
        trim_range.main(["--netlist", str(LINEAR), "--out", str(tmp_path), *extra])
    assert stopped.value.code == 2


def test_command_line_needs_a_netlist(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        trim_range.main(["--out", str(tmp_path)])
    assert stopped.value.code == 2


# on the stand-in: 20 uA + 0.6 uA a weight with the MSB weighing 9, so the end-point LSB is 0.64 uA,
# every step 0.9375 LSB but the one into code 8 (1.875 LSB), and M1 is 400 uA + 20 uA a code

def study(tmp_path, capsys, netlist=LINEAR, *extra):
    status = trim_range.main(["--netlist", str(netlist), "--samples", "2", "--mismatch-corners", "tt", "ff_wcs",
                              "--out", str(tmp_path / "out"), *extra])
    out, err = capsys.readouterr()
    return status, out, err


def stand_in_at(tmp_path, capsys, block_spec, given):
    status, out, err = study(tmp_path, capsys, LINEAR, *given)
    assert status == 0, err
    rows = [line.split() for line in out.splitlines()]
    nominal = [row for row in rows if row and row[0] in [entry.name for entry in block_spec.corners]][:7]
    assert [row[0] for row in nominal] == [entry.name for entry in block_spec.corners]
    for row in nominal:
        assert row[1:] == ["20.000", "29.600", "1.4800", "0.938", "0.938", "1.875", "8", "400.00", "700.00"]
    assert "replica at code 8: 25.400 uA (tt) to 25.400 uA (tt), corner spread 1.0000" in out
    assert "largest replica sigma/mean at code 8: 0.000 % (tt)" in out
    assert "span needed, corner spread x (1 + 3 sigma)/(1 - 3 sigma): 1.0000" in out
    assert "smallest span reached: 1.4800 (tt)" in out
    assert "target window: 1.4800, three sigma either way at every corner" in out
    assert "geometric middle 24.331 uA" in out
    # 28.8 uA lands on code 14 (29.0 uA), 0.3125 LSB above, by a step of 0.9375 LSB
    for name in ("tt", "ff_wcs"):
        assert [name, "0.000", "0", "0", "0", "0.000", "+0.00", "+0.00", "0.938", "(seed", "1,", "code", "14)"] \
            in rows
    for folder in ("nominal/tt", "nominal/ss_bcs", "mismatch/tt/seed_1", "mismatch/ff_wcs/seed_2"):
        assert (tmp_path / "out" / folder / "run.log").is_file()
    return out



def test_stand_in_at_a_given_target(tmp_path, capsys, block_spec):
    out = stand_in_at(tmp_path, capsys, block_spec, ["--target", "28.8"])
    assert "calibrated to 28.800 uA (--target)" in out


def test_stand_in_at_the_spec_target(tmp_path, capsys, block_spec, monkeypatch):
    # the stand-in's range is that of the 1/24 replica, so the spec it reads carries that replica's target
    load = trim_range.spec.load
    monkeypatch.setattr(trim_range.spec, "load",
                        lambda *args, **kwargs: dataclasses.replace(load(*args, **kwargs), replica_target_ua=28.8))
    out = stand_in_at(tmp_path, capsys, block_spec, [])
    assert "calibrated to 28.800 uA (test.replica_target_ua)" in out


def test_stand_in_past_code_15(tmp_path, capsys):
    status, out, err = study(tmp_path, capsys, LINEAR, "--target", "29.7")
    assert status == 1
    assert "calibrated to 29.700 uA (--target)" in out
    assert ["tt", "0.000", "2", "0", "2", "-", "-", "-", "none"] in [line.split() for line in out.splitlines()]
    assert err == "trim_range: too few samples reach the target for a calibrated M1 spread at tt (0 of 2)," \
                  " ff_wcs (0 of 2)\n"


def test_stand_in_whose_replica_falls(tmp_path, capsys):
    # an MSB weighing 7 gives code 8 the current of code 7
    netlist = tmp_path / "flat.spice"
    netlist.write_text(LINEAR.read_text().replace("9 * v(TRIM3)", "7 * v(TRIM3)"))
    status, out, err = study(tmp_path, capsys, netlist)
    assert status == 1
    assert out == ""
    assert err.startswith("trim_range: tt replica: the current does not rise into code 8")


def test_stand_in_that_ngspice_refuses(tmp_path, capsys):
    status, out, err = study(tmp_path, capsys, CASES / "trim_range_unknown_subckt.spice")
    assert status == 1
    assert out == ""
    assert err.startswith("trim_range: ngspice failed in ")
