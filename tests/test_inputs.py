"""Bad specs, sizes files, corner lists and templates are refused, and nothing is written."""
from pathlib import Path

import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, spec

ROOT = Path(__file__).resolve().parents[1]

CASES = "tests/cases"
SPEC = "specs/osi_lna.yaml"
SIZES = "specs/osi_lna_sizes.yaml"

# case file: (spec, sizes, lines expected on stderr)
SPEC_AND_SIZES = {
    "spec_absent_corners": (f"{CASES}/spec_absent_corners.yaml", SIZES, [
        f"{CASES}/spec_absent_corners.yaml: corners: {CASES}/absent_corners.yaml: no such file"]),
    "spec_garbled": (f"{CASES}/spec_garbled.yaml", SIZES, [
        f"{CASES}/spec_garbled.yaml: line 5, column 8: not valid YAML"]),
    "spec_missing_key": (f"{CASES}/spec_missing_key.yaml", SIZES, [
        f"{CASES}/spec_missing_key.yaml: load_ff: missing"]),
    "spec_nokit": (f"{CASES}/spec_nokit.yaml", SIZES, [
        f"{CASES}/spec_nokit.yaml: kit: unknown kit 'nokit'"]),
    "spec_short_corners": (f"{CASES}/spec_short_corners.yaml", SIZES, [
        f"{CASES}/spec_short_corners.yaml: corners: {CASES}/corners_short.yaml: corners.ff_wcs:"]),
    "spec_test_outside": (f"{CASES}/spec_test_outside.yaml", SIZES, [
        f"{CASES}/spec_test_outside.yaml: test.vdd_v: 1.325 lies outside supply_v [1.08, 1.32]"]),
    "spec_target_zero": (f"{CASES}/spec_target_zero.yaml", SIZES, [
        f"{CASES}/spec_target_zero.yaml: test.replica_target_ua: 0 is not a current above 0 uA"]),
    "spec_unknown_key": (f"{CASES}/spec_unknown_key.yaml", SIZES, [
        f"{CASES}/spec_unknown_key.yaml: trim_width: unknown key"]),
    "corners_short": (f"{CASES}/spec_short_corners.yaml", SIZES, [
        f"{CASES}/corners_short.yaml: corners.ff_wcs: missing, but signoff/osi_lna.limits.toml has it",
        f"{CASES}/corners_short.yaml: corners.ss: signoff/osi_lna.limits.toml gives mos_ss res_wcs cap_wcs"]),
    "corners_unknown_section": (f"{CASES}/spec_unknown_section.yaml", SIZES, [
        f"{CASES}/corners_unknown_section.yaml: corners.tt.mos: 'mos_tf' is no section of cornerMOSlv.lib"]),
    "sizes_bad_ng": (SPEC, f"{CASES}/sizes_bad_ng.yaml", [
        f"{CASES}/sizes_bad_ng.yaml: devices.M1.ng: 0 is not a whole number of 1 or more"]),
    "sizes_below_limit": (SPEC, f"{CASES}/sizes_below_limit.yaml", [
        f"{CASES}/sizes_below_limit.yaml: devices.M1.l: 0.125 is below the kit's minimum 0.13 um"]),
    "sizes_duplicate": (SPEC, f"{CASES}/sizes_duplicate.yaml", [
        f"{CASES}/sizes_duplicate.yaml: line 6, column 3: not valid YAML (duplicate key 'M1')"]),
    "sizes_garbled": (SPEC, f"{CASES}/sizes_garbled.yaml", [
        f"{CASES}/sizes_garbled.yaml: line 6, column 5: not valid YAML"]),
    "sizes_missing_key": (SPEC, f"{CASES}/sizes_missing_key.yaml", [
        f"{CASES}/sizes_missing_key.yaml: devices.RL1.l: missing"]),
    "sizes_nokit": (SPEC, f"{CASES}/sizes_nokit.yaml", [
        f"{CASES}/sizes_nokit.yaml: kit: unknown kit 'nokit'"]),
    "sizes_off_grid": (SPEC, f"{CASES}/sizes_off_grid.yaml", [
        f"{CASES}/sizes_off_grid.yaml: devices.M1.w: 48.003 is off the 5 nm grid"]),
    "sizes_unknown_model": (SPEC, f"{CASES}/sizes_unknown_model.yaml", [
        f"{CASES}/sizes_unknown_model.yaml: devices.M1.model: 'sg13_lv_nfet' is not a device of ihp-sg13g2"]),
    "spec_absent": (f"{CASES}/absent_spec.yaml", SIZES, [f"{CASES}/absent_spec.yaml: no such file"]),
    "sizes_absent": (SPEC, f"{CASES}/absent_sizes.yaml", [f"{CASES}/absent_sizes.yaml: no such file"]),
}

