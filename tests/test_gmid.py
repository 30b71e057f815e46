"""gm/ID tables: the look-up against direct ngspice operating points, its bounds, and damaged tables."""
import json
import math
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import assert_rejected
from flugmid import FlugmidError, gmid, ngspice
from flugmid.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
CHECK_DECK = ROOT / "tests/cases/gmid_op.sp"
PROBE = ROOT / "tests/cases/osi_lna_probe.sp"
FINGERS_DECK = ROOT / "tests/cases/gmid_fingers.sp"
KIT = load_kit("ihp-sg13g2")
NMOS, PMOS = KIT.NMOS, KIT.PMOS
QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "cgs_w", "cgd_w", "cgb_w", "cjd_w", "cjs_w", "sid_w")
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


@pytest.fixture(scope="session")
def tables():
    """The tables that make tables wrote; their absence fails every test that needs them."""
    folder = ROOT / os.environ.get("FLUGMID_TABLES", "build/gmid")
    missing = [str(gmid.table_path(folder, KIT.NAME, corner)) for corner in gmid.corners(KIT)
               if not gmid.table_path(folder, KIT.NAME, corner).is_file()]
    if missing:
        pytest.fail(f"no gm/ID table {', '.join(missing)}: run make tables first")
    return folder


def direct(folder, corner, temp, vgs, vds, vsb, length):
    """Both devices at one bias from their own deck, per unit width like the table."""
    header = [f".lib {KIT.corner_library('mos')} mos_{corner}", f".temp {temp}",
              f".param vgs_v={vgs} vds_v={vds} vsb_v={vsb} l_um={length}"]
    title, body = CHECK_DECK.read_text().split("\n", 1)
    figures = ngspice.run(title + "\n" + "\n".join(header) + "\n" + body, folder)
    width = gmid.WIDTH_UM * 1e-6
    result = {}
    for device, suffix in ((NMOS, "n"), (PMOS, "p")):
        values = {name: figures[f"{name.removesuffix('_w')}_{suffix}"] / width for name in QUANTITIES}
        values["cgg_w"] = values["cgs_w"] + values["cgd_w"] + values["cgb_w"]
        values["gm_id"] = values["gm_w"] / values["id_w"]
        values["gm_gds"] = values["gm_w"] / values["gds_w"]
        values["ft"] = values["gm_w"] / (2 * math.pi * values["cgg_w"])
        result[device] = values
    return result


def peak(tables, device, corner, temp, length, vds, vsb):
    table = gmid.open_table(KIT.NAME, corner, tables)
    axes = table.axes
    where = [list(axes[name]).index(value) for name, value in
             (("temperature_c", temp), ("length_um", length), ("vsb_v", vsb), ("vds_v", vds))]
    curves = table.curves(table.devices.index(device), *where)
    ratio = curves["gm_w"] / curves["id_w"]
    return ratio[gmid.branch(ratio)[0]]


# points off the 5 mV VGS grid
# The two corners run at different temperatures, so the table's temperature steps are checked too.
REGIONS = {"weak": (0.3013, 0.85, 1.0), "moderate": (0.5037, 0.4, 0.75), "strong": (0.8521, 0.0, 0.3)}
CORNERS = (("tt", 27), ("ss", 85))


@pytest.mark.parametrize("corner, temp", CORNERS)
@pytest.mark.parametrize("region", REGIONS)
def test_direct_op_agrees_with_lookup(tables, tmp_path, corner, temp, region):
    vgs, low, high = REGIONS[region]
    length, vds, vsb = 0.13, 0.6, 0.0
    simulated = direct(tmp_path, corner, temp, vgs, vds, vsb, length)
    for device in (NMOS, PMOS):
        sim = simulated[device]
        share = sim["gm_id"] / peak(tables, device, corner, temp, length, vds, vsb)
        assert low <= share <= high, f"{device} at VGS {vgs} V is not in {region} inversion ({share:.2f} of the peak)"

        by_vgs = gmid.lookup(("id_w", "gm_id", "gm_gds"), device, corner, temp, length, vds, vsb, vgs=vgs,
                             folder=tables)
        by_gm_id = gmid.lookup(("id_w", "gm_gds", "vgs"), device, corner, temp, length, vds, vsb,
                               gm_id=sim["gm_id"], folder=tables)
        errors = {}
        for key, found in (("VGS", by_vgs), ("gm/ID", by_gm_id)):
            for name, value in found.items():
                expected = vgs if name == "vgs" else sim[name]
                errors[f"{name} by {key}"] = value / expected - 1
                assert value == pytest.approx(expected, rel=0.01, abs=0), \
                    f"{device} {corner} {temp} C {region}: {name} by {key} {value:.5g} against the direct" \
                    f" operating point {expected:.5g}"
        worst = max(errors, key=lambda name: abs(errors[name]))
        print(f"\n{device} {corner} {temp} C {region} ({share:.2f} of the peak): largest error"
              f" {100 * errors[worst]:+.3f}% ({worst})")


