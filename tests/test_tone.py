"""flugmid.tone on waveforms written by the tests, with known amplitudes at every product."""
import math
import re

import numpy as np
import pytest

from flugmid import FlugmidError, tone

F1, F2 = 1.99e9, 2.01e9
START, STOP, STEP = 20e-9, 70e-9, 24.4e-12
SLACK = tone.TIME_SLACK * STEP
PIN = -25.0

PLAN = {"f1_hz": F1, "f2_hz": F2, "source_ohm": 50}
LEVEL = tone.Level(PIN, "tone_1.txt", START, STOP, STEP)
FIGURES = (("iip3", (PIN,)), ("iip2", (PIN,)))


def plan_text(levels=(LEVEL,), figures=FIGURES, **values):
    lines = [f"{key} {value:.10g}" for key, value in (PLAN | values).items()]
    lines += [f"{name} {' '.join(f'{level:g}' for level in read)}" for name, read in figures]
    lines += [f"level {level.pin_dbm:g} {level.waveform} {level.start_s:.10g} {level.stop_s:.10g} {level.step_s:.10g}"
              for level in levels]
    return "\n".join(lines) + "\n"


def plan(**values):
    return tone.Plan(**(PLAN | values), levels=(LEVEL,), figures=FIGURES)


def read_window(path, level=LEVEL):
    return tone.read_waveform(path, level)


def grid():
    """Uneven time points from 0 to the window's end, none more than a step apart, as ngspice gives them."""
    spacing = np.random.default_rng(7).uniform(0.6, 1.0, size=int(2 * STOP / STEP)) * STEP
    times = np.concatenate([[0.0], np.cumsum(spacing)])
    return np.append(times[times < STOP - 0.1 * STEP], STOP)


def signal(times, lines):
    """Sum of cosines, each given as (frequency, peak amplitude, phase)."""
    return sum(amplitude * np.cos(2 * np.pi * frequency * times + phase) for frequency, amplitude, phase in lines)


def two_tone(times, tones=(0.1, 0.1), im3=(1e-4, 1e-4), im2=1e-6):
    return 0.05 + signal(times, [(F1, tones[0], 0.3), (F2, tones[1], 1.1), (2 * F1 - F2, im3[0], 2.0),
                                 (2 * F2 - F1, im3[1], -0.4), (F2 - F1, im2, 0.7), (2 * F1, 0.01, 0.2)])


def write_waveform(path, times, values):
    rows = [f" {time:.10e}  {value:.10e}" for time, value in zip(times, values)]
    path.write_text("\n".join([" time              vout", *rows]) + "\n")
    return path


def write_run(folder, waveforms, figures=None):
    """A run folder with a plan and one waveform for each level, 10 dB apart from -25 dBm down.

    Without figures the first level gives IIP3 and IIP2 and the first two the slopes."""
    levels = [tone.Level(PIN - 10 * index, f"tone_{index + 1}.txt", START, STOP, STEP) for index in range(len(waveforms))]
    if figures is None:
        figures = FIGURES
        if len(levels) > 1:
            pair = (levels[1].pin_dbm, levels[0].pin_dbm)
            figures += (("im3_slope", pair), ("im2_slope", pair))
    (folder / tone.PLAN).write_text(plan_text(levels=levels, figures=figures))
    for level, (times, values) in zip(levels, waveforms):
        write_waveform(folder / level.waveform, times, values)
    return folder