# case file: (sizes, template, lines expected on stderr)
TEMPLATES = {
    "pair": (SIZES, f"{CASES}/pair.spice.j2", [
        f"{CASES}/pair.spice.j2: d.MA: no such device in {SIZES}",
        f"{SIZES}: devices.M1: not placed by {CASES}/pair.spice.j2"]),
    "pair_garbled": (f"{CASES}/sizes_pair.yaml", f"{CASES}/pair_garbled.spice.j2", [
        f"{CASES}/pair_garbled.spice.j2: line 3: unexpected '}}'"]),
    "pair_twice": (f"{CASES}/sizes_pair.yaml", f"{CASES}/pair_twice.spice.j2", [
        f"{CASES}/pair_twice.spice.j2: d.MA: placed 2 times"]),
    "pair_unknown": (f"{CASES}/sizes_pair.yaml", f"{CASES}/pair_unknown.spice.j2", [
        f"{CASES}/pair_unknown.spice.j2: d.MZ: no such device in {CASES}/sizes_pair.yaml"]),
    "sizes_pair_extra": (f"{CASES}/sizes_pair_extra.yaml", f"{CASES}/pair.spice.j2", [
        f"{CASES}/sizes_pair_extra.yaml: devices.MB: not placed by {CASES}/pair.spice.j2"]),
    "template_absent": (f"{CASES}/sizes_pair.yaml", f"{CASES}/absent.spice.j2", [
        f"{CASES}/absent.spice.j2: no such file"]),
}


def assert_nothing_written(folder):
    assert not folder.exists() or not any(folder.iterdir()), sorted(folder.iterdir())


@pytest.mark.parametrize("case", SPEC_AND_SIZES)
def test_spec_or_sizes_refused(case, flugmid, netlist_out):
    spec, sizes, expected = SPEC_AND_SIZES[case]
    assert_rejected(flugmid("check", "--spec", spec, "--sizes", sizes), *expected)
    assert_rejected(flugmid("netlist", "--spec", spec, "--sizes", sizes, "--out", netlist_out), *expected)
    assert_nothing_written(netlist_out.parent)


@pytest.mark.parametrize("case", TEMPLATES)
def test_template_refused(case, flugmid, netlist_out):
    sizes, template, expected = TEMPLATES[case]
    result = flugmid("netlist", "--spec", SPEC, "--sizes", sizes, "--template", template, "--out", netlist_out)
    assert_rejected(result, *expected)
    assert_nothing_written(netlist_out.parent)


def test_pair_template_places_each_device_once(flugmid, netlist_out):
    result = flugmid("netlist", "--spec", SPEC, "--sizes", f"{CASES}/sizes_pair.yaml",
                     "--template", f"{CASES}/pair.spice.j2", "--out", netlist_out)
    assert result.returncode == 0, result.stderr
    assert netlist_out.read_text().splitlines() == [
        "* pair: one device of each kind",
        f"* from {CASES}/sizes_pair.yaml",
        ".subckt pair A B VSS",
        "XMA A B VSS VSS sg13_lv_nmos w=48u l=0.13u ng=40",
        "XRA A B VSS rppd w=0.5u l=19u b=0",
        "XCA A B cap_cmim w=24u l=24u",
        ".ends pair",
    ]
    assert sorted(path.name for path in netlist_out.parent.iterdir()) == ["osi_lna.spice"]


# make stops at the first bad input and leaves no netlist behind
@pytest.mark.parametrize("option, expected", [
    (f"SPEC={CASES}/spec_garbled.yaml", f"flugmid: {CASES}/spec_garbled.yaml: line 5, column 8: not valid YAML"),
    (f"SIZES={CASES}/sizes_garbled.yaml", f"flugmid: {CASES}/sizes_garbled.yaml: line 6, column 5: not valid YAML"),
    (f"SIZES={CASES}/absent_sizes.yaml", f"No rule to make target '{CASES}/absent_sizes.yaml'"),
])
def test_make_stops_on_bad_input(option, expected, make, tmp_path):
    result = make("netlist", option, f"BUILD={tmp_path}")
    assert result.returncode != 0
    assert expected in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert_nothing_written(tmp_path / "netlist")


def test_spec_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert spec.load("specs/osi_lna.yaml", root=ROOT).corners == spec.load(ROOT / "specs/osi_lna.yaml", root=ROOT).corners
    with pytest.raises(FlugmidError, match="no such file"):
        spec.load("specs/osi_lna.yaml", root=tmp_path)