def test_direct_op_agrees_with_every_quantity(tables, tmp_path):
    """Every kind of figure once, between the VDS and VSB grid points."""
    corner, temp, vgs, vds, vsb, length = "tt", 27, 0.5037, 0.65, 0.1, 0.13
    simulated = direct(tmp_path, corner, temp, vgs, vds, vsb, length)
    for device in (NMOS, PMOS):
        sim = simulated[device]
        names = (*QUANTITIES, "cgg_w", "gm_id", "gm_gds", "ft")
        for key, value in (("vgs", vgs), ("gm_id", sim["gm_id"])):
            found = gmid.lookup(names, device, corner, temp, length, vds, vsb, folder=tables, **{key: value})
            errors = {name: found[name] / sim[name] - 1 for name in names}
            for name in names:
                assert found[name] == pytest.approx(sim[name], rel=0.01, abs=0), \
                    f"{device} by {key}: {name} {found[name]:.5g} against the direct operating point {sim[name]:.5g}"
            worst = max(errors, key=lambda name: abs(errors[name]))
            print(f"\n{device} {corner} {temp} C, VDS {vds} V, VSB {vsb} V, by {key}: largest error"
                  f" {100 * errors[worst]:+.3f}% ({worst})")


def test_nmos_peak_within_subthreshold_slope(tables):
    thermal = thermal_voltage(27)
    for length in gmid.table_lengths(ROOT / "specs/osi_lna_sizes.yaml", KIT):
        value = peak(tables, NMOS, "tt", 27, length, 0.6, 0.0)
        assert 1 / (1.9 * thermal) <= value <= 1 / (1.1 * thermal), (length, value)


def test_current_orders_with_the_corners(tables):
    currents = {}
    for device in (NMOS, PMOS):
        for corner in ("ss", "tt", "ff"):
            currents[device, corner] = gmid.lookup(("id_w",), device, corner, 27, 0.13, 0.6, 0, vgs=0.6,
                                                   folder=tables)["id_w"]
        assert currents[device, "ff"] > currents[device, "tt"]
        assert currents[device, "tt"] > currents[device, "ss"]
        assert not currents[device, "ss"] > currents[device, "tt"]


# bounds
def query(tables, **change):
    arguments = dict(device=NMOS, corner="tt", temp=27, length=0.13, vds=0.6, vsb=0.0, vgs=0.6)
    arguments.update(change)
    if "gm_id" in change:
        del arguments["vgs"]
    names = arguments.pop("names", ("id_w",))
    return gmid.lookup(names, folder=tables, **arguments)


