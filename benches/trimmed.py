#!/usr/bin/env python3
# ============================================================================
# trimmed.py  tester trim, then normal-mode code errors
# ============================================================================

import sys

from fusvern import bench, conversion, procedure

CHECKED_PS = (500.0, 2000.0, 3500.0)


def main():
    header, netlist, folder = bench.files()

    def convert_all(steps, group, offset=0):
        runs = [conversion.Conversion(interval, trim, polarity, offset) for interval, trim, polarity in steps]
        return conversion.run_many(runs, folder / group, header, netlist)

    # Gain step at mid trim, high phases
    gain = convert_all(procedure.gain_plan(), "gain")
    mean_short, mean_long = procedure.gain_means([one["raw"] for one in gain])
    trim = procedure.trim_code(mean_short, mean_long)

    # Offset anchors at the new trim, both phases
    anchors = [one["raw"] for one in convert_all(procedure.anchor_plan(trim), "anchor")]
    offset = procedure.offset_code(anchors)

    # Normal mode with trim and offset
    checked = convert_all([(interval, trim, "normal") for interval in CHECKED_PS], "normal", offset)

    bench.show("mean_1ns_codes", mean_short)
    bench.show("mean_3ns_codes", mean_long)
    bench.show("trim", trim)
    bench.show("offset", offset)
    for interval, one in zip(CHECKED_PS, checked):
        label = f"{interval / 1000:g}".replace(".", "p")
        bench.show(f"code_{label}ns", one["code"])
        bench.show(f"error_{label}ns_lsb", one["code"] - interval / 25.0)
    bench.show("mode_difference_lsb", checked[1]["raw"] - sum(anchors) / len(anchors))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, conversion.ConversionError, procedure.ProcedureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
