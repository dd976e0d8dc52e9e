#!/usr/bin/env python3
# ============================================================================
# trimmed.py  tester trim, then normal-mode code errors
# ============================================================================

import os

from fusvern import procedure
from simulation import bench, conversion

CHECKED_PS = (500.0, 2000.0, 3500.0)
CHECK_LEADS_NS = (300.0, 60.0, 150.0)   # from ready, after the tester's phases
LINE_PS = (250.0, 500.0, 750.0, 1000.0, 1250.0)


def main():
    header, netlist, folder = bench.files()

    def convert_all(runs, group):
        # every conversion of a group at once: the groups are the bench's critical
        # path, and the machine is shared with the other benches anyway
        return conversion.run_many(runs, folder / group, header, netlist, workers=len(runs))

    # Gain step at mid trim, high phases
    # The tester's phases are the first whole ones after ready, start is held
    # still from the end of the converted phase until done, and the
    # normal-mode checks open later, as a user's intervals can. At the typical
    # corner the first 3 ns phase is converted once more with the tester clock
    # running on through the count, which the procedure forbids, to show what
    # that costs; the figure is printed only, so the other corners leave it out
    # to keep CI short.
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    plan = procedure.gain_plan()
    twin = next(step for step in plan if abs(step[0] - procedure.LONG_PS) < procedure.DITHER_PS)
    runs = convert_all([conversion.Conversion(*step) for step in plan]
                       + [conversion.Conversion(*twin, tester_clock="free")] * typical, "gain")
    gain = runs[:len(plan)]
    mean_short, mean_long = procedure.gain_means([one["raw"] for one in gain])
    if typical:
        held, free = gain[plan.index(twin)], runs[len(plan)]
        bench.show("raw_3ns_held", held["raw"])
        bench.show("raw_3ns_free", free["raw"])
        bench.show("free_clock_move_lsb", free["raw"] - held["raw"])
    # A part that needs a code past the DAC is rejected by the tester, and so
    # is this corner: its code rows are not measured.
    trim = procedure.trim_code(mean_short, mean_long)

    # Offset anchors and normal-mode checks at the new trim, side by side
    # The checks run before the offset is known, so their code is formed here
    # as raw - offset, the same sum that the controller makes (logic testbench).
    # Short intervals on a line show the comparator's input capacitance. They
    # open at the default time and are converted at the typical corner only,
    # to keep CI short.
    anchor_plan = procedure.anchor_plan(trim)
    checks = [conversion.Conversion(interval, trim, lead_ns=lead) for interval, lead in zip(CHECKED_PS, CHECK_LEADS_NS)]
    lines = [conversion.Conversion(interval, trim) for interval in LINE_PS if typical]
    # The 1 ns high anchor is converted first and alone. At ff_hot on the
    # unjoined netlist it took no first time step at trim 20, and the other
    # runs of the group, started beside it, ran 4 to 9 minutes each before its
    # four tries had all failed. Its code is the same whenever it is run.
    results = convert_all([conversion.Conversion(*anchor_plan[0])], "anchor_first")
    results += convert_all([conversion.Conversion(*step) for step in anchor_plan[1:]] + checks + lines, "anchor_and_check")
    anchors = [one["raw"] for one in results[:len(anchor_plan)]]
    offset = procedure.offset_code(anchors)
    checked_runs = results[len(anchor_plan):len(anchor_plan) + len(checks)]
    checked = [one["raw"] - offset for one in checked_runs]
    line_raw = [one["raw"] for one in results[len(anchor_plan) + len(checks):]]

    bench.show("mean_1ns_codes", mean_short)
    bench.show("mean_3ns_codes", mean_long)
    bench.show("trim", trim)
    bench.show("offset", offset)
    bench.show("anchor_lead_ns", max(one["lead_ns"] for one in results[:len(anchor_plan)]))
    for interval, code, one in zip(CHECKED_PS, checked, checked_runs):
        label = f"{interval / 1000:g}".replace(".", "p")
        bench.show(f"code_{label}ns", code)
        bench.show(f"error_{label}ns_lsb", code - interval / 25.0)
        bench.show(f"lead_{label}ns_ns", one["lead_ns"])
    bench.show("mode_difference_lsb", checked_runs[1]["raw"] - sum(anchors) / len(anchors))
    if typical:
        for interval, raw in zip(LINE_PS, line_raw):
            bench.show(f"raw_{interval:g}ps", raw)
        bench.show("short_line_residual_lsb", procedure.line_residual_lsb(list(LINE_PS), line_raw))
    return 0


if __name__ == "__main__":
    bench.run(main)
