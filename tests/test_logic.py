import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from harness import pack_d312, signed  # noqa: E402
from klorx import logic_bench, logic_run  # noqa: E402

FAULTS = ROOT / "tests" / "faults"


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    with open(FAULTS / patch) as text:
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy)], stdin=text, check=True)
    return copy / "rtl"


# D312 BIT ORDER
def test_d312_msb_and_lsb_slots():
    for symbol, slot in ((0, 0), (9, 5), (8, 1), (1, 4), (31, 31)):
        msb = np.zeros(32, dtype=int)
        lsb = np.zeros(32, dtype=int)
        msb[symbol] = 1
        assert pack_d312(msb, lsb) == 1 << slot
        lsb[symbol] = 1
        assert pack_d312(msb, lsb) == (1 << slot) | (1 << (32 + slot))


def test_d312_rejects_garbled_input():
    with pytest.raises(ValueError):
        pack_d312(np.zeros(31, dtype=int), np.zeros(32, dtype=int))
    with pytest.raises(ValueError):
        pack_d312(np.full(32, 2), np.zeros(32, dtype=int))


def test_signed_codes():
    assert signed(0x80, 8) == -128
    assert signed(0x7F, 8) == 127
    assert signed(0x1D, 5) == -3
    assert signed(0x0F, 5) == 15


# RESULT FILES
def test_results_read_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>')
    assert logic_run.read_results(path) == {"a": True, "b": False}


def test_results_missing_or_garbled(tmp_path):
    with pytest.raises(logic_run.LogicError):
        logic_run.read_results(tmp_path / "none.xml")
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(logic_run.LogicError):
        logic_run.read_results(path)
    path.write_text("<testsuites></testsuites>")
    with pytest.raises(logic_run.LogicError):
        logic_run.read_results(path)


def test_bringup_needs_its_parameters(tmp_path):
    with pytest.raises(logic_run.LogicError):
        logic_run.run_bringup(tmp_path / "none.json", tmp_path)


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VCC", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert logic_bench.main() == 2


# CLOSED-LOOP CASES SIDE BY SIDE
def test_cases_are_read_from_the_module():
    assert logic_run.cocotb_cases("closed_loop") == ["bringup", "bringup_drift", "recentring_later",
                                                     "recentring_earlier", "input_too_small"]


def test_a_module_without_cases_or_garbled_fails(tmp_path):
    (tmp_path / "empty.py").write_text("import cocotb\n\n\nasync def helper(dut):\n    pass\n")
    (tmp_path / "garbled.py").write_text("@cocotb.test(\nasync def broken(dut)\n")
    for module in ("empty", "garbled", "missing"):
        with pytest.raises(logic_run.LogicError):
            logic_run.cocotb_cases(module, bench_dir=tmp_path)


def one_case(work_dir, module, *, testcase, environment, rtl_dir):
    """Stands in for a simulator run of one case; recentring_later fails."""
    assert Path(work_dir).name == testcase
    return {testcase: testcase != "recentring_later"}


def every_case(work_dir, module, *, testcase, environment, rtl_dir):
    """Stands in for a simulator run that ignored the case it was given."""
    return {"bringup": True, "bringup_drift": True}


def test_each_case_runs_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_run, "run_cocotb", one_case)
    outcome = logic_run.run_cocotb_cases(tmp_path, "closed_loop")
    assert outcome == {"bringup": True, "bringup_drift": True, "recentring_later": False,
                       "recentring_earlier": True, "input_too_small": True}


def test_a_run_that_reports_other_cases_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_run, "run_cocotb", every_case)
    with pytest.raises(logic_run.LogicError):
        logic_run.run_cocotb_cases(tmp_path, "closed_loop")


# RTL ON STIMULUS
def test_units_on_stimulus(tmp_path):
    outcome = logic_run.run_cocotb_cases(tmp_path, "units")
    assert len(outcome) == 10
    assert all(outcome.values()), outcome


def test_term_fault_fails_the_search(tmp_path):
    rtl = patched_rtl(tmp_path, "logic_term_search.patch")
    outcome = logic_run.run_cocotb(tmp_path / "run", "units", testcase="termination_search", rtl_dir=rtl)
    assert outcome == {"termination_search": False}


def test_kick_fault_fails_the_calibration(tmp_path):
    rtl = patched_rtl(tmp_path, "logic_kick_reset.patch")
    outcome = logic_run.run_cocotb(tmp_path / "run", "units", testcase="kick_calibration_with_leak", rtl_dir=rtl)
    assert outcome == {"kick_calibration_with_leak": False}


def test_trip_fault_stops_the_trim(tmp_path):
    rtl = patched_rtl(tmp_path, "logic_trip_done.patch")
    outcome = logic_run.run_cocotb(tmp_path / "run", "units", testcase="trips_during_detector_trim", rtl_dir=rtl)
    assert outcome == {"trips_during_detector_trim": False}


# RESET
def test_reset_leaves_nothing_unknown(tmp_path):
    assert logic_run.run_reset_test(tmp_path) == 0


def test_reset_test_sees_a_missing_reset(tmp_path):
    rtl = patched_rtl(tmp_path, "logic_read_reset.patch")
    assert logic_run.run_reset_test(tmp_path / "run", rtl_dir=rtl) == 16


# SYNTHESIS
def test_synthesis_has_no_latch(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    sources = " ".join(str(path) for path in logic_run.rtl_sources())
    script = (f"read_slang {sources} --top {logic_run.TOP}; synth -top {logic_run.TOP} -flatten; "
              "select -assert-none t:$dlatch t:$_DLATCH*")
    run = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"}, timeout=900)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
