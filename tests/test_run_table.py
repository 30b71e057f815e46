"""The run table of the spec stage, on run folders made here with their modification times set."""
import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

_loader = importlib.util.spec_from_file_location("study_run_table", ROOT / "study/run_table.py")
run_table = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(run_table)

START = 1_700_000_000


def stamp(path, seconds):
    nanoseconds = round((START + seconds) * 1e9)
    os.utime(path, ns=(nanoseconds, nanoseconds))


def make_run(folder, bench, point, ngspice, post=None, offset=0.0):
    """A run folder whose ngspice took 'ngspice' seconds and its post script 'post' seconds."""
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n.end\n")
    (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (run / "run.log").write_text("ngspice output\n")
    stamp(run / "run.sp", offset)
    stamp(run / "run.log", offset + ngspice)
    if post is not None:
        (run / "post.log.cmd").write_text("python -m flugmid.tone\n")
        (run / "post.log").write_text("iip3 = 1\n")
        stamp(run / "post.log", offset + ngspice + post)
    return run


def make_command_run(folder, bench, point, seconds, offset=0.0):
    """A run folder of a command bench whose command took 'seconds', with the ngspice files it wrote itself."""
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python -m flugmid.tone --run tone.sp tone_sample.sp\n")
    (run / "deck.sp").write_text("* deck\n.end\n")
    (run / "run.log").write_text("ngspice output\n")
    (run / "command.log").write_text("iip3_dbm = 1\n")
    stamp(run / "command.log.cmd", offset)
    stamp(run / "deck.sp", offset + 0.1)
    stamp(run / "run.log", offset + 0.2)
    stamp(run / "command.log", offset + seconds)
    return run


def write_report(folder, spec_seconds=6.0):
    folder.mkdir(parents=True, exist_ok=True)
    checks = {"spec": {"seconds": spec_seconds}, "faults": {"seconds": 40.0}}
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))


@pytest.fixture
def sample(tmp_path):
    """Two benches, ac at 2.0, 3.5 and 1.0 s and op at 1.25 and 0.75 s."""
    write_report(tmp_path)
    for index, seconds in enumerate([2.0, 3.5, 1.0]):
        make_run(tmp_path, "ac", f"tt_temp_27_vdd_1.2_sample_{index}", seconds, offset=10.0 * index)
    make_run(tmp_path, "op", "tt_temp_27_vdd_1.2", 1.25)
    make_run(tmp_path, "op", "ss_temp_85_vdd_1.08", 0.75, offset=3.0)
    return tmp_path


def rows(output):
    return [line for line in output.splitlines() if line.startswith("| ")]


def test_counts_sums_and_means(sample, capsys):
    assert run_table.main([str(sample), "--cores", "2"]) == 0
    assert rows(capsys.readouterr().out) == [
        "| Bench | Runs | Total | Each |",
        "| ac | 3 | 6.5 s | 2.17 s |",
        "| op | 2 | 2.0 s | 1.00 s |",
        "| all | 5 | 8.5 s | |",
    ]


def test_overhead_factor(sample, capsys):
    # 6.0 s of wall time against 8.5 s of runs on 2 cores
    assert run_table.main([str(sample), "--cores", "2"]) == 0
    output = capsys.readouterr().out
    assert "The spec stage took 6.0 s on 2 cores against 4.2 s of runs a core, an overhead factor of 1.41." in output


def test_one_core(sample, capsys):
    assert run_table.main([str(sample), "--cores", "1"]) == 0
    assert "on 1 cores against 8.5 s of runs a core, an overhead factor of 0.71." in capsys.readouterr().out


def test_cores_default_to_the_usable_ones(sample, capsys):
    assert run_table.main([str(sample)]) == 0
    assert f"on {len(os.sched_getaffinity(0))} cores" in capsys.readouterr().out


def test_post_script_time_is_added(tmp_path):
    make_run(tmp_path, "tone", "tt_temp_27_vdd_1.2", 30.0, post=0.5)
    make_run(tmp_path, "tone", "ff_temp_85_vdd_1.08", 32.0, post=0.25, offset=40.0)
    assert run_table.bench_runs(tmp_path / "spec") == {"tone": pytest.approx([32.25, 30.5])}


def test_command_run_counts_the_whole_command(tmp_path):
    make_command_run(tmp_path, "tone", "tt_sample_1", 41.0)
    make_command_run(tmp_path, "tone", "ff_temp_85_vdd_1.08", 18.5, offset=50.0)
    assert run_table.bench_runs(tmp_path / "spec") == {"tone": pytest.approx([18.5, 41.0])}


def test_command_that_never_ended_is_refused(sample, capsys):
    run = make_command_run(sample, "tone", "tt_sample_1", 41.0)
    (run / "command.log").unlink()
    refused(sample, capsys, f"{run / 'command.log'}: no such file, so the command never finished")


def test_negative_command_time_is_refused(sample, capsys):
    run = make_command_run(sample, "tone", "tt_sample_1", -0.5)
    refused(sample, capsys, f"{run / 'command.log'}: written 0.500 s before command.log.cmd")


def test_run_of_zero_seconds_counts(tmp_path):
    make_run(tmp_path, "op", "tt_temp_27_vdd_1.2", 0.0)
    make_run(tmp_path, "op", "ss_temp_85_vdd_1.08", 1.5)
    assert run_table.bench_runs(tmp_path / "spec") == {"op": pytest.approx([1.5, 0.0])}


