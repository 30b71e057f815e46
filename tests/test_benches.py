"""Rendering of the testbench decks from benches/ and the spec."""
import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, benches

ROOT = Path(__file__).resolve().parents[1]


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_every_deck_shares_the_source(block_spec):
    for name in benches.DECKS:
        text = benches.render(name, block_spec)
        assert text.startswith(f"* {block_spec.cell} "), name
        assert lines_of(text, "cload") == ["cload1 outp 0 20f", "cload2 outn 0 20f"], name
        assert lines_of(text, "ebal") == ["ebalp inpx 0 port 0 0.7071067812", "ebaln innx 0 port 0 -0.7071067812"]
        assert lines_of(text, "vdd ") == ["vdd vdd 0 {vdd}"], name


def test_source_and_load_follow_the_spec(block_spec):
    other = dataclasses.replace(block_spec, source_ohm=75.0, load_ff=30.0)
    for name in ("op", "sp", "tone"):
        text = benches.render(name, other)
        assert "cload1 outp 0 30f" in text
        assert "ebalp inpx 0 port 0 0.5773502692" in text
    assert "rsrc src port 75" in benches.render("tone", other)
    assert "portnum 1 z0 75" in benches.render("sp", other)


@pytest.mark.parametrize("code, levels", [(8, ["0", "0", "0", "{vdd}"]), (1, ["{vdd}", "0", "0", "0"]),
                                          (6, ["0", "{vdd}", "{vdd}", "0"])])
def test_trim_word(block_spec, code, levels):
    text = benches.source(block_spec).trim(code)
    assert [line.split()[3] for line in lines_of(text, "vtrim")] == levels
    assert f"* trim word {code:04b}" in text


CALIBRATED = ("op", "ac", "drift", "sp", "tone", "tone_sample", "slope", "slope_sample")


@pytest.mark.parametrize("name", CALIBRATED)
def test_every_bench_but_trim_calibrates_before_its_analysis(block_spec, name):
    text = benches.render(name, block_spec)
    control = text.partition(".control")[2]
    search, _, analysis = control.partition("* the code held at the deck's own temperature and supply")
    assert analysis, name
    # four bit trials at the test condition against the spec's target, then the deck's own point restored
    assert search.count("\nop\n") == (6 if name == "op" else 4), name
    amps = f"{block_spec.replica_target_ua * 1e-6:.10g}"
    assert lines_of(search, "if i(virep) >=") == [f"if i(virep) >= {amps}"] * 4, name
    assert lines_of(search, "option temp=") == ["option temp=27"]
    assert "alter vdd dc=1.2" in search
    assert lines_of(analysis, "option temp=")[0] == "option temp=$deck_temp"
    assert lines_of(analysis, "alter vtrim")[:4] == [f"alter vtrim{bit} dc=$&level" for bit in range(4)]
    assert "reset" not in control.split()


@pytest.mark.parametrize("target, amps", [(31.25, "3.125e-05"), (28.81234, "2.881234e-05")])
def test_target_follows_the_spec(block_spec, target, amps):
    text = benches.render("op", dataclasses.replace(block_spec, replica_target_ua=target))
    assert lines_of(text, "if i(virep) >=") == [f"if i(virep) >= {amps}"] * 4
    assert f"let bias_err_lsb = (replica_ua - {target}) / step_ua" in text


def test_drift_moves_the_held_bits_to_the_high_supply(block_spec):
    text = benches.render("drift", block_spec).partition("* hot, high supply")[2]
    assert lines_of(text, "let level") == [f"let level = $trim_bit{bit} * 1.32" for bit in range(4)]


def test_trim_bench_steps_through_every_code(block_spec):
    text = benches.render("trim", block_spec)
    assert "* calibration" not in text.lower()
    codes = text.partition(".control")[2].split("\nop\n")[:-1]
    assert len(codes) == 16
    for code, block in enumerate(codes):
        levels = ["1.2" if code >> bit & 1 else "0" for bit in range(4)]
        assert lines_of(block.rpartition("* code")[2], "alter vtrim") == [
            f"alter vtrim{bit} dc={level}" for bit, level in enumerate(levels)], code


def test_peak_of_a_tone():
    # -25 dBm available from 50 ohm: V = sqrt(8 R P)
    assert float(benches.TonePlan.peak_v(-25, "50")) == pytest.approx(math.sqrt(8 * 50 * 10 ** -5.5))


def test_sweep_points():
    sweep = benches.Sweep(0.5e9, 6e9)
    assert sweep.points == 551
    assert (sweep.index(0.5e9), sweep.index(0.9e9), sweep.index(2e9), sweep.index(6e9)) == (0, 40, 150, 550)


@pytest.mark.parametrize("hz", [0.905e9, 0.49e9, 6.01e9])
def test_frequency_off_the_sweep_is_refused(hz):
    with pytest.raises(FlugmidError, match="is not a point of the sweep"):
        benches.Sweep(0.5e9, 6e9).index(hz)


# the rows' frequencies lie on the decks' sweeps: S11 over the band, NF at 2 GHz, gain at 2 and 2.7 GHz and the
# wide flatness up to 4.5 GHz
def test_decks_sweep_what_their_rows_read(block_spec):
    sp = benches.DECKS["sp"][1]["sp"]
    assert (sp.index(0.9e9), sp.index(sp.noise_hz), sp.index(2.7e9)) == (0, 110, 180)
    ac = benches.DECKS["ac"][1]["ac"]
    assert (ac.index(2e9), ac.index(2.7e9), ac.index(4.5e9)) == (0, 70, 250)
    assert "ac lin 251 2000000000 4500000000" in benches.render("ac", block_spec)


def test_band_off_the_sweep_is_refused(block_spec):
    other = dataclasses.replace(block_spec, band_ghz=(0.905, 2.7))
    with pytest.raises(FlugmidError, match=r"9.05e\+08 Hz is not a point"):
        benches.render("sp", other)


def test_unknown_bench_is_refused(block_spec):
    with pytest.raises(FlugmidError, match="no bench named 'noise'"):
        benches.render("noise", block_spec)


def test_missing_and_garbled_templates_are_refused(block_spec, tmp_path):
    folder = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", folder)
    (folder / "source.j2").unlink()
    with pytest.raises(FlugmidError, match="source.j2: no such file"):
        benches.render("op", block_spec, folder)

    shutil.copy(ROOT / "benches/source.j2", folder)
    (folder / "ac.sp.j2").write_text("* title\n{% if %}\n")
    with pytest.raises(FlugmidError, match=r"ac.sp.j2: line 2"):
        benches.render("ac", block_spec, folder)


def test_command_writes_every_deck(flugmid, tmp_path):
    result = flugmid("benches", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.sp" for name in benches.DECKS)


def test_command_refuses_a_garbled_spec(flugmid, tmp_path):
    assert_rejected(flugmid("benches", "--spec", "tests/cases/spec_garbled.yaml", "--out", tmp_path))
