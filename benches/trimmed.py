#!/usr/bin/env python3
# ============================================================================
# trimmed.py  tester trim, then normal-mode code errors
# ============================================================================

from fusvern import bench, conversion, procedure

CHECKED_PS = (500.0, 2000.0, 3500.0)


def main():
    header, netlist, folder = bench.files()

    def convert_all(steps, group):
        runs = [conversion.Conversion(interval, trim, polarity) for interval, trim, polarity in steps]
        return conversion.run_many(runs, folder / group, header, netlist)

    # Gain step at mid trim, high phases
    gain = convert_all(procedure.gain_plan(), "gain")
    mean_short, mean_long = procedure.gain_means([one["raw"] for one in gain])
    trim = procedure.trim_code(mean_short, mean_long)

    # Offset anchors and normal-mode checks at the new trim, side by side
    # The checks run before the offset is known, so their code is formed here
    # as raw - offset, the same sum that the controller makes (logic testbench).
    steps = procedure.anchor_plan(trim) + [(interval, trim, "normal") for interval in CHECKED_PS]
    results = convert_all(steps, "anchor_and_check")
    anchors = [one["raw"] for one in results[:4]]
    offset = procedure.offset_code(anchors)
    checked = [one["raw"] - offset for one in results[4:]]

    bench.show("mean_1ns_codes", mean_short)
    bench.show("mean_3ns_codes", mean_long)
    bench.show("trim", trim)
    bench.show("offset", offset)
    for interval, code in zip(CHECKED_PS, checked):
        label = f"{interval / 1000:g}".replace(".", "p")
        bench.show(f"code_{label}ns", code)
        bench.show(f"error_{label}ns_lsb", code - interval / 25.0)
    bench.show("mode_difference_lsb", results[len(anchors) + CHECKED_PS.index(2000.0)]["raw"] - sum(anchors) / len(anchors))
    return 0


if __name__ == "__main__":
    bench.run(main)
