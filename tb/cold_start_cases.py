# Cold start for the model bench
import os

import cocotb

from cases import cold_start, table
from driver import record


@cocotb.test()
async def cold_starts(dut):
    parameters = table().replace(precharge_error=float(os.environ.get("SKIRL_PRECHARGE_ERROR", "0")))
    for ratio in (int(n) for n in os.environ.get("SKIRL_RATIOS", "12,13,14").split(",")):
        _, result = await cold_start(dut, parameters, ratio)
        figures = dict(ratio=ratio, lock_time=result.get("lock_time"), band=result.get("band"),
                       trim=result.get("trim"), precharge_error=result.get("precharge_error"),
                       settled=result.get("settled"), settling=result.get("settling"))
        record("cold_start_n%d" % ratio, "14", result["locked"], figures)
