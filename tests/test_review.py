"""Design review findings R3, R4 and R8 on the schematic netlist, with the trim code held at 8."""
from pathlib import Path

import pytest

from flugmid import ngspice, sizes, spec
from flugmid.blocks.osi_lna import equations

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests/cases/osi_lna_probe.sp"
LSB = 1 / 25


@pytest.fixture(scope="module")
def design():
    # the spec names its corner list and limits from the project's root
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return spec.load("specs/osi_lna.yaml"), sizes.load("specs/osi_lna_sizes.yaml")


@pytest.fixture(scope="module")
def corners(design):
    return {corner.name: corner for corner in design[0].corners}


def probe(netlist, folder, corner, temp, vdd, load_ff):
    header = ngspice.models(corner.mos, corner.res, corner.cap) + [
        f".temp {temp}", f".param vdd={vdd}", f".param cload={load_ff}f", f".include {netlist}"]
    text = PROBE.read_text()
    title, body = text.split("\n", 1)
    return ngspice.run(title + "\n" + "\n".join(header) + "\n" + body, folder,
                       want=("idd_ma", "vout_v", "voutr_v", "i1_ma", "i3_ma", "irep_ua", "k1_sim", "gain_sim_db"))


def test_r3_replica_drain_follows_outp(design, corners, netlist, tmp_path):
    block_spec = design[0]
    ratios = []
    for name, corner in corners.items():
        figures = probe(netlist, tmp_path / name, corner, block_spec.test_temp_c, block_spec.test_vdd_v,
                        block_spec.load_ff)
        assert abs(figures["voutr_v"] - figures["vout_v"]) <= 0.025, name
        ratios.append((figures["i1_ma"] - figures["i3_ma"]) * 1e3 / figures["irep_ua"])
    # the core current over the replica current must not move by more than half an LSB over the corners
    assert max(ratios) / min(ratios) <= 1 + LSB / 2, ratios


def test_r4_current_at_ss_bcs_hot_high_supply(design, corners, netlist, tmp_path):
    block_spec = design[0]
    current = next(limit for limit in block_spec.limits if limit.name == "current")
    figures = probe(netlist, tmp_path / "hot", corners["ss_bcs"], max(block_spec.temperatures_c),
                    block_spec.supply_v[1], block_spec.load_ff)
    assert figures["idd_ma"] <= current.max


def test_r8_coupling_and_gain_against_ngspice(design, corners, netlist, tmp_path):
    block_spec, block_sizes = design
    typical = corners["tt"]
    kit = block_spec.kit
    figures = probe(netlist, tmp_path / "tt", typical, block_spec.test_temp_c, block_spec.test_vdd_v,
                    block_spec.load_ff)
    load = (figures["vdd_v"] - figures["vout_v"]) / ((figures["i1_ma"] - figures["i3_ma"]) * 1e-3)
    devices = block_sizes.devices
    coupling = tuple(kit.mim_capacitance(devices[name].w, devices[name].l, typical.cap) for name in ("C1", "C3"))
    bias = tuple(kit.rppd_resistance(devices[name].w, devices[name].l, typical.res) for name in ("RB1", "RB3"))
    result = equations.half_circuit(figures, coupling, bias, load, block_spec.load_ff * 1e-15, 2e9)
    gain_db = 20 * equations.math.log10(abs(result["gain"]))
    print(f"\nr8 at tt: k1 {result['k1']:.3f} against {figures['k1_sim']:.3f}, k3 {result['k3']:.3f} against"
          f" {figures['k3_sim']:.3f}, gain {gain_db:.2f} dB against {figures['gain_sim_db']:.2f} dB")
    assert result["k1"] == pytest.approx(figures["k1_sim"], rel=0.05)
    assert result["k3"] == pytest.approx(figures["k3_sim"], rel=0.05)
    assert gain_db == pytest.approx(figures["gain_sim_db"], abs=0.5)
