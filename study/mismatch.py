"""Mismatch study of the osi_lna bias network: which device group sets the spread of the core current."""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flugmid import benches, ngspice, spec  # noqa: E402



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
WORKERS = 3

# replica-scale takes only the replica of the sizes before the resize, 1/24 of an output branch
BASE_SCALE = 24
BIAS = ("reference", "trim", "pmos_mirror", "vbn_diode", "replica")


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
    # The same sections and seed option as the sign-off decks, so seed N here draws as sample N there.
    lines = [
        f"* osi_lna mismatch study at {corner}, {temp} C, {vdd} V, seed {seed}",
        *ngspice.sample_models(mos, res, cap, mismatch=bool(seed)),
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
            f"let outp_v_c{code} = v(outp)",
            f"let outr_v_c{code} = v(xdut.outr)",
            f"print idd_ma_c{code} m1_ua_c{code} m3_ua_c{code} replica_ua_c{code} outp_v_c{code} outr_v_c{code}",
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
    names = ["idd_ma", "m1_ua", "m3_ua", "replica_ua", "outp_v", "outr_v"] + [f"{device}_ua" for device in BRANCHES]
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


def shares(row, total):
    """Each spread of a row as a share of the variance of the matching spread with all mismatch on."""
    row, total = list(row), list(total)
    values = row + total
    if not row or len(row) != len(total) or not all(math.isfinite(value) and value >= 0 for value in values):
        raise StudyError(f"shares need two equal lists of finite spreads, not {row} and {total}")
    if not all(value > 0 for value in total):
        raise StudyError(f"a share of a total spread of zero: {total}")
    return [(value / whole) ** 2 for value, whole in zip(row, total)]


def target_ua(denominator=BASE_SCALE, base=None):
    """The replica target in uA, base (default the spec's) scaled from a 1/BASE_SCALE replica to 1/denominator."""
    copies(denominator)
    if base is None:
        base = SPEC.replica_target_ua
    if not (math.isfinite(base) and base > 0):
        raise StudyError(f"a replica target of {base} uA")
    return base * BASE_SCALE / denominator


def copies(denominator):
    if isinstance(denominator, bool) or not isinstance(denominator, int) or denominator < 1 \
            or BASE_SCALE % denominator:
        raise StudyError(f"a replica of 1/{denominator} is not a whole number of 1/{BASE_SCALE} replicas")
    return BASE_SCALE // denominator


# group study

def configurations(arguments):
    every = [name for names in GROUPS.values() for name in names]
    chosen = dict(GROUPS)
    if arguments.devices:
        chosen = {name: [name] for name in arguments.devices}
    return {"all": every, "none": [], **chosen}


def groups(arguments):
    netlist = subckt(arguments.netlist)
    chosen = configurations(arguments)
    seeds = range(1, arguments.samples + 1)
    jobs, keys = [], []
    for configuration, enabled in chosen.items():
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
        cells = " ".join(f"{100 * value:9.2f} {share:6.2f}" for value, share in zip(row, shares(row, table["all"])))
        print(f"{configuration:12s} {cells}")
    sums = [sum((table[group][index] / table["all"][index]) ** 2 for group in list(chosen)[2:])
            for index in range(3)]
    print("sum of the group shares (variance): " + " ".join(f"{value:.2f}" for value in sums))



# trim range over the process corners, no mismatch

def trim(arguments):
    netlist = subckt(arguments.netlist)
    codes = list(range(16))
    target = target_ua(base=arguments.target)
    jobs = [(Path(arguments.out, "trim", corner), deck(netlist, corner, 27, 1.2, 0, codes), wanted(codes))
            for corner in CORNERS]
    results = dict(zip(CORNERS, simulate(jobs)))
    given = "--target" if arguments.target is not None else "test.replica_target_ua"
    print(f"target replica current ({given}): {target:.3f} uA")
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
    target = target_ua(base=arguments.target)
    simulate([(Path(arguments.out, "calibrated", "nominal"), deck(netlist, "tt", 27, 1.2, 0, [8]), wanted([8]))])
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


# calibration as the benches do it, sample by sample

def calibration_code(replica, target):
    """The smallest trim code whose replica current reaches the target, or None."""
    if len(replica) != 16 or not all(math.isfinite(value) for value in [*replica, target]):
        raise StudyError(f"a code needs 16 finite replica currents and a finite target, not {replica} and {target}")
    return next((code for code in range(16) if replica[code] >= target), None)


class Calibration:
    """Calibrated M1 current, replica current at code 8 and the misses over a set of samples."""

    def __init__(self, samples, target):
        if not samples:
            raise StudyError("no samples to calibrate")
        self.m1, self.replica, self.codes, self.missed, self.high = [], [], {}, [], []
        for seed, figures in samples.items():
            replica = [figures[f"replica_ua_c{code}"] for code in range(16)]
            self.replica.append(figures["replica_ua_c8"])
            code = calibration_code(replica, target)
            if replica[0] > target:
                self.high.append(seed)
            if code is None:
                self.missed.append(seed)
                continue
            self.codes[seed] = code
            self.m1.append(figures[f"m1_ua_c{code}"])

    def spreads(self, name):
        if len(self.m1) < 2:
            raise StudyError(f"{name}: fewer than two samples reach the target")
        return [spread(self.m1), spread(self.replica)]

    def span(self):
        """The calibrated M1 range about its mean, in percent."""
        mean = statistics.fmean(self.m1)
        return 100 * (min(self.m1) / mean - 1), 100 * (max(self.m1) / mean - 1)


def calibrated_groups(arguments):
    netlist = subckt(arguments.netlist)
    corner, temp, vdd = arguments.corner, SPEC.test_temp_c, SPEC.test_vdd_v
    codes = list(range(16))
    target = target_ua(base=arguments.target)
    seeds = range(1, arguments.samples + 1)
    chosen = configurations(arguments)
    jobs, keys = [], []
    for configuration, enabled in chosen.items():
        text = study_netlist(netlist, set(enabled))
        for seed in seeds if enabled else [1]:
            folder = Path(arguments.out, "calibrated_groups", corner, configuration, f"seed_{seed}")
            jobs.append((folder, deck(text, corner, temp, vdd, seed, codes), wanted(codes)))
            keys.append((configuration, seed))
    results = {}
    for (configuration, seed), figures in zip(keys, simulate(jobs)):
        results.setdefault(configuration, {})[seed] = figures

    nominal = results.pop("none")[1]
    code = calibration_code([nominal[f"replica_ua_c{code}"] for code in codes], target)
    reached = f"code {code}, M1 {nominal[f'm1_ua_c{code}']:.1f} uA" if code is not None else "no code"
    print(f"calibrated at {corner}, {temp:g} C, {vdd:g} V to {target:.3f} uA over {len(seeds)} seeds;"
          f" mismatch off: {reached}, replica {nominal['replica_ua_c8']:.3f} uA at code 8")
    print(f"{'group':12s} {'M1 cal s/m %':>12s} {'share':>6s} {'repl c8 s/m %':>13s} {'share':>6s}"
          f" {'M1 cal range %':>16s} {'no code':>7s} {'high at 0':>9s}")
    table = {configuration: Calibration(samples, target) for configuration, samples in results.items()}
    rows = {configuration: outcome.spreads(configuration) for configuration, outcome in table.items()}
    for configuration, outcome in table.items():
        row = rows[configuration]
        cells = " ".join(f"{100 * value:{width}.2f} {share:6.2f}"
                         for value, share, width in zip(row, shares(row, rows["all"]), (12, 13)))
        low, high = outcome.span()
        print(f"{configuration:12s} {cells} {low:+7.1f} {high:+7.1f} {len(outcome.missed):7d} {len(outcome.high):9d}")
    sums = [sum(shares(rows[group], rows["all"])[index] for group in list(chosen)[2:]) for index in range(2)]
    print("sum of the group shares (variance): " + " ".join(f"{value:.2f}" for value in sums))
    missed = table["all"].missed
    print(f"all mismatch on: {len(missed)} of {len(seeds)} samples reach no code"
          f" ({', '.join(f'seed {seed}' for seed in missed) or 'none'}), left out of the calibrated spread")


# study netlists with another replica

def device_line(netlist, name):
    """The one instance line of a device and its parameters, in the netlist's own spelling."""
    lines = [line for line in netlist.splitlines() if DEVICE.match(line) and line.split()[0].upper() == "X" + name]
    if len(lines) != 1:
        raise StudyError(f"{len(lines)} instances of X{name} in the netlist, not one")
    return lines[0], dict(re.findall(r"\b(w|l|ng)=(\S+)", lines[0]))


def microns(text, name):
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)u", text or "")
    if not match or float(match[1]) <= 0:
        raise StudyError(f"X{name}: {text!r} is not a size in um")
    return float(match[1])


