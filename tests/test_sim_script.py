import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_sim(tmp_path, log, status=0):
    """Runs bench/sim.sh in a copy of the tree with an ngspice stand-in that prints log."""
    tree = tmp_path / "tree"
    for name in ("bench/sim.sh", "bench/corner.py", "bench/spiceinit", "bench/crossed_corners.toml",
                 "signoff/klorx.limits.toml"):
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    (tree / "build/xschem").mkdir(parents=True)
    (tree / "build/xschem/cell.spice").write_text(".subckt cell a\n.ends\n")
    (tree / "bench/probe.sp").write_text("probe\nr1 a 0 1\n.end\n")

    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "log.txt").write_text(log)
    stand_in = tools / "ngspice"
    stand_in.write_text(f"#!/bin/sh\ncat {tools / 'log.txt'}\nexit {status}\n")
    stand_in.chmod(0o755)

    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    return subprocess.run(["sh", str(tree / "bench/sim.sh"), "bench/probe.sp", "typ"], env=env,
                          capture_output=True, text=True, timeout=60)


def test_clean_run_prints_its_figures(tmp_path):
    run = run_sim(tmp_path, "Note: no problems\ntrim_code = 15\nr_err_pct = 4.88\n")
    assert run.returncode == 0
    assert run.stdout.split() == ["trim_code", "=", "15", "r_err_pct", "=", "4.88"]


@pytest.mark.parametrize("line", [
    "doAnalyses: OP:  Timestep too small; trouble with xbias.xq1",
    "op simulation(s) aborted",
    "doAnalyses: TRAN:  TIMESTEP TOO SMALL",
], ids=["timestep", "aborted", "upper case"])
def test_aborted_analysis_fails(tmp_path, line):
    run = run_sim(tmp_path, f"Note: Starting source stepping\n{line}\ntrim_code = 7\n")
    assert run.returncode != 0


def test_ngspice_error_fails(tmp_path):
    run = run_sim(tmp_path, "Error: no such file\n", status=1)
    assert run.returncode != 0
