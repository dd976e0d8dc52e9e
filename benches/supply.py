#!/usr/bin/env python3
# ============================================================================
# supply.py  supply current of one conversion, analog and logic
# ============================================================================

import concurrent.futures
import re

import numpy as np

from simulation import bench, conversion, gatelevel, spicerun, waveform

INTERVAL_PS = 2000.0
LOAD_FF = 5


def logic_deck(header, gates, ports, record, vdd, window):
    table = np.loadtxt(record, ndmin=2)
    if table.shape[1] != 2 * len(conversion.RECORDED):
        raise bench.BenchError(f"{record} has {table.shape[1]} columns, not {2 * len(conversion.RECORDED)}")
    lines = [f'.include "{header}"', spicerun.kit_cells(), f'.include "{gates}"', f"vvdd vdd 0 {vdd}", "vidd vdd vdd_logic 0"]
    for index, name in enumerate(conversion.RECORDED):
        lines.append(f"v{name} {name} 0 pwl({waveform.pwl(waveform.edges(table[:, 2 * index], table[:, 2 * index + 1], vdd / 2), vdd)})")
    inputs = set(conversion.RECORDED) | {f"offset{bit}" for bit in range(8)}
    lines += [f"voffset{bit} offset{bit} 0 0" for bit in range(8)]
    lines += [f"c{port} {port} 0 {LOAD_FF}f" for port in ports if port not in inputs]
    lines.append("xctrl vdd_logic 0 " + " ".join(ports) + " fusvern_ctrl_gates")
    lines += [".control", "set num_threads=1", f"tran 100p {window[1]:.3f}n",
              f"meas tran idd_avg avg i(vidd) from={window[0]:g}n to={window[1]:.3f}n", "let idd_ua = idd_avg * 1e6",
              "print idd_ua", ".endc", ".end"]
    return "* fusvern controller at gate level\n" + "\n".join(lines) + "\n"


def main():
    header, netlist, folder = bench.files()
    vdd = conversion.supply_of(header)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        gates_job = pool.submit(gatelevel.write, folder / "synth")
        analog = conversion.run(conversion.Conversion(INTERVAL_PS, record=True), folder / "analog", header, netlist)
        gates, ports = gates_job.result()
    window = (conversion.ARM_NS, analog["done_ns"])
    log = spicerun.run(logic_deck(header, gates, ports, folder / "analog/record.txt", vdd, window), folder / "logic")
    found = [float(value) for value in re.findall(r"(?m)^idd_ua = (\S+)$", log)]
    if len(found) != 1:
        raise bench.BenchError("the gate-level run printed no idd_ua")
    bench.show("analog_ua", analog["idd_ua"])
    bench.show("logic_ua", found[0])
    bench.show("idd_ma", (analog["idd_ua"] + found[0]) / 1000)
    bench.show("raw_2ns", analog["raw"])
    return 0


if __name__ == "__main__":
    bench.run(main)
