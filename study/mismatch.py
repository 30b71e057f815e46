"""Mismatch study of the osi_lna bias network: which device group sets the spread of the core current."""

import argparse
import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flugmid import benches, ngspice, spec  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")


def load_spec():
    return spec.load("specs/osi_lna.yaml", root=ROOT)


SPEC = load_spec()
CORNERS = {corner.name: (corner.mos, corner.res, corner.cap) for corner in SPEC.corners}

# Resistors go with the group whose current they set; the capacitors carry no DC current.
GROUPS = {
    "reference": "MN1 MN2 MP1 MP2 MS1 MS2 MS3 RR RS1 RS2 RS3 RS4",
    "trim": "MTB MWB MT0 MW0 MT1 MW1 MT2 MW2 MT3 MW3",
    "pmos_mirror": "MPD MPX",
    "vbn_diode": "MND",
    "replica": "MR1 MR3 RLR",
    "core": "M1 M2 M3 M4 RL1 RL2 RB1 RB2 RB3 RB4 C1 C2 C3 C4",
}
GROUPS = {group: names.split() for group, names in GROUPS.items()}

# one device in each bias branch, for the 1/40 rule
BRANCHES = {"mn1": "sg13_lv_nmos", "mn2": "sg13_lv_nmos", "mpd": "sg13_lv_pmos", "mnd": "sg13_lv_nmos",
            "mr1": "sg13_lv_nmos"}

# Every line that opens with a letter is a device, and SPICE reads X and x alike.
DEVICE = re.compile(r"^([A-Za-z])(\S*)", re.M)
WORKERS = 4


class StudyError(RuntimeError):
    pass


def study_netlist(netlist, enabled):
    """The netlist with mm_ok=0 on every instance outside the enabled devices."""
    devices = DEVICE.findall(netlist)
    found = {name.upper() for letter, name in devices if letter in "Xx"}
    primitives = {letter + name for letter, name in devices if letter not in "Xx"}
    known = {name for names in GROUPS.values() for name in names}
    strangers = sorted(found - known) + sorted(primitives)
    missing = sorted(known - found)
    if strangers or missing:
        raise StudyError(f"netlist and groups differ: not grouped {strangers}, not in the netlist {missing}")
    enabled = {name.upper() for name in enabled}
    unknown = sorted(enabled - found)
    if unknown:
        raise StudyError(f"no such device in the netlist: {', '.join(unknown)}")

    def rewrite(line):
        match = DEVICE.match(line)
        if match and match[1] in "Xx" and match[2].upper() not in enabled:
            return line + " mm_ok=0"
        return line
    return "\n".join(rewrite(line) for line in netlist.splitlines()) + "\n"


def bits(code, vdd):
    if not 0 <= code <= 15:
        raise StudyError(f"trim code {code} is outside 0 to 15")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(4)]