@pytest.mark.parametrize("inside, outside, message", [
    ({"temp": -40}, {"temp": -40.1}, "temperature = -40.1 C is below the table's least -40 C"),
    ({"temp": 85}, {"temp": 85.1}, "temperature = 85.1 C is above the table's greatest 85 C"),
    ({"temp": 27}, {"temp": 50}, "temperature = 50 C is not on the table's grid (-40, 27, 85 C)"),
    ({"length": 0.13}, {"length": 0.1299}, "L = 0.1299 um is below the table's least 0.13 um"),
    ({"length": 10}, {"length": 10.001}, "L = 10.001 um is above the table's greatest 10 um"),
    ({"length": 0.18}, {"length": 0.15}, "L = 0.15 um is not on the table's grid"),
    ({"vds": 0.101}, {"vds": 0.099}, "VDS = 0.099 V is below the table's least 0.1 V"),
    ({"vds": 1.299}, {"vds": 1.301}, "VDS = 1.301 V is above the table's greatest 1.3 V"),
    ({"vsb": 0.001}, {"vsb": -0.001}, "VSB = -0.001 V is below the table's least 0 V"),
    ({"vsb": 0.599}, {"vsb": 0.601}, "VSB = 0.601 V is above the table's greatest 0.6 V"),
    ({"vgs": 1.319}, {"vgs": 1.321}, "VGS = 1.321 V is above 1.32 V, the greatest on the table"),
    ({"vgs": 0.236}, {"vgs": 0.234}, "VGS = 0.234 V is below 0.235 V, where gm/ID peaks"),
    ({"gm_id": 27.72}, {"gm_id": 27.74}, "gm/ID = 27.74 S/A is above the peak 27.7259"),
    ({"gm_id": 1.66}, {"gm_id": 1.64}, "gm/ID = 1.64 S/A is below 1.65"),
    ({"device": PMOS, "vsb": 0.599}, {"device": PMOS, "vsb": 0.601}, "VBS = 0.601 V is above"),
    ({"corner": "ff"}, {"corner": "nocorner"}, "corner 'nocorner' is not a MOS corner of ihp-sg13g2"),
    ({"device": PMOS}, {"device": "nodevice"}, "device 'nodevice' is not in the table"),
    ({"kit": "ihp-sg13g2"}, {"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"names": ("ft",)}, {"names": ("fmax",)}, "unknown quantity 'fmax'"),
    ({"vgs": 0.6}, {"vgs": math.nan}, "VGS = nan is not a number"),
])
def test_bounds(tables, inside, outside, message):
    assert all(math.isfinite(value) and value > 0 for value in query(tables, **inside).values())
    with pytest.raises(FlugmidError) as error:
        query(tables, **outside)
    assert message in str(error.value)


def test_one_of_gm_id_and_vgs(tables):
    for bias in ({}, {"gm_id": 10, "vgs": 0.6}):
        with pytest.raises(FlugmidError, match="give exactly one of gm/ID and VGS"):
            gmid.lookup(("id_w",), NMOS, "tt", 27, 0.13, 0.6, 0, folder=tables, **bias)


# the picks of the look-up, on small made-up tables
def made_up(first, second):
    """A table whose gm/ID along five VGS steps is first at VDS = 0.1 V and second at 1.3 V."""
    axes = {"temperature_c": [27.0, 85.0], "length_um": [0.13, 1.0], "vsb_v": [0.0, 0.6], "vds_v": [0.1, 1.3],
            "vgs_v": [0.0, 0.25, 0.5, 0.75, 1.0]}
    shape = (2, 2, 2, 2, 2, 5)
    arrays = {name: np.ones(shape, dtype="<f4") for name in gmid.STORED}
    arrays["gm_w"][..., 0, :] = first
    arrays["gm_w"][..., 1, :] = second
    header = {"corner": "tt", "devices": [NMOS, PMOS], "axes": axes}
    return gmid.Table(header, arrays)


def made_up_query(table, **bias):
    return table.lookup(("gm_id",), NMOS, 27, 0.13, 0.7, 0.0, **bias)


@pytest.mark.parametrize("high, low", [((1, 30, 20, 10, 5), (1, 25, 20, 10, 5))])
def test_lower_peak_of_two_drain_points_binds(high, low):
    for first, second, binding in ((high, low, "VDS = 1.3 V"), (low, high, "VDS = 0.1 V")):
        table = made_up(first, second)
        assert made_up_query(table, gm_id=24.9)["gm_id"] == 24.9
        with pytest.raises(FlugmidError) as error:
            made_up_query(table, gm_id=25.1)
        assert "above the peak 25 S/A" in str(error.value) and binding in str(error.value)


def test_higher_least_of_two_drain_points_binds():
    low, high = (1, 30, 20, 10, 5), (1, 30, 20, 10, 8)
    for first, second, binding in ((low, high, "VDS = 1.3 V"), (high, low, "VDS = 0.1 V")):
        table = made_up(first, second)
        assert made_up_query(table, gm_id=8.1)["gm_id"] == 8.1
        with pytest.raises(FlugmidError) as error:
            made_up_query(table, gm_id=7.9)
        assert "below 8 S/A" in str(error.value) and binding in str(error.value)


def test_later_peak_and_earlier_end_of_two_drain_points_bind():
    early, late = (1, 30, 20, 10, 5), (1, 20, 30, 10, 5)
    for first, second, binding in ((early, late, "VDS = 1.3 V"), (late, early, "VDS = 0.1 V")):
        table = made_up(first, second)
        made_up_query(table, vgs=0.5)
        with pytest.raises(FlugmidError) as error:
            made_up_query(table, vgs=0.45)
        assert "below 0.5 V, where gm/ID peaks" in str(error.value) and binding in str(error.value)

    falling, rising = (1, 30, 20, 10, 5), (1, 30, 20, 10, 12)
    for first, second, binding in ((falling, rising, "VDS = 1.3 V"), (rising, falling, "VDS = 0.1 V")):
        table = made_up(first, second)
        made_up_query(table, vgs=0.75)
        with pytest.raises(FlugmidError) as error:
            made_up_query(table, vgs=0.8)
        assert "above 0.75 V, the end of the falling gm/ID" in str(error.value) and binding in str(error.value)


@pytest.mark.parametrize("curve, expected", [
    ((1, 3, 2, 1), (1, 3)),
    ((1, 2, 3, 1), (2, 3)),
    ((3, 2, 1, 0), (0, 3)),
    ((0, 1, 2, 3), (3, 3)),
    ((1, 4, 3, 3.5, 2), (1, 2)),
    ((1, 4, 3, 3, 2), (1, 2)),
])
def test_branch(curve, expected):
    assert gmid.branch(np.array(curve, dtype=float)) == expected


def test_interpolates_along_gm_id_between_grid_points():
    table = made_up((1, 30, 20, 10, 5), (1, 30, 20, 10, 5))
    found = table.lookup(("vgs", "gm_id"), NMOS, 27, 0.13, 0.1, 0.0, gm_id=15)
    assert found == {"vgs": pytest.approx(0.625, abs=1e-9), "gm_id": 15}


# damaged, missing and stale tables
def copy_table(tables, folder, corner="tt", name=None):
    source = gmid.table_path(tables, KIT.NAME, corner)
    target = gmid.table_path(folder, KIT.NAME, name or corner)
    shutil.copy(source, target)
    return target


def rewrite(path, change):
    with np.load(path) as archive:
        header = json.loads(str(archive["header"][()]))
        arrays = {name: archive[name] for name in gmid.STORED}
    change(header, arrays)
    gmid.save(path, header, arrays)


def lookup_in(folder, corner="tt"):
    return gmid.lookup(("id_w",), NMOS, corner, 27, 0.13, 0.6, 0, vgs=0.6, folder=folder)


def test_copy_of_a_table_reads(tables, tmp_path):
    copy_table(tables, tmp_path)
    assert lookup_in(tmp_path) == lookup_in(tables)


def test_missing_table_names_make_tables(tmp_path):
    with pytest.raises(FlugmidError, match="ihp-sg13g2_tt.npz: no such table; run make tables"):
        lookup_in(tmp_path)


def test_truncated_table_is_rejected(tables, tmp_path):
    path = copy_table(tables, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 3 // 5])
    with pytest.raises(FlugmidError, match="truncated or garbled.*run make tables"):
        lookup_in(tmp_path)


def test_garbled_table_is_rejected(tables, tmp_path):
    path = copy_table(tables, tmp_path)
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle: middle + 16] = bytes(16)
    path.write_bytes(bytes(data))
    with pytest.raises(FlugmidError, match="run make tables"):
        lookup_in(tmp_path)


def test_not_a_table_is_rejected(tmp_path):
    gmid.table_path(tmp_path, KIT.NAME, "tt").write_text("id_w = 1\n")
    with pytest.raises(FlugmidError, match="truncated or garbled"):
        lookup_in(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda header, arrays: header["models"].update({KIT.MOS_MODEL_FILES[1]: "0" * 64}),
     f"was built from other model files than the kit's {KIT.MOS_MODEL_FILES[1]}"),
    (lambda header, arrays: header.pop("models"), "garbled header"),
    (lambda header, arrays: header.update(format="flugmid gm/ID table 0"), "not a gm/ID table of this flugmid"),
    (lambda header, arrays: arrays["gds_w"].__setitem__((0, 0, 0, 0, 0, 100), 1.0), "gds_w does not match its checksum"),
    (lambda header, arrays: header["axes"].update(vds_v=header["axes"]["vds_v"][::-1]), "garbled header (axis vds_v)"),
])
def test_changed_table_is_rejected(tables, tmp_path, change, message):
    rewrite(copy_table(tables, tmp_path), change)
    with pytest.raises(FlugmidError) as error:
        lookup_in(tmp_path)
    assert message in str(error.value)