@pytest.mark.parametrize("order", [("tone", "ac"), ("ac", "tone")], ids=["tone first", "ac first"])
def test_two_benches_in_both_orders(tmp_path, capsys, order):
    seconds = {"ac": (3.0, None), "tone": (35.0, 1.0)}
    write_report(tmp_path, 20.0)
    for bench in order:
        ngspice, post = seconds[bench]
        make_run(tmp_path, bench, "tt_temp_27_vdd_1.2", ngspice, post)
    assert run_table.main([str(tmp_path), "--cores", "2"]) == 0
    assert rows(capsys.readouterr().out)[1:] == [
        "| ac | 1 | 3.0 s | 3.00 s |",
        "| tone | 1 | 36.0 s | 36.00 s |",
        "| all | 2 | 39.0 s | |",
    ]


def test_small_stage_time_is_taken(tmp_path, capsys):
    write_report(tmp_path, 0.001)
    make_run(tmp_path, "op", "tt_temp_27_vdd_1.2", 1.0)
    assert run_table.main([str(tmp_path), "--cores", "1"]) == 0
    assert "an overhead factor of 0.00." in capsys.readouterr().out


def refused(folder, capsys, expected, *options):
    assert run_table.main([str(folder), *options]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    lines = output.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("run_table: "), output.err
    assert expected in lines[0], lines[0]


def test_missing_report_is_refused(sample, capsys):
    (sample / "report.json").unlink()
    refused(sample, capsys, f"{sample / 'report.json'}: no such file")


def test_unreadable_report_is_refused(sample, capsys):
    (sample / "report.json").unlink()
    (sample / "report.json").mkdir()
    refused(sample, capsys, f"{sample / 'report.json'}: Is a directory")


def test_garbled_report_is_refused(sample, capsys):
    (sample / "report.json").write_text('{"checks": {"spec": {"seconds": 6.0}')
    refused(sample, capsys, f"{sample / 'report.json'}: not JSON")


@pytest.mark.parametrize("data", [
    {"checks": {"spec": {"verdict": "PASS"}}},
    {"checks": {"faults": {"seconds": 40.0}}},
    {"verdict": "PASS"},
    {"checks": ["spec"]},
    [],
], ids=["spec without seconds", "no spec", "no checks", "checks a list", "a list"])
def test_report_without_spec_seconds_is_refused(sample, capsys, data):
    (sample / "report.json").write_text(json.dumps(data))
    refused(sample, capsys, f"{sample / 'report.json'}: no checks.spec.seconds")


@pytest.mark.parametrize("seconds", [0, -1.0, "6.0", None, True, float("nan"), float("inf")],
                         ids=["zero", "negative", "text", "null", "boolean", "nan", "inf"])
def test_spec_seconds_that_are_no_time_are_refused(sample, capsys, seconds):
    write_report(sample, seconds)
    refused(sample, capsys, "checks.spec.seconds is ")


def test_missing_spec_folder_is_refused(tmp_path, capsys):
    write_report(tmp_path)
    refused(tmp_path, capsys, f"{tmp_path / 'spec'}: no such folder")


def test_empty_spec_folder_is_refused(tmp_path, capsys):
    write_report(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| row |\n")
    refused(tmp_path, capsys, f"{tmp_path / 'spec'}: holds no run")


def test_bench_without_runs_is_refused(sample, capsys):
    (sample / "spec" / "tone").mkdir()
    refused(sample, capsys, f"{sample / 'spec' / 'tone'}: holds no run")


def test_run_without_log_is_refused(sample, capsys):
    run = sample / "spec" / "op" / "tt_temp_27_vdd_1.2"
    (run / "run.log").unlink()
    refused(sample, capsys, f"{run / 'run.log'}: no such file, so the run never finished")


def test_run_without_deck_is_refused(sample, capsys):
    run = sample / "spec" / "ac" / "tt_temp_27_vdd_1.2_sample_1"
    (run / "run.sp").unlink()
    refused(sample, capsys, f"{run / 'run.sp'}: no such file")


def test_post_that_never_ended_is_refused(sample, capsys):
    run = make_run(sample, "tone", "tt_temp_27_vdd_1.2", 30.0, post=0.5)
    (run / "post.log").unlink()
    refused(sample, capsys, f"{run / 'post.log'}: no such file, so the post script never finished")


def test_negative_run_time_is_refused(sample, capsys):
    run = make_run(sample, "sp", "tt_temp_27_vdd_1.2", -0.001)
    refused(sample, capsys, f"{run / 'run.log'}: written 0.001 s before run.sp")


def test_negative_post_time_is_refused(sample, capsys):
    run = make_run(sample, "tone", "tt_temp_27_vdd_1.2", 30.0, post=-0.25)
    refused(sample, capsys, f"{run / 'post.log'}: written 0.250 s before run.log")


def test_runs_of_no_time_are_refused(tmp_path, capsys):
    write_report(tmp_path)
    make_run(tmp_path, "op", "tt_temp_27_vdd_1.2", 0.0)
    refused(tmp_path, capsys, "the 1 runs add up to 0 s")


def test_zero_cores_are_refused(sample, capsys):
    refused(sample, capsys, "--cores 0 is not a count of 1 or more", "--cores", "0")