def resized(line, parameter, value):
    return re.sub(rf"\b{parameter}=\S+", f"{parameter}={value}", line)


def repeated(line, count):
    """The line and count - 1 copies named X<name>_2 on, so that X<name> keeps its probes."""
    name, rest = line.split(maxsplit=1)
    return [line] + [f"{name}_{index} {rest}" for index in range(2, count + 1)]


def base_replica(netlist):
    """Refuses a netlist whose replica is not 1/BASE_SCALE of a branch, MR1 against M1."""
    _, m1_sizes = device_line(netlist, "M1")
    _, mr1_sizes = device_line(netlist, "MR1")
    scale = microns(m1_sizes.get("w"), "M1") / microns(mr1_sizes.get("w"), "MR1")
    if not math.isclose(scale, BASE_SCALE):
        raise StudyError(f"the replica is 1/{scale:g} of a branch, and only a 1/{BASE_SCALE} replica can be scaled")


def scaled_replica(netlist, denominator, pmos=True, load=1.0):
    """The netlist with a 1/denominator replica, with or without MR3, RLR's length times load."""
    if not (math.isfinite(load) and load > 0):
        raise StudyError(f"a load factor of {load}")
    count = copies(denominator)
    base_replica(netlist)
    mr1, _ = device_line(netlist, "MR1")
    mr3, _ = device_line(netlist, "MR3")
    rlr, rlr_sizes = device_line(netlist, "RLR")
    length = microns(rlr_sizes.get("l"), "RLR") * load / count
    replace = {
        mr1: repeated(mr1, count),
        mr3: repeated(mr3, count) if pmos else [],
        rlr: [resized(rlr, "l", f"{length:.6g}u")],
    }
    lines = []
    for line in netlist.splitlines():
        lines += replace.get(line, [line])
    return "\n".join(lines) + "\n"


