import json
import os
import resource
import sys
import time
from pathlib import Path

from klorx import blocks, logic_run
from klorx.deck import Setup, SimulationError


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "typ")
        vcc = float(os.environ["SIGNOFF_VCC"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"logic: {missing} is not set or not a number", file=sys.stderr)
        return 2

    try:
        # MODEL PARAMETERS AT THE BENCH'S CORNER
        started = time.process_time()
        setup = Setup(run_dir / "blocks", header, netlist, vcc, vdd, corner)
        params_path = run_dir / "model_params.json"
        params = blocks.measure_blocks(setup)
        blocks.save(params, params_path)
        blocks.load(params_path)
        print(f"logic: block decks at {corner}, ngspice CPU s {json.dumps(params.get('cpu_s', {}))}, "
              f"{time.process_time() - started:.1f} CPU s in Python", file=sys.stderr)

        # CLOSED-LOOP CASES, EACH IN ITS OWN SIMULATOR
        started = time.time()
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        outcome = logic_run.run_cocotb_cases(run_dir / "cocotb", "closed_loop",
                                             environment={"KLORX_PARAMS": str(params_path.resolve())})
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        for name, passed in outcome.items():
            print(f"logic: {name} {'passed' if passed else 'FAILED'}", file=sys.stderr)
        cpu = after.ru_utime + after.ru_stime - children.ru_utime - children.ru_stime
        print(f"logic: cocotb cases took {time.time() - started:.0f} s, {cpu:.1f} CPU s in their processes",
              file=sys.stderr)

        # RESET TEST
        unknown = logic_run.run_reset_test(run_dir / "reset")
    except (SimulationError, ValueError, logic_run.LogicError, OSError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        return 1

    print(f"failures = {sum(not passed for passed in outcome.values())}")
    print(f"cases = {len(outcome)}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
