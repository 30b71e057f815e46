"""Design review findings R3, R4 and R8 on the schematic netlist, with the trim code held at 8."""
import subprocess
import sys
from pathlib import Path

import pytest

from flugmid import ngspice
from flugmid.blocks.osi_lna import equations

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests/cases/osi_lna_probe.sp"
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ"), "ss": ("mos_ss", "res_wcs", "cap_wcs"),
           "ff": ("mos_ff", "res_bcs", "cap_bcs"), "sf": ("mos_sf", "res_typ", "cap_typ"),
           "fs": ("mos_fs", "res_typ", "cap_typ"), "ss_bcs": ("mos_ss", "res_bcs", "cap_bcs"),
           "ff_wcs": ("mos_ff", "res_wcs", "cap_wcs")}
LSB = 1 / 25


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist") / "osi_lna.spice"
    subprocess.run([sys.executable, "-m", "flugmid", "netlist", "--spec", "specs/osi_lna.yaml",
                    "--sizes", "specs/osi_lna_sizes.yaml", "--out", str(out)], cwd=ROOT, check=True)
    return out


def probe(netlist, folder, corner, temp, vdd):
    header = ngspice.models(*CORNERS[corner]) + [f".temp {temp}", f".param vdd={vdd}", f".include {netlist}"]
    text = PROBE.read_text()
    title, body = text.split("\n", 1)
    return ngspice.run(title + "\n" + "\n".join(header) + "\n" + body, folder,
                       want=("idd_ma", "vout_v", "voutr_v", "i1_ma", "i3_ma", "irep_ua", "k1_sim", "gain_sim_db"))


def test_r3_replica_drain_follows_outp(netlist, tmp_path):
    ratios = []
    for corner in CORNERS:
        figures = probe(netlist, tmp_path / corner, corner, 27, 1.2)
        assert abs(figures["voutr_v"] - figures["vout_v"]) <= 0.025, corner
        ratios.append((figures["i1_ma"] - figures["i3_ma"]) * 1e3 / figures["irep_ua"])
    # the core current over the replica current must not move by more than half an LSB over the corners
    assert max(ratios) / min(ratios) <= 1 + LSB / 2, ratios


def test_r4_current_at_ss_bcs_hot_high_supply(netlist, tmp_path):
    figures = probe(netlist, tmp_path / "hot", "ss_bcs", 85, 1.32)
    assert figures["idd_ma"] <= 3.0


def test_r8_coupling_and_gain_against_ngspice(netlist, tmp_path):
    figures = probe(netlist, tmp_path / "tt", "tt", 27, 1.2)
    load = (figures["vdd_v"] - figures["vout_v"]) / ((figures["i1_ma"] - figures["i3_ma"]) * 1e-3)
    coupling = 1.5e-15 * 32 * 32 + 40e-18 * 4 * 32
    result = equations.half_circuit(figures, (coupling, coupling), 260 * 19 / 0.5, load, 20e-15, 2e9)
    gain_db = 20 * equations.math.log10(abs(result["gain"]))
    assert result["k1"] == pytest.approx(figures["k1_sim"], rel=0.05)
    assert result["k3"] == pytest.approx(figures["k3_sim"], rel=0.05)
    assert gain_db == pytest.approx(figures["gain_sim_db"], abs=0.5)
