#!/usr/bin/env python3
# ============================================================================
# supply.py  supply current of one conversion, analog and logic
# ============================================================================

import concurrent.futures

import numpy as np

from simulation import bench, conversion, gatelevel, spicerun, waveform

INTERVAL_PS = 2000.0
LOAD_FF = 5
# The tick leaves the core through a kit buf_2 and reaches the controller's
# six clock gates through one clkbuf_4, which stands for the routed block's
# clock tree above the gates (each gate drives its group's clock pins); both
# draw from the controller's supply, so the clock net's charge is counted
# with the controller's. With a clkbuf_16 in its place, the tree alone drew
# 36 uA in place of 19 uA at tt with the same 0.23 ns delay.
CLOCK_TREE = (("sky130_fd_sc_hd__buf_2", "tick_core", "tick_buffered"),
              ("sky130_fd_sc_hd__clkbuf_4", "tick_buffered", "tick"))
BUFFER_PINS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
SETTLE_NS = 3.0
LOGIC_MINUTES = 80


def clock_tree(orders):
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vdd_logic", "VPWR": "vdd_logic"}
    lines = []
    for index, (cell, into, out) in enumerate(CLOCK_TREE):
        if orders.get(cell) != BUFFER_PINS:
            raise bench.BenchError(f"{cell} is not in the netlist with pins {' '.join(BUFFER_PINS)}")
        lines.append(f"xtick{index} " + " ".join((nodes | {"A": into, "X": out})[pin] for pin in BUFFER_PINS) + f" {cell}")
    return lines


def logic_deck(header, netlist, gates, ports, record, vdd, window):
    table = np.loadtxt(record, ndmin=2)
    if table.shape[1] != 2 * len(conversion.RECORDED):
        raise bench.BenchError(f"{record} has {table.shape[1]} columns, not {2 * len(conversion.RECORDED)}")
    lines = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{gates}"', f"vvdd vdd 0 {vdd}", "vidd vdd vdd_logic 0"]
    lines += clock_tree(gatelevel.pin_orders(netlist.read_text()))
    for index, name in enumerate(conversion.RECORDED):
        node = "tick_core" if name == "tick" else name
        lines.append(f"v{name} {node} 0 pwl({waveform.pwl(waveform.edges(table[:, 2 * index], table[:, 2 * index + 1], vdd / 2), vdd)})")
    inputs = set(conversion.RECORDED) | {f"offset{bit}" for bit in range(8)}
    lines += [f"voffset{bit} offset{bit} 0 0" for bit in range(8)]
    lines += [f"c{port} {port} 0 {LOAD_FF}f" for port in ports if port not in inputs]
    lines.append("xctrl vdd_logic 0 " + " ".join(ports) + " fusvern_ctrl_gates")
    # The run goes on for SETTLE_NS after the window, so that the gate-level
    # controller's done and raw, which come some gate delays after the
    # behavioural controller's, can be read against the conversion's.
    raw = conversion.bus_value("raw", 8, vdd / 2)
    # KLU and only the vectors that are read: on the extracted cells at tt the
    # run took 624 s of CPU in place of about 18 minutes, and read the same
    # current to 0.01 uA and the same raw (design notes 1.37).
    saved = "i(vidd) " + " ".join(f"v(raw{bit})" for bit in range(8)) + " v(done)"
    lines += [".option klu", ".control", "set num_threads=1", f"save {saved}", f"tran 100p {window[1] + SETTLE_NS:.3f}n",
              f"meas tran idd_avg avg i(vidd) from={window[0]:g}n to={window[1]:.3f}n", "let idd_ua = idd_avg * 1e6",
              "let last = length(time) - 1", f"let gate_raw = {raw}", f"let gate_done = v(done)[last] gt {vdd / 2}",
              "print idd_ua gate_raw gate_done", ".endc", ".end"]
    return "* fusvern controller at gate level\n" + "\n".join(lines) + "\n"


def main():
    header, netlist, folder = bench.files()
    vdd = conversion.supply_of(header)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        gates_job = pool.submit(gatelevel.write, folder / "synth", netlist)
        analog = conversion.run(conversion.Conversion(INTERVAL_PS, record=True), folder / "analog", header, netlist)
        gates, ports = gates_job.result()
    window = (conversion.ARM_NS, analog["done_ns"])
    # With the default solver the gate-level run of a 2 ns conversion took 18
    # to more than 30 minutes at tt on a loaded machine; LOGIC_MINUTES keeps
    # that margin.
    log = spicerun.run(logic_deck(header, netlist, gates, ports, folder / "analog/record.txt", vdd, window), folder / "logic",
                       minutes=LOGIC_MINUTES)
    found = conversion.figures(log, ("idd_ua", "gate_raw", "gate_done"))
    if found["gate_done"] != 1 or found["gate_raw"] != analog["raw"]:
        raise bench.BenchError(f"the gate-level controller read raw {found['gate_raw']:g} with done {found['gate_done']:g}, "
                               f"where the conversion read raw {analog['raw']}")
    bench.show("analog_ua", analog["idd_ua"])
    bench.show("logic_ua", found["idd_ua"])
    bench.show("idd_ma", (analog["idd_ua"] + found["idd_ua"]) / 1000)
    bench.show("raw_2ns", analog["raw"])
    return 0


if __name__ == "__main__":
    bench.run(main)