def split_fingers(netlist, names):
    """The netlist with each named multi-finger MOS drawn as ng one-finger instances."""
    lines = netlist.splitlines()
    for name in names:
        line, sizes = device_line(netlist, name)
        fingers = sizes.get("ng", "")
        if not fingers.isdigit() or int(fingers) < 1:
            raise StudyError(f"X{name}: {fingers!r} is not a finger count")
        width = microns(sizes.get("w"), name) / int(fingers)
        one = resized(resized(line, "w", f"{width:.6g}u"), "ng", "1")
        index = lines.index(line)
        lines[index:index + 1] = repeated(one, int(fingers))
    return "\n".join(lines) + "\n"


def bias_mos():
    return [name for group in BIAS for name in GROUPS[group] if name.startswith("M")]


def compare(arguments, cases, study):
    """Nominal and mismatch figures, then the calibrated spread, for each (netlist, target) case."""
    corner, temp, vdd = arguments.corner, SPEC.test_temp_c, SPEC.test_vdd_v
    codes = list(range(16))
    seeds = range(0, arguments.samples + 1)
    jobs, keys = [], []
    for label, (text, _) in cases.items():
        for seed in seeds:
            folder = Path(arguments.out, study, corner, re.sub(r"\W+", "_", label), f"seed_{seed}")
            jobs.append((folder, deck(text, corner, temp, vdd, seed, codes), wanted(codes)))
            keys.append((label, seed))
    results = {}
    for (label, seed), figures in zip(keys, simulate(jobs)):
        results.setdefault(label, {})[seed] = figures

    print(f"{corner}, {temp:g} C, {vdd:g} V, {len(seeds) - 1} seeds")
    print(f"{'case':22s} {'target uA':>9s} {'repl c8 uA':>10s} {'code':>4s} {'drain mV':>8s} {'repl s/m %':>10s}"
          f" {'M1 c8 s/m %':>11s} {'M1 cal s/m %':>12s} {'M1 cal range %':>15s} {'no code':>7s} {'high at 0':>9s}")
    for label, (_, target) in cases.items():
        nominal = results[label].pop(0)
        code = calibration_code([nominal[f"replica_ua_c{code}"] for code in codes], target)
        outcome = Calibration(results[label], target)
        m1_spread, replica_spread = outcome.spreads(label)
        code8 = spread(figures["m1_ua_c8"] for figures in results[label].values())
        low, high = outcome.span()
        drain = 1e3 * (nominal["outr_v_c8"] - nominal["outp_v_c8"])
        print(f"{label:22s} {target:9.3f} {nominal['replica_ua_c8']:10.3f} {'-' if code is None else code:>4}"
              f" {drain:+8.1f} {100 * replica_spread:10.2f} {100 * code8:11.2f} {100 * m1_spread:12.2f}"
              f" {low:+7.1f} {high:+7.1f} {len(outcome.missed):7d} {len(outcome.high):9d}")


