"""logic/reset.sh and the reset test: figures from a clean controller, faults it must count, runs it must refuse."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def copy_project(tmp_path):
    shutil.copytree(ROOT / "logic", tmp_path / "logic", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return tmp_path


def run(project):
    out = subprocess.run(["bash", "logic/reset.sh"], cwd=project, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(project / "run")})
    figures = dict((m.group(1), int(m.group(2)))
                   for m in re.finditer(r"^(\w+) = (\d+)$", out.stdout, re.MULTILINE))
    return out.returncode, figures


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_clean_controller(tmp_path):
    rc, fig = run(copy_project(tmp_path))
    assert rc == 0
    assert fig["unknown_outputs"] == 0
    assert fig["reset_state_errors"] == 0
    assert fig["samples"] >= 2000 and fig["samples"] % 6 == 0
    # every kind of reset landed where it was aimed
    assert fig["resets"] == 21
    for name in ("resets_in_sequence", "resets_in_settle", "resets_while_valid", "resets_in_startup"):
        assert fig[name] == 4


def test_planted_fault_counts_unknowns(tmp_path):
    project = copy_project(tmp_path)
    patch = ROOT / "tests" / "faults" / "cur_not_reset.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    rc, fig = run(project)
    assert rc == 0
    assert fig["unknown_outputs"] > 0
    assert fig["reset_state_errors"] == 0


def test_synchronous_reset_is_a_state_error(tmp_path):
    # switches that reach their reset state only at the next clock edge
    project = copy_project(tmp_path)
    sv = project / "logic" / "susmon_ctrl.sv"
    text = sv.read_text()
    at = text.index("      // every switch on")
    head, tail = text[:at], text[at:]
    cut = head.rindex("always_ff @(posedge clk or negedge rst_int_n)")
    sv.write_text(head[:cut] + "always_ff @(posedge clk)" +
                  head[cut + len("always_ff @(posedge clk or negedge rst_int_n)"):] + tail)
    rc, fig = run(project)
    assert rc == 0
    assert fig["reset_state_errors"] > 0


def test_run_that_stops_early_is_refused(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "logic" / "susmon_ctrl_reset_tb.sv", '$display("reset test complete");', "")
    rc, fig = run(project)
    assert rc != 0
    assert fig == {}


def test_figure_missing_is_refused(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "logic" / "susmon_ctrl_reset_tb.sv", '$display("samples = %0d", samples);', "")
    rc, fig = run(project)
    assert rc != 0
    assert fig == {}


def test_scenario_not_reached_is_refused(tmp_path):
    # a controller that never leaves range 1 gives no range change to reset in
    project = copy_project(tmp_path)
    edit(project / "logic" / "susmon_ctrl.sv", "if (req != cur) begin", "if (1'b0) begin")
    rc, fig = run(project)
    assert rc != 0
    assert fig == {}


def test_compile_failure_is_refused(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "logic" / "susmon_ctrl.sv", "endmodule", "")
    rc, fig = run(project)
    assert rc != 0
    assert fig == {}
