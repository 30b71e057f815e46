"""Rin, gain and NF of the OSI LNA from the gm/ID tables, beside ngspice on the schematic netlist at every corner."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flugmid import FlugmidError, benches, gmid, ngspice
from flugmid.blocks.osi_lna import equations
from flugmid.verify import Comparison, Tolerance

BENCH = "the ac bench"
FREQUENCY = 2e9
TOLERANCES = {
    "rin_ohm": Tolerance("relative", 0.05),
    "gain_db": Tolerance("absolute", 0.5, "dB"),
    "nf_db": Tolerance("absolute", 0.3, "dB"),
}

# printed by the deck: the bias point, then the figures at 2 GHz
BIAS = ("vdd_v", "vinp_v", "vg1_v", "vg3_v", "vout_v", "i1_ma", "i3_ma")
SIMULATED = ("gain_db", "rin_ohm", "xin_ohm", "k1", "k3", "inoise_v")

CONTROL = """
.control
op
let vdd_v = v(vdd)
let vinp_v = v(inp)
let vg1_v = v(xdut.g1)
let vg3_v = v(xdut.g3)
let vout_v = v(outp)
let i1_ma = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e3
let i3_ma = @n.xdut.xm3.nsg13_lv_pmos[ids] * 1e3
print vdd_v vinp_v vg1_v vg3_v vout_v i1_ma i3_ma
ac lin 1 {frequency:g} {frequency:g}
let gain_db = db(v(outp, outn) / v(inp, inn))
let zin = v(inp, inn) / i(vsensp)
let rin_ohm = real(zin)
let xin_ohm = imag(zin)
let k1 = mag(v(xdut.g1) / v(inn))
let k3 = mag(v(xdut.g3) / v(inn))
print gain_db rin_ohm xin_ohm k1 k3
noise v(outp, outn) vsrc lin 1 {frequency:g} {frequency:g}
setplot noise1
let inoise_v = mean(inoise_spectrum)
print inoise_v
.endc
.end
"""


def deck(bench_text, corner, temp, vdd, netlist, source_ohm):
    """The ac bench's circuit at one corner, with a control block of our own in place of the bench's."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise FlugmidError(f"{BENCH}: no title line")
    starts = [index for index, line in enumerate(lines) if re.match(r"\s*\.control\b", line, re.I)]
    if not starts:
        raise FlugmidError(f"{BENCH}: no .control block")
    circuit = lines[1:starts[0]]
    for name in ("vsensp", "xdut"):
        if not any(line.split()[:1] == [name] for line in circuit):
            raise FlugmidError(f"{BENCH}: no {name} in the circuit")

    # the noise factor is taken against the port's resistor, so it must be the spec's
    resistor = [line.split() for line in circuit if line.split()[:1] == ["rsrc"]]
    if len(resistor) != 1 or len(resistor[0]) != 4:
        raise FlugmidError(f"{BENCH}: no port resistor rsrc of the form 'rsrc a b value'")
    try:
        value = float(resistor[0][3])
    except ValueError:
        value = math.nan
    if not math.isclose(value, source_ohm):
        raise FlugmidError(f"{BENCH}: rsrc is {resistor[0][3]}, not the spec's {source_ohm:g} ohm")
    header = ngspice.models(corner.mos, corner.res, corner.cap) + [
        f".temp {temp:g}", f".param vdd={vdd:g}", f".include {Path(netlist).resolve()}"]
    return "\n".join([lines[0], *header, *circuit]) + CONTROL.format(frequency=FREQUENCY)


def _devices(block_sizes, names):
    missing = [name for name in names if name not in block_sizes.devices]
    if missing:
        raise FlugmidError(f"sizes: no device {', '.join(missing)}")
    return block_sizes.devices


def passives(block_sizes, kit, corner):
    devices = _devices(block_sizes, ("C1", "C3", "RB1", "RB3", "RL1"))
    coupling = tuple(kit.mim_capacitance(devices[name].w, devices[name].l, corner.cap) for name in ("C1", "C3"))
    bias = tuple(kit.rppd_resistance(devices[name].w, devices[name].l, corner.res) for name in ("RB1", "RB3"))
    load = kit.rppd_resistance(devices["RL1"].w, devices["RL1"].l, corner.res)
    return coupling, bias, load


def device_figures(block_sizes, kit, corner, temp, bias, tables):
    """gm, gds, gmb and the capacitances of M1 and M3 from the tables at the bias point that ngspice found."""
    devices = _devices(block_sizes, ("M1", "M3"))
    names = ("id_w", "gm_w", "gmb_w", "gds_w", "cgs_w", "cgd_w", "cgb_w", "cjd_w", "cjs_w", "sid_w")
    points = {
        "1": (devices["M1"], bias["vg1_v"] - bias["vinp_v"], bias["vout_v"] - bias["vinp_v"], bias["vinp_v"]),
        "3": (devices["M3"], bias["vdd_v"] - bias["vg3_v"], bias["vdd_v"] - bias["vout_v"], 0.0),
    }
    figures = {}
    for index, (device, gate, drain, bulk) in points.items():
        found = gmid.lookup(names, device.model, corner.mos.removeprefix("mos_"), temp, device.l, drain, bulk,
                            vgs=gate, kit=kit.NAME, folder=tables)
        width = device.w * 1e-6
        for name, value in found.items():
            figures[name.removesuffix("_w") + index] = value * width
    return figures