def figures(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def window_of(times, values):
    inside = (times >= START - SLACK) & (times <= STOP + SLACK)
    return times[inside], values[inside]


# amplitudes

def test_every_product_is_read_back():
    times = grid()
    frequencies = [frequency for frequency in tone.products(F1, F2) if frequency]
    rng = np.random.default_rng(11)
    chosen = [(frequency, rng.uniform(1e-6, 1e-1), rng.uniform(-np.pi, np.pi)) for frequency in frequencies]
    found = tone.amplitudes(*window_of(times, 0.3 + signal(times, chosen)), [0.0, *frequencies])
    assert found[0.0] == pytest.approx(0.3, rel=1e-9)
    for frequency, amplitude, _ in chosen:
        assert found[frequency] == pytest.approx(amplitude, rel=1e-6, abs=1e-12), frequency


def test_products_up_to_fourth_order():
    frequencies = tone.products(F1, F2)
    assert len(frequencies) == len({round(frequency) for frequency in frequencies})
    for frequency in (0, F2 - F1, 2 * F1 - F2, F1, F2, 2 * F2 - F1, 2 * F1, F1 + F2, 3 * F1 - F2,
                      3 * F2, 4 * F1, 2 * F1 + 2 * F2, 4 * F2):
        assert min(abs(known - frequency) for known in frequencies) < 1, frequency
    assert max(frequencies) == pytest.approx(4 * F2)
    for fifth in (3 * F1 - 2 * F2, 3 * F2 - 2 * F1):
        assert min(abs(known - fifth) for known in frequencies) > 1e6


def test_tone_and_product_amplitudes():
    times = grid()
    reading = tone.measure(*window_of(times, two_tone(times, (0.1, 0.08), (1e-4, 3e-4), 2e-6)), plan(), PIN)
    assert reading.fundamental_v == pytest.approx((0.1, 0.08), rel=1e-8)
    assert reading.im3_v == pytest.approx((1e-4, 3e-4), rel=1e-6)
    assert reading.im2_v == pytest.approx(2e-6, rel=1e-5)


# formulas (43) and (8) against hand values

def test_iip3_and_iip2_by_hand():
    times = grid()
    reading = tone.measure(*window_of(times, two_tone(times, (0.1, 0.1), (1e-4, 1e-4), 1e-6)), plan(), PIN)
    # -25 + (-20 + 80) / 2 and -25 + (-20 + 120), in dBm and dBV
    assert reading.iip3_dbm == pytest.approx(5.0, abs=1e-6)
    assert reading.iip2_dbm == pytest.approx(75.0, abs=1e-4)


# Each IM3 sideband is taken against its own tone. The worse side reads -25 + (-20 + 60) / 2 = -5 dBm and the
# other -25 + (20 log 0.08 + 80) / 2 = 1.02 dBm.
@pytest.mark.parametrize("tones, im3, side", [
    ((0.1, 0.08), (1e-3, 1e-4), "low"),
    ((0.08, 0.1), (1e-4, 1e-3), "high"),
])
def test_the_worse_sideband_in_either_order(tones, im3, side):
    times = grid()
    reading = tone.measure(*window_of(times, two_tone(times, tones, im3)), plan(), PIN)
    assert reading.iip3_side == side
    assert reading.iip3_dbm == pytest.approx(-5.0, abs=1e-5)


@pytest.mark.parametrize("tones", [(0.1, 0.01), (0.01, 0.1)])
def test_iip2_takes_the_weaker_tone(tones):
    times = grid()
    reading = tone.measure(*window_of(times, two_tone(times, tones, im2=1e-6)), plan(), PIN)
    # -25 + (-40 + 120)
    assert reading.iip2_dbm == pytest.approx(55.0, abs=1e-4)


def test_no_tone_is_refused():
    times = grid()
    with pytest.raises(FlugmidError, match="no tone"):
        tone.measure(*window_of(times, np.zeros_like(times)), plan(), PIN)


def test_a_window_too_short_for_the_products_is_refused():
    times = START + STEP * np.arange(21)
    with pytest.raises(FlugmidError, match="too short"):
        tone.measure(times, two_tone(times), plan(), PIN)


# the fit's floor

def test_floor_reads_a_line_between_the_products():
    times = grid()
    floor = (tone.FLOOR_MULTIPLES[2] * (F2 - F1), 3e-8, 0.4)
    reading = tone.measure(*window_of(times, two_tone(times) + signal(times, [floor])), plan(), PIN)
    # the uneven time points leave the line a little overlap with IM2's own sine and cosine
    assert reading.floor_v == pytest.approx(3e-8, rel=1e-3)
    assert reading.im2_v == pytest.approx(1e-6, rel=1e-4)
    assert reading.im2_over_floor_db == pytest.approx(20 * math.log10(1e-6 / 3e-8), abs=0.01)


@pytest.mark.parametrize("amplitudes", [(1e-8, 4e-8), (4e-8, 1e-8)])
def test_floor_is_the_largest_line_in_either_order(amplitudes):
    times = grid()
    lines = [(multiple * (F2 - F1), amplitude, 1.0)
             for multiple, amplitude in zip((tone.FLOOR_MULTIPLES[0], tone.FLOOR_MULTIPLES[-1]), amplitudes)]
    reading = tone.measure(*window_of(times, two_tone(times) + signal(times, lines)), plan(), PIN)
    assert reading.floor_v == pytest.approx(4e-8, rel=1e-3)


# The floor lies 40 dB under IM2 at -25 dBm and 10 dB under it at -35 dBm, so the figure is the 10 dB of the
# lower level whichever order the levels run in and whichever figure reads it.
@pytest.mark.parametrize("figures_read", [
    (("iip3", (PIN,)), ("iip2", (PIN,)), ("im2_slope", (PIN, -35.0))),
    (("iip3", (PIN,)), ("iip2", (-35.0,)), ("im3_slope", (-35.0, PIN))),
], ids=["slope", "iip2"])
@pytest.mark.parametrize("order", [1, -1])
def test_floor_figure_is_the_least_over_the_im2_levels(tmp_path, figures_read, order):
    times = grid()
    down = 10 ** (-10 / 20)
    floor = tone.FLOOR_MULTIPLES[1] * (F2 - F1)
    waveforms = [(times, two_tone(times, im2=1e-6) + signal(times, [(floor, 1e-8, 0.0)])),
                 (times, two_tone(times, (0.1 * down,) * 2, (1e-4 * down ** 3,) * 2, 1e-6 * down ** 2)
                  + signal(times, [(floor, 1e-7 / 10 ** 0.5, 0.0)]))]
    levels = [tone.Level(PIN, "tone_1.txt", START, STOP, STEP), tone.Level(-35.0, "tone_2.txt", START, STOP, STEP)]
    (tmp_path / tone.PLAN).write_text(plan_text(levels=levels[::order], figures=figures_read))
    for level, (times_of, values) in zip(levels, waveforms):
        write_waveform(tmp_path / level.waveform, times_of, values)
    read = figures(tone.evaluate(tmp_path))
    assert read["im2_floor_db"] == pytest.approx(10.0, abs=0.01)


def test_figures_come_from_the_levels_that_name_them(tmp_path):
    times = grid()
    down = 10 ** (-10 / 20)
    waveforms = [(times, two_tone(times, (0.1, 0.1), (1e-4, 1e-4), 1e-6)),
                 (times + START, two_tone(times, (0.1 * down,) * 2, (1e-5, 1e-5), 1e-6 * down ** 2))]
    levels = [tone.Level(PIN, "tone_1.txt", START, STOP, STEP),
              tone.Level(-35.0, "tone_2.txt", 2 * START, STOP + START, STEP)]
    figures_read = (("iip3", (PIN,)), ("iip2", (-35.0,)), ("im3_slope", (-35.0, PIN)))
    (tmp_path / tone.PLAN).write_text(plan_text(levels=levels, figures=figures_read))
    for level, (times_of, values) in zip(levels, waveforms):
        write_waveform(tmp_path / level.waveform, times_of, values)
    read = figures(tone.evaluate(tmp_path))
    # -25 + (-20 + 80) / 2, -35 + (-30 + 120) and (-100 + 120) / 10
    assert read == {"pin_dbm": PIN, "iip3_dbm": pytest.approx(5.0, abs=1e-5), "iip2_pin_dbm": -35.0,
                    "iip2_dbm": pytest.approx(75.0, abs=1e-4), "im3_slope": pytest.approx(2.0, abs=1e-5),
                    "im2_floor_db": read["im2_floor_db"]}


# slopes

def reading(pin, im3, im2=1e-6):
    return tone.Reading(pin, (0.1, 0.1), im3, im2, 0.0, "low", 0.0, 1e-12)


def test_slopes_of_a_third_and_a_second_order_product(tmp_path):
    times = grid()
    down = 10 ** (-10 / 20)
    folder = write_run(tmp_path, [(times, two_tone(times, (0.1, 0.1), (1e-4, 2e-4), 1e-6)),
                                  (times, two_tone(times, (0.1 * down, 0.1 * down),
                                                   (1e-4 * down ** 3, 2e-4 * down ** 3), 1e-6 * down ** 2))])
    read = figures(tone.evaluate(folder))
    assert read["im3_slope"] == pytest.approx(3.0, abs=1e-5)
    assert read["im2_slope"] == pytest.approx(2.0, abs=1e-4)
    assert read["pin_dbm"] == PIN


# The larger sideband at each level, on the same side or on the other. The larger falls 30 dB over the 10 dB
# step and the smaller 40 dB, so any other pair of sidebands gives 2.4, 4 or 4.6.
@pytest.mark.parametrize("first, second", [
    ((1e-3, 2e-3), (2e-3 * 10 ** -1.5, 1e-5)),
    ((2e-3, 1e-3), (1e-5, 2e-3 * 10 ** -1.5)),
    ((1e-3, 2e-3), (1e-5, 2e-3 * 10 ** -1.5)),
    ((2e-3, 1e-3), (2e-3 * 10 ** -1.5, 1e-5)),
])
def test_slope_takes_the_larger_sideband_at_each_level(first, second):
    im3, _ = tone.slopes(reading(-25, first), reading(-35, second))
    assert im3 == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("step, refused", [(1.0, False), (0.99, True), (-1.0, False), (-0.99, True)])
def test_levels_too_close_for_a_slope(step, refused):
    first, second = reading(-25, (1e-4, 1e-5)), reading(-25 + step, (1e-4, 1e-4))
    if refused:
        with pytest.raises(FlugmidError, match="too close"):
            tone.slopes(first, second)
    else:
        assert tone.slopes(first, second) == (0.0, 0.0)


# the plan

TWO_LEVELS = (LEVEL, tone.Level(-35.0, "tone_2.txt", 2 * START, 2 * START + STOP, STEP / 2))
ALL_FIGURES = (("iip3", (PIN,)), ("iip2", (-35.0,)), ("im3_slope", (-35.0, PIN)), ("im2_slope", (PIN, -35.0)))


def test_plan_is_read(tmp_path):
    path = tmp_path / tone.PLAN
    path.write_text(plan_text(levels=TWO_LEVELS, figures=ALL_FIGURES))
    assert tone.read_plan(path) == tone.Plan(**PLAN, levels=TWO_LEVELS, figures=ALL_FIGURES)


@pytest.mark.parametrize("text, expected", [
    (plan_text().replace("source_ohm", "# source_ohm"), "is not a plan line"),
    ("".join(line for line in plan_text().splitlines(True) if not line.startswith("source_ohm")), "no source_ohm"),
    (plan_text() + "f1_hz 1e9\n", "f1_hz is given twice"),
    (plan_text().replace("f2_hz 2010000000", "f2_hz 2.01 GHz"), "is not a plan line"),
    (plan_text().replace("f2_hz 2010000000", "f2_hz 2.01G"), "'2.01G' is not a number"),
    (plan_text().replace("tone_1.txt 2e-08 7e-08", "tone_1.txt 2e-08 nan"), "is not a finite number"),
    (plan_text().replace("level -25 tone_1.txt 2e-08 7e-08 2.44e-11", "level -25 tone_1.txt 2e-08 7e-08"),
     "is not a plan line"),
    (plan_text().replace("level -25 tone_1.txt 2e-08", "level -25 2e-08"), "is not a plan line"),
    (plan_text() + "level -25 tone_2.txt 2e-08 7e-08 2.44e-11\n", "level -25 dBm is given twice"),
    (plan_text(levels=()), "no level"),
    (plan_text(figures=()), "no figure"),
    (plan_text() + "iip2 -25\n", "iip2 is given twice"),
    (plan_text().replace("iip2 -25", "iip2 -25 -35"), "is not a plan line"),
    (plan_text().replace("iip2 -25", "im2_slope -25"), "is not a plan line"),
    (plan_text().replace("iip2 -25", "iip2 -35"), "iip2 reads -35 dBm, which no level line runs"),
    (plan_text(levels=TWO_LEVELS), "no figure reads the level of -35 dBm"),
    (plan_text().replace("iip2 -25", "ip2 -25"), "is not a plan line"),
    (plan_text(f1_hz=F2, f2_hz=F1), "0 < f1 < f2"),
    (plan_text(levels=(tone.Level(PIN, "tone_1.txt", STOP, STOP, STEP),)), "are not a window and a step"),
    (plan_text(levels=(tone.Level(PIN, "tone_1.txt", -1e-12, STOP, STEP),)), "are not a window and a step"),
    (plan_text(levels=(tone.Level(PIN, "tone_1.txt", START, STOP, 0.0),)), "are not a window and a step"),
    (plan_text(source_ohm=-50), "is not a resistance"),
    ("", "no f1_hz"),
], ids=["garbled", "missing key", "duplicate key", "three words", "unit suffix", "nan", "level without step",
        "level without file", "level twice", "no level", "no figure", "figure twice", "figure with two levels",
        "slope with one level", "figure of no level", "level of no figure", "unknown figure", "tones swapped",
        "empty window", "window before zero", "no step", "negative source", "empty"])
def test_bad_plan_is_refused(tmp_path, text, expected):
    path = tmp_path / tone.PLAN
    path.write_text(text)
    with pytest.raises(FlugmidError, match=expected):
        tone.read_plan(path)


def test_plan_may_start_at_zero(tmp_path):
    path = tmp_path / tone.PLAN
    path.write_text(plan_text(levels=(tone.Level(PIN, "tone_1.txt", 0.0, STOP, STEP),)))
    assert tone.read_plan(path).levels[0].start_s == 0.0


def test_missing_plan_is_refused(tmp_path):
    with pytest.raises(FlugmidError, match="the deck wrote no tone plan"):
        tone.read_plan(tmp_path / tone.PLAN)


# the waveform's time points, just inside and just past each limit

def cut_short(times, past):
    return np.append(times[:-1], STOP - (2 if past else 0.5) * SLACK)


def late_start(times, past):
    first = START + STEP * (1 + (2 if past else 0.5) * tone.TIME_SLACK)
    return np.sort(np.append(times[(times < START - SLACK) | (times > first)], first))


def early_end(times, past):
    # a point beyond the window's end, so that only the window's last point is wrong
    last = STOP - STEP * (1 + (2 if past else 0.5) * tone.TIME_SLACK)
    return np.append(times[times < last - 0.5 * STEP], [last, STOP + 0.5 * STEP])


def gap(times, past):
    middle = times[np.searchsorted(times, (START + STOP) / 2)]
    end = middle + STEP * (1 + (2 if past else 0.5) * tone.TIME_SLACK)
    return np.sort(np.append(times[(times <= middle) | (times > end)], end))


def too_few(times, past):
    # even steps just over the step, from half a step after the start to the end
    count = math.floor((STOP - START) / STEP) - (1 if past else 0)
    return np.linspace(START + 0.5 * STEP, STOP, count)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("change, expected", [
    (cut_short, "before the window's end"),
    (late_start, "the window starts late"),
    (early_end, "the window ends early"),
    (gap, "a gap of"),
    (too_few, "fewer than the"),
])
def test_waveform_limits(tmp_path, change, expected, past):
    times = change(grid(), past)
    path = write_waveform(tmp_path / "tone_1.txt", times, two_tone(times))
    if past:
        with pytest.raises(FlugmidError, match=expected):
            read_window(path)
    else:
        window, _ = read_window(path)
        assert window.size >= math.floor((STOP - START) / STEP)


# The first point of the window exactly on the late-start limit, written with every digit of the float, so
# the comparison meets the limit itself and not a rounded neighbour.
def test_window_starting_on_the_late_limit_is_read(tmp_path):
    first = START + STEP * (1 + tone.TIME_SLACK)
    times = np.sort(np.append(grid()[(grid() < START - SLACK) | (grid() > first)], first))
    path = tmp_path / "tone_1.txt"
    path.write_text("".join(f" {float(time)!r}  {float(value)!r}\n" for time, value in zip(times, two_tone(times))))
    window, _ = read_window(path)
    assert window[0] == first


def test_too_few_points_breaks_no_other_limit():
    times = too_few(grid(), True)
    assert np.diff(times).max() < STEP * (1 + tone.TIME_SLACK)
    assert times[0] < START + STEP and times[-1] == STOP


def test_window_is_cut_from_the_run(tmp_path):
    times = grid()
    values = two_tone(times)
    window, inside = read_window(write_waveform(tmp_path / "tone_1.txt", times, values))
    expected = window_of(times, values)
    assert window == pytest.approx(expected[0], rel=1e-9)
    assert inside == pytest.approx(expected[1], rel=1e-9)
    assert window[-1] == pytest.approx(STOP, rel=1e-9)


def waveform_text(times, values):
    return "".join(f" {time:.10e}  {value:.10e}\n" for time, value in zip(times, values))


@pytest.mark.parametrize("text, expected", [
    ("", "empty"),
    (" time              vout\n", "no time points"),
    (" time              vout\n 0.0  1.0  2.0\n", "is not a time and a value"),
    (" time              vout\n 0.0  abc\n", "is not a time and a value"),
    (" time              vout\n 0.0  nan\n", "is not a time and a value"),
    (" time              v(out)\n 0.0  1.0\n", "line 1: 'time              v(out)'"),
    (" 0.0  1.0\n\n 1e-9  1.0\n", "line 2"),
], ids=["empty", "header only", "three columns", "word", "nan", "other header", "blank line"])
def test_garbled_waveform_is_refused(tmp_path, text, expected):
    path = tmp_path / "tone_1.txt"
    path.write_text(text)
    with pytest.raises(FlugmidError, match=re.escape(expected)):
        read_window(path)


@pytest.mark.parametrize("change", [
    lambda times: np.concatenate([times[:100], times[99:]]),
    lambda times: np.concatenate([times[:100], times[101:102], times[100:101], times[102:]]),
], ids=["repeated", "swapped"])
def test_times_that_do_not_rise_are_refused(tmp_path, change):
    times = change(grid())
    path = write_waveform(tmp_path / "tone_1.txt", times, two_tone(times))
    with pytest.raises(FlugmidError, match="the times do not rise"):
        read_window(path)


def test_waveform_without_header_is_read(tmp_path):
    times = grid()
    path = tmp_path / "tone_1.txt"
    path.write_text(waveform_text(times, two_tone(times)))
    window, _ = read_window(path)
    assert window.size == window_of(times, times)[0].size


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(FlugmidError, match="ngspice wrote no waveform"):
        read_window(tmp_path / "tone_1.txt")


# the command

def test_main_prints_the_figures(tmp_path, capsys):
    times = grid()
    folder = write_run(tmp_path, [(times, two_tone(times, (0.1, 0.1), (1e-4, 1e-4), 1e-6))])
    assert tone.main([str(folder)]) == 0
    printed = figures(capsys.readouterr().out.splitlines())
    assert printed == {"pin_dbm": PIN, "iip3_dbm": pytest.approx(5.0, abs=1e-5), "iip2_pin_dbm": PIN,
                       "iip2_dbm": pytest.approx(75.0, abs=1e-4), "im2_floor_db": printed["im2_floor_db"]}
    assert printed["im2_floor_db"] > 60


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    times = grid()
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, [(times, two_tone(times))])))
    assert tone.main([]) == 0
    assert "iip3_dbm = " in capsys.readouterr().out


