import ast
import json
import multiprocessing
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
BENCH_DIR = ROOT / "tests" / "logic"
TOP = "klorx_logic"
TIMESCALE = ("1ps", "1ps")


class LogicError(RuntimeError):
    pass


def rtl_sources(rtl_dir=RTL_DIR):
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise LogicError(f"no SystemVerilog sources in {rtl_dir}")
    return sources


# COCOTB ON ICARUS
def _runner(work_dir, rtl_dir):
    from cocotb_tools.runner import get_runner

    work_dir = Path(work_dir).resolve()
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(rtl_dir), hdl_toplevel=TOP, build_dir=work_dir / "sim_build",
                 timescale=TIMESCALE, log_file=work_dir / "build.log")
    return runner


def run_cocotb(work_dir, module, *, testcase=None, environment=None, rtl_dir=RTL_DIR):
    """Runs one cocotb module on the RTL and returns {test name: passed}.

    The RTL is compiled once a work folder and again only when a source is newer.
    """
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    runner = _runner(work_dir, rtl_dir)
    results = work_dir / f"{module}.xml"
    results.unlink(missing_ok=True)
    # The runner hands its own sys.path to the simulator as PYTHONPATH, and under
    # pytest it exits on a failed case instead of returning the results.
    saved = list(sys.path)
    sys.path[:0] = [str(BENCH_DIR), str(ROOT)]
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, test_dir=work_dir,
                    results_xml=str(results), extra_env=dict(environment or {}), timescale=TIMESCALE,
                    log_file=work_dir / f"{module}.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicError(f"{module}: the simulation did not finish, see {work_dir / (module + '.log')}") \
            from error
    finally:
        sys.path[:] = saved
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    return read_results(results)


def cocotb_cases(module, bench_dir=BENCH_DIR):
    """Names of the tests in a cocotb module, in their order, read from its source."""
    path = Path(bench_dir) / f"{module}.py"
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError) as error:
        raise LogicError(f"{path}: {error}") from None
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            targets = [d.func if isinstance(d, ast.Call) else d for d in node.decorator_list]
            if any(ast.unparse(target) == "cocotb.test" for target in targets):
                names.append(node.name)
    if not names:
        raise LogicError(f"{path}: no cocotb tests")
    return names


def run_cocotb_cases(work_dir, module, *, environment=None, rtl_dir=RTL_DIR):
    """Runs each test of a cocotb module in a simulator of its own, side by side, and returns {name: passed}.

    Each case has its own work folder under work_dir, so the runs share no files. A case whose
    run reports anything but that one case fails the whole bench.
    """
    cases = cocotb_cases(module)
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=len(cases), mp_context=context) as pool:
        runs = {name: pool.submit(run_cocotb, Path(work_dir) / name, module, testcase=name,
                                  environment=environment, rtl_dir=rtl_dir) for name in cases}
        outcome = {}
        for name, run in runs.items():
            reported = run.result()
            if list(reported) != [name]:
                raise LogicError(f"{module}.{name}: its run reported {sorted(reported)}")
            outcome[name] = reported[name]
    return outcome


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no results")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicError(f"{path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"{path}: a test case has no name")
        outcome[name] = case.find("failure") is None and case.find("error") is None \
            and case.find("skipped") is None
    if not outcome:
        raise LogicError(f"{path}: no test cases")
    return outcome


# BRING-UP AROUND THE MODEL
def run_bringup(params_path, work_dir, *, seed=1, start_phase_ui=0.0, drift_ps_per_us=0.0, input_scale=1.0,
                rtl_dir=RTL_DIR):
    """Bring-up of the logic around klorx.model.Plant, with the codes that it found.

    The limits inside are counts of WCLK periods. status is "ok" or the name of
    the phase whose error code was set.
    """
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise LogicError(f"{params_path}: no parameter file")
    work_dir = Path(work_dir).resolve()
    settings = {"KLORX_SEED": str(int(seed)), "KLORX_START_PHASE_UI": repr(float(start_phase_ui)),
                "KLORX_DRIFT_PS_PER_US": repr(float(drift_ps_per_us)), "KLORX_INPUT_SCALE": repr(float(input_scale))}
    result_path = work_dir / "bringup.json"
    result_path.unlink(missing_ok=True)
    environment = {"KLORX_PARAMS": str(params_path), "KLORX_RESULT": str(result_path), **settings}
    outcome = run_cocotb(work_dir, "bringup", environment=environment, rtl_dir=rtl_dir)
    if not result_path.is_file() or not all(outcome.values()):
        raise LogicError(f"the bring-up run did not finish, see {work_dir / 'bringup.log'}")
    return json.loads(result_path.read_text())


# RESET TEST
def run_reset_test(work_dir, rtl_dir=RTL_DIR):
    """Unknown output bits after reset in Icarus, from tests/logic/reset_tb.sv."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "reset_tb.vvp"
    sources = [str(path) for path in rtl_sources(rtl_dir)] + [str(BENCH_DIR / "reset_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"reset test does not compile:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work_dir / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^reset_unknown = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise LogicError(f"reset test did not report, see {work_dir / 'reset_tb.log'}")
    return int(found[0])