def noise_factor(inoise, source_ohm, temperature):
    """ngspice's input-referred noise density over the port resistor's own, at the circuit temperature."""
    return inoise ** 2 / (equations.thermal_density(temperature) * source_ohm)


def corner_comparisons(corner, figures, simulated, coupling, bias, load, cload, block_spec):
    result = equations.half_circuit(figures, coupling, bias, load, cload, FREQUENCY)
    thesis_gain = equations.thesis_gain(figures["gm1"], figures["gm3"], load)
    thesis_rin = equations.thesis_rin(figures["gm1"], figures["gds1"], load)
    temp = block_spec.test_temp_c
    noise = equations.noise_half_circuit(figures, coupling, bias, load, cload, FREQUENCY,
                                         block_spec.differential_ohm, temp)
    gamma = figures["sid1"] / (equations.thermal_density(temp) * figures["gm1"])
    simulated_nf = 10 * math.log10(noise_factor(simulated["inoise_v"], block_spec.source_ohm, temp))
    name = corner.name
    shares = " ".join(f"{source} {share:.3f}" for source, share in noise["shares"].items())
    note = f"{name} shares of F - 1 at 2 GHz: {shares}"
    return note, [
        Comparison(name, "rin_ohm", "extended", result["zin"].real, simulated["rin_ohm"], TOLERANCES["rin_ohm"]),
        Comparison(name, "rin_ohm", "thesis", thesis_rin, simulated["rin_ohm"]),
        Comparison(name, "gain_db", "extended", 20 * math.log10(abs(result["gain"])), simulated["gain_db"],
                   TOLERANCES["gain_db"], "dB"),
        Comparison(name, "gain_db", "thesis", 20 * math.log10(thesis_gain), simulated["gain_db"], unit="dB"),
        Comparison(name, "nf_db", "extended", 10 * math.log10(noise["factor"]), simulated_nf, TOLERANCES["nf_db"],
                   "dB"),
        Comparison(name, "nf_db", "thesis", 10 * math.log10(equations.thesis_noise_factor(gamma)), simulated_nf,
                   unit="dB"),
        Comparison(name, "xin_ohm", "extended", result["zin"].imag, simulated["xin_ohm"]),
        Comparison(name, "k1", "extended", result["k1"], simulated["k1"]),
        Comparison(name, "k3", "extended", result["k3"], simulated["k3"]),
        Comparison(name, "i1_ma", "table", figures["id1"] * 1e3, simulated["i1_ma"]),
        Comparison(name, "i3_ma", "table", figures["id3"] * 1e3, simulated["i3_ma"]),
    ]


def run_corner(block_spec, block_sizes, corner, netlist, tables, folder, bench_text):
    temp, vdd = block_spec.test_temp_c, block_spec.test_vdd_v
    try:
        text = deck(bench_text, corner, temp, vdd, netlist, block_spec.source_ohm)
        simulated = ngspice.run(text, folder, want=BIAS + SIMULATED)
    except ngspice.SimulationError as error:
        raise FlugmidError(f"corner {corner.name}: {error}") from None
    kit = block_spec.kit
    figures = device_figures(block_sizes, kit, corner, temp, simulated, tables)
    coupling, bias, load = passives(block_sizes, kit, corner)
    return corner_comparisons(corner, figures, simulated, coupling, bias, load, block_spec.load_ff * 1e-15,
                              block_spec)


def predict(block_spec, block_sizes, netlist, tables=gmid.DEFAULT_FOLDER, work="build/predict", jobs=None,
            bench=None):
    """Comparisons at every corner of the spec, at the test temperature and supply, in corner order, and a
    line for each corner with the noise sources' shares."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlugmidError(f"{netlist}: no such netlist; run make")
    if bench is None:
        bench_text = benches.render("ac", block_spec)
    else:
        try:
            bench_text = Path(bench).read_text()
        except OSError as error:
            raise FlugmidError(f"{bench}: cannot be read ({error.strerror})") from None
    corners = block_spec.corners
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    jobs = max(1, min(jobs, len(corners)))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_corner, block_spec, block_sizes, corner, netlist, tables,
                               Path(work) / corner.name, bench_text) for corner in corners]
    comparisons, notes, problems = [], [], []
    for future in futures:
        try:
            note, found = future.result()
        except FlugmidError as error:
            problems += error.lines
            continue
        notes.append(note)
        comparisons += found
    if problems:
        raise FlugmidError(*problems)
    return comparisons, notes