def refused(capsys, *texts):
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert captured.out == ""
    assert lines and all(line.startswith("flugmid: ") for line in lines), captured.err
    for text in texts:
        assert text in captured.err


@pytest.mark.parametrize("spoil, expected", [
    (lambda folder: (folder / tone.PLAN).unlink(), "the deck wrote no tone plan"),
    (lambda folder: (folder / "tone_2.txt").unlink(), "tone_2.txt: ngspice wrote no waveform"),
    (lambda folder: (folder / "tone_2.txt").write_text(""), "tone_2.txt: empty"),
    (lambda folder: (folder / tone.PLAN).write_text(plan_text() + "source_ohm 75\n"), "source_ohm is given twice"),
    (lambda folder: (folder / "tone_1.txt").write_text(
        "\n".join((folder / "tone_1.txt").read_text().splitlines()[:1000]) + "\n"), "before the window's end"),
], ids=["no plan", "no waveform", "empty waveform", "duplicate key", "cut short"])
def test_main_refuses(tmp_path, capsys, spoil, expected):
    times = grid()
    folder = write_run(tmp_path, [(times, two_tone(times)), (times, two_tone(times))])
    spoil(folder)
    assert tone.main([str(folder)]) == 2
    refused(capsys, expected)


def test_main_without_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tone.main([]) == 2
    refused(capsys, "SIGNOFF_DIR is not set")