def test_table_of_another_corner_is_rejected(tables, tmp_path):
    copy_table(tables, tmp_path, "tt", name="ss")
    with pytest.raises(FlugmidError, match="holds 'ihp-sg13g2' corner 'tt', not 'ihp-sg13g2' corner 'ss'"):
        lookup_in(tmp_path, "ss")


def test_header_names_kit_corner_checksums_and_deck(tables):
    with np.load(gmid.table_path(tables, KIT.NAME, "ss")) as archive:
        header = json.loads(str(archive["header"][()]))
    assert header["kit"] == "ihp-sg13g2" and header["corner"] == "ss"
    assert set(header["models"]) == set(KIT.MOS_MODEL_FILES)
    assert header["width_um"] == 40.0 and header["fingers"] == 20
    assert "cornerMOSlv.lib mos_ss" in header["deck"]
    assert header["axes"]["temperature_c"] == [-40.0, 27.0, 85.0]
    assert {0.13, 0.18, 0.26, 0.5, 1.0, 2.0, 3.0, 4.0, 10.0} <= set(header["axes"]["length_um"])


# builder
def test_lengths_of_the_sizes_file_join_the_grid():
    lengths = gmid.table_lengths(ROOT / "specs/osi_lna_sizes.yaml", KIT)
    assert lengths == (0.13, 0.18, 0.26, 0.5, 1.0, 2.0, 3.0, 4.0, 10.0)


