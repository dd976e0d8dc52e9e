#!/usr/bin/env python3
# ============================================================================
# trimmed.py  tester trim, then normal-mode code errors
# ============================================================================

import os

from fusvern import procedure
from simulation import bench, conversion

CHECKED_PS = (500.0, 2000.0, 3500.0)
LINE_PS = (250.0, 500.0, 750.0, 1000.0, 1250.0)


def main():
    header, netlist, folder = bench.files()

    def convert_all(steps, group):
        runs = [conversion.Conversion(interval, trim, polarity) for interval, trim, polarity in steps]
        # every conversion of a group at once: the groups are the bench's critical
        # path, and the machine is shared with the other benches anyway
        return conversion.run_many(runs, folder / group, header, netlist, workers=len(runs))

    # Gain step at mid trim, high phases
    gain = convert_all(procedure.gain_plan(), "gain")
    mean_short, mean_long = procedure.gain_means([one["raw"] for one in gain])
    # A part that needs a code past the DAC is rejected by the tester, and so
    # is this corner: its code rows are not measured.
    trim = procedure.trim_code(mean_short, mean_long)

    # Offset anchors and normal-mode checks at the new trim, side by side
    # The checks run before the offset is known, so their code is formed here
    # as raw - offset, the same sum that the controller makes (logic testbench).
    # Short intervals on a line show the comparator's input capacitance; 500 ps
    # is shared. They are converted at the typical corner only, to keep CI short.
    line = os.environ.get("SIGNOFF_CORNER") == "tt"
    normal = sorted(set(CHECKED_PS) | (set(LINE_PS) if line else set()))
    steps = procedure.anchor_plan(trim) + [(interval, trim, "normal") for interval in normal]
    results = convert_all(steps, "anchor_and_check")
    anchors = [one["raw"] for one in results[:4]]
    offset = procedure.offset_code(anchors)
    raw = {interval: one["raw"] for interval, one in zip(normal, results[4:])}
    checked = [raw[interval] - offset for interval in CHECKED_PS]

    bench.show("mean_1ns_codes", mean_short)
    bench.show("mean_3ns_codes", mean_long)
    bench.show("trim", trim)
    bench.show("offset", offset)
    for interval, code in zip(CHECKED_PS, checked):
        label = f"{interval / 1000:g}".replace(".", "p")
        bench.show(f"code_{label}ns", code)
        bench.show(f"error_{label}ns_lsb", code - interval / 25.0)
    bench.show("mode_difference_lsb", raw[2000.0] - sum(anchors) / len(anchors))
    if line:
        for interval in LINE_PS:
            bench.show(f"raw_{interval:g}ps", raw[interval])
        bench.show("short_line_residual_lsb", procedure.line_residual_lsb(list(LINE_PS), [raw[interval] for interval in LINE_PS]))
    return 0


if __name__ == "__main__":
    bench.run(main)
