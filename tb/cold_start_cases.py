# Cold start for the model bench
import json
import os

import cocotb

from cases import cold_start, table
from driver import record
from skirl import plant


@cocotb.test()
async def cold_starts(dut):
    parameters = table().replace(precharge_error=float(os.environ.get("SKIRL_PRECHARGE_ERROR", "0")))
    for ratio in (int(n) for n in os.environ.get("SKIRL_RATIOS", "12,13,14").split(",")):
        single, result = await cold_start(dut, parameters, ratio)
        if os.environ.get("SKIRL_TRACE"):
            write_trace(os.environ["SKIRL_TRACE"], ratio, single, result)
        figures = dict(ratio=ratio, lock_time=result.get("lock_time"), band=result.get("band"),
                       trim=result.get("trim"), precharge_error=result.get("precharge_error"),
                       settled=result.get("settled"), settling=result.get("settling"),
                       bands=bands_run(single))
        record("cold_start_n%d" % ratio, "14", result["locked"], figures)


def bands_run(single):
    """Every band code that the plant ran in, from its reset code on."""
    return sorted({plant.Controls().band} | {value for _, value in single.instance.changes["band"]})


def write_trace(folder, ratio, single, result):
    """Write the run's VCTRL, outputs, STATUS samples and phase errors for the cold-start plot."""
    instance = single.instance
    trace = dict(ratio=ratio, enable_at=result.get("enable_at"), lock_at=result.get("lock_at"),
                 release_at=result.get("release_at"),
                 vctrl=[(t, v) for t, v, _ in instance.trace],
                 changes={name: instance.changes[name] for name in ("cal", "precharge", "band", "regcode",
                                                                    "fine", "trim", "div_rst_n", "ready")},
                 status=single.status.samples,
                 errors=single.plant.pairs)
    path = os.path.join(folder, "cold_start_n%d.json" % ratio)
    with open(path, "w") as handle:
        json.dump(trace, handle)