def test_sizes_of_another_kit_are_refused():
    with pytest.raises(FlugmidError, match="unknown kit 'nokit'"):
        gmid.table_lengths(ROOT / "tests/cases/sizes_nokit.yaml", KIT)


def test_deck_steps_temperature_and_bulk_in_one_process():
    text = gmid.deck(KIT, "ff", (0.13, 4.0))
    assert [line for line in text.splitlines() if line.startswith(".lib ")] == \
        [f".lib {KIT.corner_library('mos')} mos_ff"]
    assert [line for line in text.splitlines() if line.startswith("option temp=")] == \
        ["option temp=-40", "option temp=27", "option temp=85"]
    assert text.count("\ndc vgs 0 1.32 0.005 vds 0.1 1.3 0.1\n") == 12
    assert "xn1 d g 0 b sg13_lv_nmos w=40u ng=20 l=4u" in text
    assert "xp0 dp gp 0 bp sg13_lv_pmos w=40u ng=20 l=0.13u" in text


def raw_file(path, flags="real", points=3, drop=0, names=("v(v-sweep)", "v(d)")):
    lines = ["Title: * test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Command: ngspice-45", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = [float(point * 10 + index) for point in range(points) for index in range(len(names))]
    data = "\n".join(lines).encode() + b"\nBinary:\n" + struct.pack(f"<{len(values)}d", *values)
    path.write_bytes(data[: len(data) - drop])
    return path


def test_raw_file_reads(tmp_path):
    vectors, simulator = gmid.read_raw(raw_file(tmp_path / "good.raw"))
    assert simulator == "ngspice-45"
    assert list(vectors["v(d)"]) == [1.0, 11.0, 21.0]


@pytest.mark.parametrize("make, message", [
    (lambda path: raw_file(path, drop=8), "5 values where 2 vectors of 3 points need 6"),
    (lambda path: raw_file(path, flags="complex"), "flags 'complex', not real"),
    (lambda path: path.write_text("Title: * test\nNo. Variables: two\nBinary:\n"), "garbled raw file header"),
    (lambda path: path.write_text("Title: * test\n"), "not a binary raw file"),
    (lambda path: path, "cannot be read"),
])
def test_bad_raw_file_fails(tmp_path, make, message):
    path = tmp_path / "bad.raw"
    make(path)
    with pytest.raises(FlugmidError, match=message):
        gmid.read_raw(path)


def test_builder_refuses_sizes_of_another_kit(tmp_path):
    result = subprocess.run([sys.executable, "-m", "flugmid.gmid", "--sizes", "tests/cases/sizes_nokit.yaml",
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert_rejected(result, "tests/cases/sizes_nokit.yaml: kit: unknown kit 'nokit'")
    assert not list(tmp_path.glob("*.npz"))


def test_builder_refuses_no_jobs(tmp_path):
    result = subprocess.run([sys.executable, "-m", "flugmid.gmid", "--jobs", "0", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert_rejected(result, "--jobs: 0 is not a whole number of 1 or more")


# command line
def test_command_line_prints_each_quantity(flugmid, tables):
    result = flugmid("lookup", "--device", NMOS, "--corner", "tt", "--temp", 27, "--l", 0.13, "--vds", 0.6,
                     "--vsb", 0, "--gm-id", 12, "id_w", "gm_gds", "ft", "--tables", tables)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["id_w", "gm_gds", "ft"]
    expected = gmid.lookup(("id_w", "gm_gds", "ft"), NMOS, "tt", 27, 0.13, 0.6, 0, gm_id=12, folder=tables)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-5, abs=0)


@pytest.mark.parametrize("options, names, expected", [
    ({"--kit": "nokit"}, ["id_w"], ["unknown kit 'nokit'"]),
    ({"--corner": "nocorner"}, ["id_w"], ["corner 'nocorner' is not a MOS corner"]),
    ({"--temp": "warm", "--l": "0.13x"}, ["id_w"], ["--temp: 'warm' is not a number", "--l: '0.13x' is not a number"]),
    ({"--vds": "inf"}, ["id_w"], ["--vds: 'inf' is not a number"]),
    ({"--gm-id": "40"}, ["id_w"], ["gm/ID = 40 S/A is above the peak"]),
    ({}, ["fmax"], ["unknown quantity 'fmax'"]),
])
def test_command_line_refuses(flugmid, tables, options, names, expected):
    arguments = {"--device": NMOS, "--corner": "tt", "--temp": "27", "--l": "0.13", "--vds": "0.6", "--vsb": "0",
                 "--gm-id": "12", "--tables": str(tables)}
    arguments.update(options)
    result = flugmid("lookup", *[item for pair in arguments.items() for item in pair], *names)
    assert_rejected(result, *expected)


def test_command_line_without_tables(flugmid, tmp_path):
    result = flugmid("lookup", "--device", NMOS, "--corner", "tt", "--temp", 27, "--l", 0.13, "--vds", 0.6,
                     "--vsb", 0, "--vgs", 0.6, "id_w", "--tables", tmp_path)
    assert_rejected(result, "ihp-sg13g2_tt.npz: no such table; run make tables")


# M1 of the block at its tt bias point
def test_m1_from_the_tables(tables, tmp_path):
    netlist = tmp_path / "osi_lna.spice"
    subprocess.run([sys.executable, "-m", "flugmid", "netlist", "--out", str(netlist)], cwd=ROOT, check=True,
                   capture_output=True)
    header = ngspice.models("mos_tt", "res_typ", "cap_typ") + [
        ".temp 27", ".param vdd=1.2", ".param cload=20f", f".include {netlist}"]
    title, body = PROBE.read_text().split("\n", 1)
    figures = ngspice.run(title + "\n" + "\n".join(header) + "\n" + body, tmp_path / "probe")

    width = 48e-6
    gm_id = figures["gm1"] / (figures["i1_ma"] * 1e-3)
    found = gmid.lookup(("gm_w", "gds_w", "cgs_w", "cgd_w", "cjd_w", "vgs"), NMOS, "tt", 27, 0.13, figures["vout_v"],
                        0, gm_id=gm_id, folder=tables)
    print(f"\nM1 at tt, 27 C, 1.2 V, code 8: gm/ID {gm_id:.3f} S/A, VDS {figures['vout_v']:.4f} V,"
          f" VGS {found['vgs']:.4f} V from the table")
    table = {}
    for name in ("gm", "gds", "cgs", "cgd", "cjd"):
        table[name] = found[f"{name}_w"] * width
        probed = figures[f"{name}1"]
        print(f"{name}1: table {table[name]:.4e}, ngspice {probed:.4e}, {100 * (table[name] / probed - 1):+.2f}%")
        assert table[name] == pytest.approx(probed, rel=0.02, abs=0), name

    # The kit's model gives every finger a fixed overlap, so one finger has more per unit width than 24.
    header = [f".lib {KIT.corner_library('mos')} mos_tt", ".temp 27",
              f".param vgs_v={found['vgs']:.6f} vds_v={figures['vout_v']:.6f}"]
    title, body = FINGERS_DECK.read_text().split("\n", 1)
    fingers = ngspice.run(title + "\n" + "\n".join(header) + "\n" + body, tmp_path / "fingers")
    print(f"cgsol per width: {fingers['cgsol_1'] / 2 * 1e6:.4e} F/m for one finger, {fingers['cgsol_24'] / 48 * 1e6:.4e}"
          f" F/m for 24; cgs per width: {fingers['cgs_1'] / 2 * 1e6:.4e} and {fingers['cgs_24'] / 48 * 1e6:.4e} F/m")
    assert fingers["cgs_24"] == pytest.approx(fingers["cgs_1"] * 24, rel=0.01, abs=0)
    assert fingers["cgsol_24"] / 24 < 0.9 * fingers["cgsol_1"]
    assert fingers["cgs_24"] + fingers["cgsol_24"] == pytest.approx(figures["cgs1"], rel=0.01, abs=0)
