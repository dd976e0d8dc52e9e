#!/usr/bin/env python3
# ============================================================================
# agreement.py  model against one transistor conversion at 2 ns
# ============================================================================

import concurrent.futures

from fusvern import model, procedure
from simulation import bench, conversion

import model as model_bench

INTERVAL_PS = 2000.0


def main():
    header, netlist, folder = bench.files()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(conversion.run, conversion.Conversion(INTERVAL_PS, procedure.TRIM_MID),
                                  folder / "conversion", header, netlist)
        params, _, side = model_bench.measured(folder / "blocks")
        measured = transistors.result()
    predicted = int(model.raw_code(params, INTERVAL_PS * 1e-12, procedure.TRIM_MID))
    for name in ("t1_ps", "t2_ps", "lead_0ps_ps", "trip_mv"):
        bench.show(name, side[name])
    bench.show("model_raw", predicted)
    bench.show("transistor_raw", measured["raw"])
    bench.show("difference_lsb", predicted - measured["raw"])
    return 0


if __name__ == "__main__":
    bench.run(main)