def replica_scale(arguments):
    netlist = subckt(arguments.netlist)
    base_replica(netlist)
    target = target_ua(base=arguments.target)
    folder = Path(arguments.out, "replica_scale", "load")
    base = simulate([(folder, deck(netlist, "tt", SPEC.test_temp_c, SPEC.test_vdd_v, 0, [8]), wanted([8]))])[0]
    # Without MR3 the load carries all of MR1's current, so RLR is shortened by the nominal replica over MR1
    # current to keep the drain where OUTP sits, and the target rises by the same factor.
    share = base["replica_ua_c8"] / base["mr1_ua_c8"]
    print(f"without MR3: RLR length and 1/target times {share:.4f} (replica over MR1 current, tt, code 8)")
    cases = {}
    for pmos in (True, False):
        for denominator in (24, 12, 8):
            label = f"1/{denominator}" + ("" if pmos else " without MR3")
            load = 1.0 if pmos else share
            cases[label] = (scaled_replica(netlist, denominator, pmos, load),
                            target_ua(denominator, target) / load)
    compare(arguments, cases, "replica_scale")


def fingers(arguments):
    netlist = subckt(arguments.netlist)
    target = target_ua(base=arguments.target)
    cases = {"schematic": (netlist, target), "bias in 1-finger MOS": (split_fingers(netlist, bias_mos()), target)}
    compare(arguments, cases, "fingers")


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


STUDIES = ("groups", "trim", "calibrated", "points", "corners", "calibrated-groups", "replica-scale", "fingers")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=STUDIES)
    parser.add_argument("--netlist", default=ROOT / "build/netlist/osi_lna.spice")
    parser.add_argument("--out", default=ROOT / "build/study")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--devices", nargs="+", help="groups: study these devices one by one instead")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--corner", default="tt", choices=list(CORNERS),
                        help="calibrated-groups, replica-scale, fingers: the process corner, at the test condition")
    parser.add_argument("--target", type=float,
                        help="replica target in uA, default the spec's test.replica_target_ua;"
                             " replica-scale takes it as the target of the 1/24 replica")
    arguments = parser.parse_args(argv)
    if not 2 <= arguments.samples <= 200:
        parser.error("--samples must be from 2 to 200")
    if arguments.target is not None and not (math.isfinite(arguments.target) and arguments.target > 0):
        parser.error("--target must be a current above 0 uA")
    try:
        {"groups": groups, "trim": trim, "calibrated": calibrated, "points": points, "corners": corners,
         "calibrated-groups": calibrated_groups, "replica-scale": replica_scale,
         "fingers": fingers}[arguments.study](arguments)
    except (StudyError, ngspice.SimulationError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