def deck(netlist, corner, temp, vdd, seed, codes):
    """One operating point per trim code, printed as idd_ma_cN, m1_ua_cN, m3_ua_cN and replica_ua_cN."""
    mos, res, cap = CORNERS[corner]
    source = benches.source(SPEC)
    suffix = "_mismatch" if seed else ""
    # The same sections and seed option as the sign-off decks, so seed N here draws as sample N there.
    lines = [
        f"* osi_lna mismatch study at {corner}, {temp} C, {vdd} V, seed {seed}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib {mos}{suffix}",
        f".lib {MODELS}/cornerRES.lib {res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {cap}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed or 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
        netlist,
        source.supply(),
        source.trim(codes[0], vdd),
        source.port(),
        source.balun(),
        source.dut(),
        ".control",
    ]
    for code in codes:
        lines += [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(bits(code, vdd))]
        # every supply current, the replica's included, comes through vdd
        lines += [
            "op",
            f"let idd_ma_c{code} = -i(vdd) * 1e3",
            f"let m1_ua_c{code} = -i(vsensp) * 1e6",  # M1's source current leaves INP through vsensp
            f"let m3_ua_c{code} = @n.xdut.xm3.nsg13_lv_pmos[ids] * 1e6",
            f"let replica_ua_c{code} = i(virep) * 1e6",
            f"print idd_ma_c{code} m1_ua_c{code} m3_ua_c{code} replica_ua_c{code}",
        ]
        for device, model in BRANCHES.items():
            lines += [f"let {device}_ua_c{code} = abs(@n.xdut.x{device}.n{model}[ids]) * 1e6",
                      f"print {device}_ua_c{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(jobs):
    """Runs (folder, deck, want) jobs on a few threads, one ngspice process and one thread each."""
    def one(job):
        folder, text, want = job
        return ngspice.run(text, folder, want)
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def wanted(codes):
    names = ["idd_ma", "m1_ua", "m3_ua", "replica_ua"] + [f"{device}_ua" for device in BRANCHES]
    return [f"{name}_c{code}" for code in codes for name in names]


def subckt(path):
    text = Path(path).read_text()
    opened = re.search(r"^\.subckt\s+osi_lna\s", text, re.M | re.I)
    if not opened or not re.search(r"^\.ends\b", text[opened.end():], re.M | re.I):
        raise StudyError(f"{path}: no osi_lna subcircuit")
    return text


def spread(values):
    """Sample sigma over mean of two or more currents."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise StudyError(f"sigma over mean needs two or more finite values, not {values}")
    mean = statistics.fmean(values)
    if mean <= 0:
        raise StudyError(f"sigma over mean of currents with a mean of {mean}")
    return statistics.stdev(values) / mean


# group study

def groups(arguments):
    netlist = subckt(arguments.netlist)
    every = [name for names in GROUPS.values() for name in names]
    chosen = dict(GROUPS)
    if arguments.devices:
        chosen = {name: [name] for name in arguments.devices}
    configurations = {"all": every, "none": [], **chosen}
    seeds = range(1, arguments.samples + 1)
    jobs, keys = [], []
    for configuration, enabled in configurations.items():
        text = study_netlist(netlist, set(enabled))
        for seed in seeds if enabled else [1]:
            folder = Path(arguments.out, "groups", configuration, f"seed_{seed}")
            jobs.append((folder, deck(text, "tt", 27, 1.2, seed, [8]), wanted([8])))
            keys.append(configuration)
    results = {}
    for key, figures in zip(keys, simulate(jobs)):
        results.setdefault(key, []).append(figures)

    nominal = results.pop("none")[0]
    print(f"mismatch off at tt, 27 C, 1.2 V, code 8: M1 {nominal['m1_ua_c8']:.2f} uA,"
          f" replica {nominal['replica_ua_c8']:.3f} uA, supply {nominal['idd_ma_c8']:.4f} mA")
    print(f"{'group':12s} {'M1 s/m %':>9s} {'share':>6s} {'repl s/m %':>10s} {'share':>6s}"
          f" {'ratio s/m %':>11s} {'share':>6s}")
    table = {}
    for configuration, samples in results.items():
        m1 = [figures["m1_ua_c8"] for figures in samples]
        replica = [figures["replica_ua_c8"] for figures in samples]
        ratio = [core / copy for core, copy in zip(m1, replica)]
        table[configuration] = [spread(m1), spread(replica), spread(ratio)]
    for configuration, row in table.items():
        shares = [(value / total) ** 2 for value, total in zip(row, table["all"])]
        cells = " ".join(f"{100 * value:9.2f} {share:6.2f}" for value, share in zip(row, shares))
        print(f"{configuration:12s} {cells}")
    sums = [sum((table[group][index] / table["all"][index]) ** 2 for group in chosen) for index in range(3)]
    print("sum of the group shares (variance): " + " ".join(f"{value:.2f}" for value in sums))



# trim range over the process corners, no mismatch

def trim(arguments):
    netlist = subckt(arguments.netlist)
    codes = list(range(16))
    jobs = [(Path(arguments.out, "trim", corner), deck(netlist, corner, 27, 1.2, 0, codes), wanted(codes))
            for corner in CORNERS]
    results = dict(zip(CORNERS, simulate(jobs)))
    target = results["tt"]["replica_ua_c8"]
    print(f"target replica current (tt, 27 C, 1.2 V, code 8): {target:.3f} uA")
    print(f"{'corner':8s} {'code 0':>8s} {'code 15':>8s} {'LSB':>6s} {'code':>4s} {'replica':>8s}"
          f" {'supply mA':>9s} {'M1 uA':>8s} {'load/replica, code 8':>21s}")
    failed, ratios = [], []
    for corner, figures in results.items():
        replica = [figures[f"replica_ua_c{code}"] for code in codes]
        reached = [code for code in codes if replica[code] >= target]
        lsb = (replica[15] - replica[0]) / 15
        ratios.append((figures["m1_ua_c8"] - figures["m3_ua_c8"]) / replica[8])
        if not reached or replica[0] > target:
            failed.append(corner)
            print(f"{corner:8s} {replica[0]:8.3f} {replica[15]:8.3f} {lsb:6.3f}  out of range")
            continue
        code = reached[0]
        print(f"{corner:8s} {replica[0]:8.3f} {replica[15]:8.3f} {lsb:6.3f} {code:4d} {replica[code]:8.3f}"
              f" {figures[f'idd_ma_c{code}']:9.4f} {figures[f'm1_ua_c{code}']:8.1f} {ratios[-1]:21.2f}")
    print(f"load current over replica current at code 8 moves by {100 * (max(ratios) / min(ratios) - 1):.2f} % over the corners")
    if failed:
        raise StudyError(f"the 16 codes miss the target at {', '.join(failed)}")


# calibrated core current over mismatch at the test condition

def crossing(replica, target):
    """The fractional code at which the replica current, rising with the code, first meets the target.

    None when no step from one code to the next rises through the target.
    """
    if len(replica) != 16 or not all(math.isfinite(value) for value in [*replica, target]):
        raise StudyError(f"a crossing needs 16 finite replica currents and a finite target,"
                         f" not {replica} and {target}")
    for code in range(15):
        low, high = replica[code], replica[code + 1]
        if low <= target <= high:
            # a flat step on the target would divide by zero
            if high == low:
                return float(code)
            return code + (target - low) / (high - low)
    return None


def calibrated(arguments):
    netlist = subckt(arguments.netlist)
    codes = list(range(16))
    target = simulate([(Path(arguments.out, "calibrated", "nominal"),
                        deck(netlist, "tt", 27, 1.2, 0, [8]), wanted([8]))])[0]["replica_ua_c8"]
    seeds = range(1, arguments.samples + 1)
    jobs = [(Path(arguments.out, "calibrated", f"seed_{seed}"), deck(netlist, "tt", 27, 1.2, seed, codes),
             wanted(codes)) for seed in seeds]
    exact, stepped, missed = [], [], []
    for seed, figures in zip(seeds, simulate(jobs)):
        replica = [figures[f"replica_ua_c{code}"] for code in codes]
        m1 = [figures[f"m1_ua_c{code}"] for code in codes]
        position = crossing(replica, target)
        if position is None:
            end = 0 if replica[0] > target else 15
            missed.append(f"seed {seed} ({replica[0]:.2f} to {replica[15]:.2f} uA, M1 {m1[end]:.0f} uA"
                          f" at code {end})")
            continue
        low = math.floor(position)
        exact.append(m1[low] + (position - low) * (m1[min(low + 1, 15)] - m1[low]))
        stepped.append(m1[next(code for code in codes if replica[code] >= target)])
    print(f"target replica current {target:.3f} uA; M1 without mismatch at code 8:"
          f" {figures_nominal(arguments, netlist):.1f} uA")
    print(f"{len(missed)} of {len(seeds)} samples cannot reach the target: {', '.join(missed) or 'none'}")
    if len(exact) < 2:
        raise StudyError("fewer than two samples reach the target")
    for name, values in (("M1 with the replica exactly on target", exact),
                         ("M1 at the first code at or above target", stepped)):
        mean = statistics.fmean(values)
        print(f"{name} ({len(values)} samples): mean {mean:.1f} uA, sigma/mean {100 * spread(values):.2f} %,"
              f" from {min(values):.1f} to {max(values):.1f} uA ({100 * (min(values) / mean - 1):+.1f} %"
              f" to {100 * (max(values) / mean - 1):+.1f} %)")


def figures_nominal(arguments, netlist):
    folder = Path(arguments.out, "calibrated", "nominal")
    return ngspice.parse((folder / "run.log").read_text())["m1_ua_c8"]


# code 8 without mismatch over the corners, temperatures and supplies

def points(arguments):
    netlist = subckt(arguments.netlist)
    cases = [("tt", 27, 1.2)] + [(corner, temp, vdd) for corner in arguments.corners
                                 for temp in (-40, 85) for vdd in (1.08, 1.32)]
    jobs = [(Path(arguments.out, "points", f"{corner}_{temp}_{vdd}"), deck(netlist, corner, temp, vdd, 0, [8]),
             wanted([8])) for corner, temp, vdd in cases]
    results = simulate(jobs)
    base = results[0]["idd_ma_c8"]
    print(f"{'point':20s} {'supply mA':>9s} {'over tt':>7s} {'M1 uA':>7s} {'M3 uA':>7s} {'replica':>7s}"
          f" {'M1 over the largest bias branch':>32s}")
    for (corner, temp, vdd), figures in zip(cases, results):
        branches = {device: figures[f"{device}_ua_c8"] for device in BRANCHES}
        largest = max(branches, key=branches.get)
        print(f"{corner + f' {temp} C {vdd} V':20s} {figures['idd_ma_c8']:9.4f} {figures['idd_ma_c8'] / base:7.3f}"
              f" {figures['m1_ua_c8']:7.1f} {figures['m3_ua_c8']:7.1f} {figures['replica_ua_c8']:7.3f}"
              f" {figures['m1_ua_c8'] / branches[largest]:26.1f} ({largest.upper()})")


# code 8 over mismatch at the corners of the current_mismatch row, the supply counted whole

def corners(arguments):
    netlist = subckt(arguments.netlist)
    seeds = range(1, arguments.samples + 1)
    points = [(corner, temp) for corner in arguments.corners for temp in (-40, 85)]
    jobs = [(Path(arguments.out, "corners", f"{corner}_{temp}", f"seed_{seed}"),
             deck(netlist, corner, temp, 1.32, seed, [8]), wanted([8]))
            for corner, temp in points for seed in seeds]
    results = simulate(jobs)
    worst = 0.0
    for index, (corner, temp) in enumerate(points):
        supply = [figures["idd_ma_c8"] for figures in results[index * len(seeds):(index + 1) * len(seeds)]]
        over = sum(value > 3 for value in supply)
        worst = max(worst, max(supply))
        print(f"{corner:8s} {temp:4d} C: mean {statistics.fmean(supply):.4f} mA, worst {max(supply):.4f} mA"
              f" (seed {supply.index(max(supply)) + 1}), {over} of {len(supply)} above 3 mA")
    print(f"worst of all: {worst:.4f} mA")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=("groups", "trim", "calibrated", "points", "corners"))
    parser.add_argument("--netlist", default=ROOT / "build/netlist/osi_lna.spice")
    parser.add_argument("--out", default=ROOT / "build/study")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--devices", nargs="+", help="groups: study these devices one by one instead")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    arguments = parser.parse_args(argv)
    if not 2 <= arguments.samples <= 200:
        parser.error("--samples must be from 2 to 200")
    try:
        {"groups": groups, "trim": trim, "calibrated": calibrated, "points": points,
         "corners": corners}[arguments.study](arguments)
    except (StudyError, ngspice.SimulationError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
