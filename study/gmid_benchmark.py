"""Time of one direct ngspice operating point against one table look-up, and of building every table."""

import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flugmid import gmid, ngspice  # noqa: E402
from flugmid.kit import load_kit  # noqa: E402

OPERATING_POINTS = 20
LOOKUPS = 2000

# one bias for both ways: tt, 27 C, L = 0.13 um, VGS = VDS = 0.6 V, VSB = 0
BIAS = {"corner": "tt", "temp": 27, "length": 0.13, "vds": 0.6, "vsb": 0.0, "vgs": 0.6}


def direct_deck(kit):
    device = kit.MOS_OSDI_INSTANCE[kit.NMOS]
    return "\n".join([
        "* one operating point of one lv NMOS",
        f".lib {kit.corner_library('mos')} mos_{BIAS['corner']}",
        f".temp {BIAS['temp']}",
        f"vg g 0 {BIAS['vgs']}",
        f"vd d 0 {BIAS['vds']}",
        f"xm d g 0 0 {kit.NMOS} w=1u l={BIAS['length']}u ng=1",
        ".control",
        "op",
        f"let id = @n.xm.{device}[ids]",
        f"let gm = @n.xm.{device}[gm]",
        "print id gm",
        ".endc",
        ".end",
    ]) + "\n"


def time_direct(kit, folder):
    deck = direct_deck(kit)
    times = []
    for _ in range(OPERATING_POINTS):
        start = time.perf_counter()
        ngspice.run(deck, folder, want=("id", "gm"))
        times.append(time.perf_counter() - start)
    return statistics.median(times)


def time_lookup(kit, tables):
    bias = dict(BIAS)
    start = time.perf_counter()
    gmid.lookup(("id_w", "gm_w"), kit.NMOS, folder=tables, **bias)
    first = time.perf_counter() - start
    start = time.perf_counter()
    for _ in range(LOOKUPS):
        gmid.lookup(("id_w", "gm_w"), kit.NMOS, folder=tables, **bias)
    return first, (time.perf_counter() - start) / LOOKUPS


def time_build(cpus, folder):
    start = time.perf_counter()
    subprocess.run([sys.executable, "-m", "flugmid.gmid", "--out", str(folder), "--jobs", str(len(cpus))],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL, preexec_fn=lambda: os.sched_setaffinity(0, cpus))
    return time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=ROOT / gmid.DEFAULT_FOLDER, type=Path, help="tables to look up in")
    parser.add_argument("--cpus", help="two CPU numbers for the builds, such as 2,3; default the first two usable")
    arguments = parser.parse_args()
    cpus = [int(cpu) for cpu in arguments.cpus.split(",")] if arguments.cpus else sorted(os.sched_getaffinity(0))[:2]
    if len(cpus) != 2:
        parser.error("--cpus needs two CPU numbers")

    kit = load_kit(gmid.DEFAULT_KIT)
    with tempfile.TemporaryDirectory(prefix="gmid-benchmark-") as scratch:
        scratch = Path(scratch)
        direct = time_direct(kit, scratch / "op")
        first, lookup = time_lookup(kit, arguments.tables)
        print(f"direct operating point: {direct * 1e3:.1f} ms (median of {OPERATING_POINTS} ngspice runs)")
        print(f"look-up: {lookup * 1e6:.1f} us (mean of {LOOKUPS} calls; the first call, which reads the table,"
              f" {first * 1e3:.0f} ms)")
        print(f"direct over look-up: {direct / lookup:.0f}")

        for count in (1, 2):
            folder = scratch / f"tables_{count}"
            seconds = time_build(cpus[:count], folder)
            files = sorted(folder.glob("*.npz"))
            size = sum(path.stat().st_size for path in files)
            print(f"build of {len(files)} tables on {count} core{'s' if count > 1 else ''}"
                  f" (CPU {','.join(map(str, cpus[:count]))}): {seconds:.1f} s, {size / 1e6:.1f} MB on disk")


if __name__ == "__main__":
    main()
