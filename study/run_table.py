"""Runs of the sign-off spec stage and their one-core cost, read from sign-off's own run folders."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/signoff/osi_lna")


class TableError(RuntimeError):
    pass


def mtime(path, missing=""):
    try:
        return path.stat().st_mtime_ns
    except FileNotFoundError:
        raise TableError(f"{path}: no such file{missing}") from None


def run_seconds(folder):
    """One-core seconds of a run: ngspice from its deck to its log, then the post script if the bench has one,
    or a command bench's command from its command line to its log."""
    # command.log.cmd is written before the command starts, as post.log.cmd is for a post script
    command = folder / "command.log.cmd"
    if command.exists():
        seconds = (mtime(folder / "command.log", ", so the command never finished") - mtime(command)) / 1e9
        if seconds < 0:
            raise TableError(f"{folder / 'command.log'}: written {-seconds:.3f} s before command.log.cmd")
        return seconds

    deck, log = folder / "run.sp", folder / "run.log"
    seconds = (mtime(log, ", so the run never finished") - mtime(deck)) / 1e9
    if seconds < 0:
        raise TableError(f"{log}: written {-seconds:.3f} s before run.sp")

    # post.log.cmd is written before the script starts, so it marks a post script whose log is missing
    post_log = folder / "post.log"
    if post_log.exists() or (folder / "post.log.cmd").exists():
        post = (mtime(post_log, ", so the post script never finished") - mtime(log)) / 1e9
        if post < 0:
            raise TableError(f"{post_log}: written {-post:.3f} s before run.log")
        seconds += post
    return seconds


def bench_runs(spec_folder):
    """The seconds of every run, by bench."""
    if not spec_folder.is_dir():
        raise TableError(f"{spec_folder}: no such folder")
    runs = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise TableError(f"{bench}: holds no run")
        runs[bench.name] = [run_seconds(point) for point in points]
    if not runs:
        raise TableError(f"{spec_folder}: holds no run")
    return runs


def stage_seconds(report):
    """The wall time of the spec stage in report.json."""
    try:
        text = report.read_text()
    except FileNotFoundError:
        raise TableError(f"{report}: no such file") from None
    except OSError as error:
        raise TableError(f"{report}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise TableError(f"{report}: not JSON ({error})") from None
    try:
        seconds = data["checks"]["spec"]["seconds"]
    except (KeyError, TypeError):
        raise TableError(f"{report}: no checks.spec.seconds") from None
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
            or seconds <= 0:
        raise TableError(f"{report}: checks.spec.seconds is {seconds!r}, not a time in seconds")
    return float(seconds)


def table(runs, wall, cores):
    """The lines of the run table, with the sum of its runs against the stage's wall time."""
    total = sum(sum(seconds) for seconds in runs.values())
    count = sum(len(seconds) for seconds in runs.values())
    if total <= 0:
        raise TableError(f"the {count} runs add up to {total:g} s, so no overhead factor can be taken")
    lines = ["| Bench | Runs | Total | Each |", "|---|---|---|---|"]
    for name, seconds in runs.items():
        bench_total = sum(seconds)
        lines.append(f"| {name} | {len(seconds)} | {bench_total:.1f} s | {bench_total / len(seconds):.2f} s |")
    lines.append(f"| all | {count} | {total:.1f} s | |")
    lines.append("")
    lines.append(f"The spec stage took {wall:.1f} s on {cores} cores against {total / cores:.1f} s of runs a core,"
                 f" an overhead factor of {wall / (total / cores):.2f}.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / FOLDER,
                        help=f"a sign-off run's folder, default {FOLDER}")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)),
                        help="cores that the runs shared, default the usable cores")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cores < 1:
            raise TableError(f"--cores {arguments.cores} is not a count of 1 or more")
        wall = stage_seconds(arguments.folder / "report.json")
        runs = bench_runs(arguments.folder / "spec")
        lines = table(runs, wall, arguments.cores)
    except TableError as error:
        print(f"run_table: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"run_table: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
