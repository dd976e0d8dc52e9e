#!/usr/bin/env python3
# ============================================================================
# startup.py  bias and pump reference nodes after the supply is applied
# ============================================================================
"""Time from power-up until the core's bias has settled (make startup).

vdd and iref rise together from zero. The controller is held in reset, as it
is in idle, with pre high and the clock still, so the run shows the bias
alone: every node that sets a pump current, the master's trim DAC current
included. A node has settled once it stays within SETTLED_MV of its value at
the end of the run. No row reads these figures; the datasheet states the
wait before the first arm from them.
"""

import numpy as np

from fusvern import procedure
from simulation import bench, blocks, conversion, spicerun

RAMP_NS = 10.0
END_US = 40.0
TAIL_US = 10.0           # the end of the run must be flat over this span
SETTLED_MV = 0.1
# Mirror gates and cascode biases of both pumps, and the bias block's outputs
NODES = ("xcore.ibm", "xcore.ibs", "xcore.vbn", "xcore.vbp", "xcore.xpumps.vcpm", "xcore.xpumps.vcnm",
         "xcore.xpumps.vcps", "xcore.xpumps.vcns")
TABLE = "startup.txt"


def deck(header, netlist):
    ramp = f"pwl(0 0 {RAMP_NS:g}n {{vdd}})"
    static = blocks._trim_lines(procedure.TRIM_MID) | conversion._static("pre", 1)
    for pin in ("clk", "start", "stop", "test_mode", "test_low", "rst_n", "ready", "pulse_en", "timeout"):
        static |= conversion._static(pin, 0)
    lines = [
        f"vvdd vdd 0 {ramp}",
        f"iiref vdd iref pwl(0 0 {RAMP_NS:g}n {{iref}})",
        "vvpre vpre_src 0 {vpre}",
        "rvpre vpre_src vpre 1k",
        "vstatic_low low_src 0 0",
        f"vstatic_high high_src 0 {ramp}",
        "xbstatic_low low_src 0 0 vdd vdd static_low sky130_fd_sc_hd__buf_2",
        "xbstatic_high high_src 0 0 vdd vdd static_high sky130_fd_sc_hd__buf_2",
        blocks._core(static),
    ]
    saved = " ".join(f"v({node})" for node in NODES)
    control = [conversion.OPTIONS, ".control", "set num_threads=1", f"save {saved}",
               f"tran 10n {END_US:g}u", f"wrdata {TABLE} {saved}", ".endc", ".end"]
    return "\n".join(["* fusvern start-up of the bias", f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{conversion.ROOT / "spice/fusvern_pumps.spice"}"',
                      f'.include "{conversion.ROOT / "spice/fusvern_core.spice"}"', *lines, *control, ""])


def settle_us(time_s, volts):
    """Last time at which the node lies more than SETTLED_MV from its final value, in us."""
    tail = time_s >= time_s[-1] - TAIL_US * 1e-6
    drift_mv = (volts[tail].max() - volts[tail].min()) * 1e3
    if drift_mv > SETTLED_MV:
        raise bench.BenchError(f"the node still moves {drift_mv:.3f} mV over the last {TAIL_US:g} us")
    away = np.flatnonzero(np.abs(volts - volts[-1]) * 1e3 > SETTLED_MV)
    return 0.0 if away.size == 0 else time_s[min(away[-1] + 1, len(time_s) - 1)] * 1e6


def main():
    header, netlist, folder = bench.files()
    table = spicerun.run_table(deck(header, netlist), folder / "run", TABLE)
    if table.shape[1] != 2 * len(NODES):
        raise bench.BenchError(f"{TABLE} has {table.shape[1]} columns, not {2 * len(NODES)}")
    times = {}
    for index, node in enumerate(NODES):
        name = node.split(".")[-1]
        try:
            times[name] = settle_us(table[:, 2 * index], table[:, 2 * index + 1])
        except bench.BenchError as error:
            raise bench.BenchError(f"{name}: {error}") from None
        bench.show(f"{name}_final_v", table[-1, 2 * index + 1])
        bench.show(f"{name}_settle_us", times[name])
    slowest = max(times, key=times.get)
    print(f"slowest node: {slowest}")
    bench.show("settle_us", times[slowest])
    return 0


if __name__ == "__main__":
    bench.run(main)
