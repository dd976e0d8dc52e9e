#!/usr/bin/env python3
# ============================================================================
# lsb_temp.py  LSB at temperature after a trim at 27 C
# ============================================================================

import os
import sys

from fusvern import bench, conversion, procedure

TRIM_TEMP = 27.0
LONG_PS = 4000.0


def main():
    header, netlist, folder = bench.files()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))

    # Gain step of the procedure at 27 C
    trim_header = bench.at_temperature(header, TRIM_TEMP, folder)
    gain = conversion.run_many([conversion.Conversion(interval, trim, polarity) for interval, trim, polarity in procedure.gain_plan()],
                               folder / "gain_27C", trim_header, netlist)
    trim = procedure.trim_code(*procedure.gain_means([one["raw"] for one in gain]))

    # LSB from the Vs step and Vm slope, trimmed and at mid trim
    trimmed, untrimmed = conversion.run_many(
        [conversion.Conversion(LONG_PS, trim, slope=True), conversion.Conversion(LONG_PS, procedure.TRIM_MID, slope=True)],
        folder / "lsb", header, netlist)

    bench.show("temp_c", temp)
    bench.show("trim", trim)
    bench.show("lsb_ps", trimmed["lsb_ps"])
    bench.show("lsb_error_pct", (trimmed["lsb_ps"] / 25.0 - 1) * 100)
    bench.show("untrimmed_lsb_ps", untrimmed["lsb_ps"])
    bench.show("untrimmed_lsb_error_pct", (untrimmed["lsb_ps"] / 25.0 - 1) * 100)
    bench.show("raw_4ns", trimmed["raw"])
    bench.show("overflow_4ns", trimmed["overflow"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, conversion.ConversionError, procedure.ProcedureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
