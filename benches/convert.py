#!/usr/bin/env python3
# ============================================================================
# convert.py  untrimmed gain and zero step at trim 32
# ============================================================================

from fusvern import procedure
from simulation import bench, conversion

INTERVALS_PS = (0.0, 25.0, 1000.0, 3000.0)
LEADS_NS = (10.0, 300.0)   # from ready to the opening, besides the default


def main():
    header, netlist, folder = bench.files()
    runs = [conversion.Conversion(interval, procedure.TRIM_MID) for interval in INTERVALS_PS]
    runs += [conversion.Conversion(1000.0, procedure.TRIM_MID, lead_ns=lead) for lead in LEADS_NS]
    everything = conversion.run_many(runs, folder, header, netlist, workers=len(runs))
    results, leads = everything[:len(INTERVALS_PS)], everything[len(INTERVALS_PS):]
    raw = {interval: one["raw"] for interval, one in zip(INTERVALS_PS, results)}

    for interval, one in zip(INTERVALS_PS, results):
        label = f"{interval:g}ps" if interval < 1000 else f"{interval / 1000:g}ns"
        bench.show(f"raw_{label}", one["raw"])
        bench.show(f"done_{label}_ns", one["done_ns"])
    bench.show("overflow_3ns", results[-1]["overflow"])
    # the charge pulse of a zero interval is the gate's clear delay
    bench.show("clear_delay_ns", results[0]["charge_ns"])
    bench.show("error_lsb", raw[3000.0] - raw[1000.0] - procedure.IDEAL_SPAN)
    bench.show("step_0_25ps", raw[25.0] - raw[0.0])

    # One 1 ns interval opened at several times after ready
    bench.show("lead_1ns_ns", results[INTERVALS_PS.index(1000.0)]["lead_ns"])
    for one in leads:
        bench.show(f"raw_1ns_lead{one['lead_ns']:.0f}ns", one["raw"])
    moves = [one["raw"] - raw[1000.0] for one in leads]
    bench.show("start_delay_lsb", max(moves, key=abs))

    # Single normal-mode conversions, so the estimate can differ from the
    # tester's dithered trim by a code or two. It is not clamped to the DAC.
    bench.show("trim_estimate", procedure.trim_needed(raw[1000.0], raw[3000.0]))
    return 0


if __name__ == "__main__":
    bench.run(main)
