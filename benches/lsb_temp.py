#!/usr/bin/env python3
# ============================================================================
# lsb_temp.py  LSB at temperature after a trim at 27 C
# ============================================================================

import os

from fusvern import procedure
from simulation import bench, conversion

TRIM_TEMP = 27.0
LONG_PS = 4000.0
RAW_LIMIT = 240


def main():
    header, netlist, folder = bench.files()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))

    # Trim at 27 C from the analog LSB at mid trim. The tester's own procedure
    # is run by the trimmed bench; one run here in place of its conversions
    # keeps the bench inside the CI time. The LSB is the mean Vs step over the
    # slope window against the Vm slope, so the runs that give only an LSB stop
    # after that window (window_only) instead of converting the whole 4 ns.
    at_trim_temp = conversion.run(conversion.Conversion(LONG_PS, procedure.TRIM_MID, slope=True, window_only=True),
                                  folder / "trim_27C", bench.at_temperature(header, TRIM_TEMP, folder), netlist)
    trim = procedure.trim_code(0.0, procedure.IDEAL_SPAN * 25.0 / at_trim_temp["lsb_ps"])

    # LSB trimmed and at mid trim. The overflow margin is judged below the trim
    # temperature, where the LSB is longest, so only there does the trimmed run
    # convert the whole 4 ns; above it, it stops after its window like the
    # others, with the same time points up to there.
    whole = temp < TRIM_TEMP
    trimmed, untrimmed = conversion.run_many(
        [conversion.Conversion(LONG_PS, trim, slope=True, window_only=not whole),
         conversion.Conversion(LONG_PS, procedure.TRIM_MID, slope=True, window_only=True)],
        folder / "lsb", header, netlist)

    bench.show("temp_c", temp)
    bench.show("lsb_27c_ps", at_trim_temp["lsb_ps"])
    bench.show("trim", trim)
    bench.show("lsb_ps", trimmed["lsb_ps"])
    bench.show("lsb_error_pct", (trimmed["lsb_ps"] / 25.0 - 1) * 100)
    bench.show("untrimmed_lsb_ps", untrimmed["lsb_ps"])
    bench.show("untrimmed_lsb_error_pct", (untrimmed["lsb_ps"] / 25.0 - 1) * 100)
    if whole:
        bench.show("raw_4ns", trimmed["raw"])
        bench.show("overflow_4ns", trimmed["overflow"])
        bench.show("overflow_margin_steps", RAW_LIMIT - trimmed["raw"])
    return 0


if __name__ == "__main__":
    bench.run(main)
