import json
import os

import cocotb

from harness import SYMBOLS, Bench, bring_up
from klorx import model


@cocotb.test()
async def bringup(dut):
    params = model.load(os.environ["KLORX_PARAMS"])
    plant = model.Plant(params, seed=int(os.environ["KLORX_SEED"]),
                        start_phase_ui=float(os.environ["KLORX_START_PHASE_UI"]),
                        drift_ps_per_us=float(os.environ["KLORX_DRIFT_PS_PER_US"]),
                        input_scale=float(os.environ["KLORX_INPUT_SCALE"]))
    bench = Bench(dut, plant)
    result = await bring_up(bench)
    result["recentrings"] = len(bench.recentrings)
    result["symbols"] = bench.periods * SYMBOLS
    with open(os.environ["KLORX_RESULT"], "w") as out:
        json.dump(result, out, indent=1)
