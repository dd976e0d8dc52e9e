#!/usr/bin/env python3
# ============================================================================
# supply.py  supply current of one conversion, analog and logic
# ============================================================================

import concurrent.futures
import re
import sys

import numpy as np

from fusvern import bench, conversion, gatelevel, spicerun

INTERVAL_PS = 2000.0
LOAD_FF = 5
EDGE_NS = 0.05


def edges(times, volts, threshold):
    """PWL points of a logic waveform: its level at the start and a 50 ps edge at each crossing."""
    high = volts > threshold
    points = [(0.0, bool(high[0]))]
    for index in np.flatnonzero(high[1:] != high[:-1]):
        points.append((times[index + 1] * 1e9, bool(high[index + 1])))
    return points


def pwl(points, vdd):
    text, level = [f"0 {vdd if points[0][1] else 0}"], points[0][1]
    for time, new in points[1:]:
        text += [f"{time:.4f}n {vdd if level else 0}", f"{time + EDGE_NS:.4f}n {vdd if new else 0}"]
        level = new
    return " ".join(text)


def logic_deck(header, gates, ports, record, vdd, window):
    table = np.loadtxt(record, ndmin=2)
    if table.shape[1] != 2 * len(conversion.RECORDED):
        raise bench.BenchError(f"{record} has {table.shape[1]} columns, not {2 * len(conversion.RECORDED)}")
    lines = [f'.include "{header}"', spicerun.kit_cells(), f'.include "{gates}"', f"vvdd vdd 0 {vdd}", "vidd vdd vdd_logic 0"]
    for index, name in enumerate(conversion.RECORDED):
        lines.append(f"v{name} {name} 0 pwl({pwl(edges(table[:, 2 * index], table[:, 2 * index + 1], vdd / 2), vdd)})")
    inputs = set(conversion.RECORDED) | {f"offset{bit}" for bit in range(8)}
    lines += [f"voffset{bit} offset{bit} 0 0" for bit in range(8)]
    lines += [f"c{port} {port} 0 {LOAD_FF}f" for port in ports if port not in inputs]
    lines.append("xctrl vdd_logic 0 " + " ".join(ports) + " fusvern_ctrl_gates")
    lines += [".control", "set num_threads=1", f"tran 20p {window[1]:.3f}n",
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
    try:
        sys.exit(main())
    except (bench.BenchError, conversion.ConversionError, gatelevel.SynthesisError, spicerun.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
