import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from signals import CASES
from termdualband import MeasureError, sequencer
from termdualband.sequencer import count, counts, measure

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "count_kept_across_dropout.patch"
FAILING = (CASES / "sequencer_bench_failing.txt").read_text()
UNKNOWN = (CASES / "sequencer_reset_unknown.txt").read_text()


def rtl_copy(tmp_path, patch=None):
    """A copy of the project's rtl/ under tmp_path/project, with a patch applied."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", project / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=project, check=True)
    run = tmp_path / "run"
    run.mkdir()
    return project, run


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_counts_of_a_failing_bench():
    assert counts(FAILING, ("failures", "checks")) == {"failures": 943, "checks": 41090}


def test_counts_of_a_reset_test_with_unknowns():
    assert counts(UNKNOWN, ("unknown_outputs", "samples")) == {"unknown_outputs": 3,
                                                               "samples": 504}


def test_count_takes_its_own_line_in_either_order():
    assert count("failures = 2\nchecks = 40\n", "failures") == 2
    assert count("checks = 40\nfailures = 2\n", "failures") == 2
    assert count("failures = 2\nchecks = 40\n", "checks") == 40
    assert count("  failures=0  \n", "failures") == 0


def test_failure_lines_are_not_counts():
    text = "FAIL: further failures are counted but not printed\nfailures = 5\n"
    assert count(text, "failures") == 5


@pytest.mark.parametrize("text", ["", "checks = 40\n", "failure = 1\n", "FAIL at 3 ns\n"])
def test_missing_count_line_fails(text):
    with pytest.raises(MeasureError, match="no 'failures = N' line"):
        count(text, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 3x", "failures = -1",
                                  "failures = 2.5", "failures: 3", "failures = 1 2",
                                  "failures = x"])
def test_garbled_count_line_fails(line):
    with pytest.raises(MeasureError, match="cannot read"):
        count(f"checks = 40\n{line}\n", "failures")


@pytest.mark.parametrize("text", ["failures = 0\nfailures = 0\n", "failures = 0\nfailures = 3\n",
                                  "failures = 3\nfailures = 0\n"])
def test_repeated_count_line_fails(text):
    with pytest.raises(MeasureError, match="2 lines of failures"):
        count(text, "failures")


def test_real_benches_on_the_real_design(tmp_path):
    figures = measure(ROOT, tmp_path)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] >= 20000
    assert figures["samples"] >= 400


def test_planted_fault_fails_the_bench(tmp_path):
    project, run = rtl_copy(tmp_path, FAULT)
    figures = measure(project, run)
    assert figures["failures"] > 0
    log = (run / "wake_sequencer_tb.log").read_text()
    assert "R3: fast charge after the dropout: fast charge of 9 cycles, count 15" in log


def test_command_prints_the_figures(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "termdualband.sequencer"], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == ["failures", "checks", "unknown_outputs", "samples"]
    values = {name: int(value) for name, value in lines}
    assert values["failures"] == 0 and values["unknown_outputs"] == 0
    assert values["checks"] >= 20000 and values["samples"] >= 400


def test_command_without_its_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "termdualband.sequencer"], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(MeasureError, match="iverilog is not on the PATH"):
        measure(ROOT, tmp_path)


def test_missing_design_fails(tmp_path):
    project, run = rtl_copy(tmp_path)
    (project / "rtl" / "wake_sequencer.sv").unlink()
    with pytest.raises(MeasureError, match="wake_sequencer.sv does not exist"):
        measure(project, run)


def test_compile_error_fails(tmp_path):
    project, run = rtl_copy(tmp_path)
    edit(project / "rtl" / "wake_sequencer.sv", "left <= left - 4'd1;", "left <= left - ;")
    with pytest.raises(MeasureError, match="iverilog on wake_sequencer_tb exited with"):
        measure(project, run)


def test_compile_warning_fails(tmp_path):
    # a port connected with the wrong width compiles, with a warning under -Wall
    project, run = rtl_copy(tmp_path)
    edit(project / "rtl" / "wake_sequencer_tb.sv", "logic [3:0] count = 4'd0;",
         "logic [4:0] count = 5'd0;")
    with pytest.raises(MeasureError, match="iverilog on wake_sequencer_tb warns"):
        measure(project, run)


def test_bench_below_its_check_floor_fails(tmp_path):
    project, run = rtl_copy(tmp_path)
    edit(project / "rtl" / "wake_sequencer_tb.sv", "CHECK_FLOOR = 20000;",
         "CHECK_FLOOR = 2000000;")
    figures = measure(project, run)
    assert figures["failures"] == 1
    assert "fewer than the floor" in (run / "wake_sequencer_tb.log").read_text()


def test_reset_test_below_its_sample_floor_exits_non_zero(tmp_path):
    project, run = rtl_copy(tmp_path)
    edit(project / "rtl" / "wake_sequencer_reset_tb.sv", "SAMPLE_FLOOR = 400;",
         "SAMPLE_FLOOR = 400000;")
    with pytest.raises(MeasureError, match="vvp on wake_sequencer_reset_tb exited with 1"):
        measure(project, run)


def test_watchdog_counts_a_failure(tmp_path):
    # a watchdog shorter than the bench stops it, and the stop is a failure
    project, run = rtl_copy(tmp_path)
    edit(project / "rtl" / "wake_sequencer_tb.sv", "WATCHDOG = 2.0e6;", "WATCHDOG = 1.0e4;")
    figures = measure(project, run)
    assert figures["failures"] >= 1
    assert "watchdog" in (run / "wake_sequencer_tb.log").read_text()


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer, "TIMEOUT", 0.001)
    with pytest.raises(MeasureError, match="timed out"):
        measure(ROOT, tmp_path)


def test_bench_without_count_line_fails(tmp_path):
    project, run = rtl_copy(tmp_path)
    edit(project / "rtl" / "wake_sequencer_reset_tb.sv",
         '$display("unknown_outputs = %0d", unknown);', '$display("unknown = %0d", unknown);')
    with pytest.raises(MeasureError, match="no 'unknown_outputs = N' line"):
        measure(project, run)
