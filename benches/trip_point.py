#!/usr/bin/env python3
# ============================================================================
# trip_point.py  comparator trip point on the real staircase
# ============================================================================

import concurrent.futures
import os

import numpy as np

from simulation import bench, conversion, spicerun

LEVELS_V = (0.78, 1.0, 1.26)
TEMPS_C = (-40.0, 85.0)
CHARGE_V = 0.1
PRECHARGE_LOW_V = 0.75
PRECHARGE_HIGH_V = 0.95
MARGIN_MV = 10.0
STEP_MV = 2.5
STEPS = 12
STEP_NS = 5.0
MASTER_NS_PER_V = 1e-12 / 100e-6 * 1e9
SLAVE_NS_PER_V = 2e-12 / 12.5e-6 * 1e9
RUNS = 4
NOISE_MV = 0.1
CHARGE_START_NS = 14.0
SHORTEST_CHARGE_NS = 0.5
SHORTEST_PRESET_NS = 1.0


def precharge(level):
    """Precharge level of both pumps.

    0.1 V under the level, but never under the 0.75 V where the followers
    hold the dummy nodes, nor over what an lvt switch passes at 1.62 V. The
    lowest level, 0.78 V, is where a zero interval leaves Vm.
    """
    return min(max(level - CHARGE_V, PRECHARGE_LOW_V), PRECHARGE_HIGH_V)


def timeline(charge_ns, preset_ns):
    """First edge of the staircase, after the charge and the preset, in ns."""
    return CHARGE_START_NS + max(charge_ns, preset_ns) + 6.0


def pulse(name, windows):
    """PWL source of windows (start, width) with 100 ps edges, through a kit buffer."""
    points = ["0 0"]
    for start, width in windows:
        points += [f"{start:.4f}n 0", f"{start + 0.1:.4f}n {{vdd}}", f"{start + width:.4f}n {{vdd}}",
                   f"{start + width + 0.1:.4f}n 0"]
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})",
            f"x{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def deck(header, netlist, level, charge_ns, preset_ns):
    first_edge = timeline(charge_ns, preset_ns)
    edges = [first_edge + step * STEP_NS for step in range(STEPS + 1)]
    stop = edges[-1] + 0.5
    lines = [
        f"* fusvern trip point at {level:g} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{conversion.ROOT / "spice/fusvern_pumps.spice"}"',
        "vvdd vdd 0 {vdd}",
        f"vvpre vpre_src 0 {precharge(level)}",
        "rvpre vpre_src vpre 1k",
        "iibm ibm 0 {iref}",
        "iibs ibs 0 {iref}",
        "ivbn vdd vbn 5u",
        "xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "ivbp vbp 0 5u",
        "xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
    ]
    lines += pulse("pre", [(0.0, 10.0)])
    lines += pulse("charge", [(CHARGE_START_NS, charge_ns)])
    lines += pulse("dn", [(edge + 0.05, 0.4) for edge in edges[:-1]])
    lines += pulse("up", [(CHARGE_START_NS, preset_ns)] + [(edge + 0.55, 0.775) for edge in edges[:-1]])
    lines += [
        "xpumps vdd 0 ibm ibs vbn charge up dn pre vpre vm vs fusvern_pumps",
        "xcmp vdd 0 vbn vbp vs vm cmp_out fusvern_comparator",
        "xbuf cmp_out 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2",
        "cwire cmp 0 5f",
        # The overdrive is read from the simulated nodes themselves, so the
        # default reltol serves; the conversion decks need 1e-4 for the step.
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        "save v(vs) v(vm) v(cmp)",
        f"tran 100p {stop:.3f}n 0 100p",
        "wrdata trip.txt v(vs) v(vm) v(cmp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges


def samples(table, edges, supply):
    """Overdrive vs - vm and the comparator decision at each step's closing edge."""
    time, vs, vm, cmp = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    at = np.array(edges[1:]) * 1e-9 + 0.2e-9
    overdrive = (np.interp(at, time, vs) - np.interp(at, time, vm)) * 1e3
    high = np.interp(at, time, cmp) > supply / 2
    return overdrive, high


def first_trip(high):
    """Index of the first of two successive high samples, as the controller's filter takes it."""
    for index in range(len(high) - 1):
        if high[index] and high[index + 1]:
            return index
    return None


def trip(header, netlist, folder, level):
    """Bracket the trip overdrive by moving the staircase so that one step lands inside the open interval.

    Vm is charged from the precharge level for the nominal time (0.5 ns at
    least, a 0.2 ns interval) and read at the first edge. The first run
    also measures the slave's slope, so the later staircases start some steps
    under that Vm whatever the corner.
    """
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    start = precharge(level)
    charge_ns = max((level - start) * MASTER_NS_PER_V, SHORTEST_CHARGE_NS)
    preset_ns = max((level - start - MARGIN_MV * 1e-3) * SLAVE_NS_PER_V, SHORTEST_PRESET_NS)
    text, edges = deck(header, netlist, level, charge_ns, preset_ns)
    table = spicerun.run_table(text, folder / "run0", "trip.txt")
    time, vs, vm = table[:, 0], table[:, 1], table[:, 3]
    at = edges[0] * 1e-9
    reached = float(np.interp(at, time, vm))
    slave_v_ns = (np.interp(at, time, vs) - start) / preset_ns
    if not slave_v_ns > 0:
        raise bench.BenchError(f"{folder}/run0: the slave did not charge ({slave_v_ns:.4f} V/ns)")

    # The master adds a fixed kick to its ramp (charge parked on its cascode
    # node), so the charge time is set again from the level that it reached.
    kick = reached - start - charge_ns / MASTER_NS_PER_V
    charge_ns = max((level - start - kick) * MASTER_NS_PER_V, SHORTEST_CHARGE_NS)
    expected = start + kick + charge_ns / MASTER_NS_PER_V
    base_ns = (expected - start - MARGIN_MV * 1e-3) / slave_v_ns
    if base_ns < SHORTEST_PRESET_NS:
        raise bench.BenchError(f"{folder}/run0: Vm reached only {reached:.4f} V, too close to the precharge level")

    below, above, shift = -np.inf, np.inf, 0.0
    for run in range(1, RUNS + 1):
        text, edges = deck(header, netlist, level, charge_ns, max(base_ns + shift * 1e-3 / slave_v_ns, SHORTEST_PRESET_NS))
        table = spicerun.run_table(text, folder / f"run{run}", "trip.txt")
        overdrive, high = samples(table, edges, supply)
        index = first_trip(high)
        # A run whose steps all sit on one side only places the staircase.
        if index is None:
            shift += STEP_MV * 3 - overdrive[-1]
            continue
        if index == 0:
            shift -= overdrive[0] + STEP_MV * 3
            continue
        below = max(below, overdrive[index - 1])
        above = min(above, overdrive[index])
        if below >= above + NOISE_MV:
            raise bench.BenchError(f"{folder}/run{run}: trip bracket {below:.3f} to {above:.3f} mV is empty")
        if below >= above:
            # runs disagree by less than the simulator's noise: keep this run's own bracket
            below, above = overdrive[index - 1], overdrive[index]
        shift += (below + above) / 2 - overdrive[index]
    if not (np.isfinite(below) and np.isfinite(above)):
        raise bench.BenchError(f"{folder}: no trip inside the staircase after {RUNS} runs")
    return (below + above) / 2, above - below, float(np.interp(edges[0] * 1e-9, table[:, 0], table[:, 3]))


def main():
    header, netlist, folder = bench.files()
    combos = [(level, temp) for temp in TEMPS_C for level in LEVELS_V]
    workers = max(1, min(len(combos), int(os.environ.get("FUSVERN_WORKERS", "3"))))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = {}
        for level, temp in combos:
            hot = bench.at_temperature(header, temp, folder)
            jobs[(level, temp)] = pool.submit(trip, hot, netlist, folder / f"{temp:g}C_{level:g}V", level)
        found, unplaced = {}, []
        for combo, job in jobs.items():
            try:
                found[combo] = job.result()
            except bench.BenchError as error:
                # A point whose staircase cannot be placed is counted, and the
                # others are still printed; a failed simulation stops the bench.
                print(f"unplaced: {error}")
                unplaced.append(combo)
    if not found:
        raise bench.BenchError("no trip point could be placed")
    for (level, temp), (point, width, reached) in found.items():
        label = f"{level:.2f}".replace(".", "p") + f"_{temp:g}c".replace("-", "m")
        bench.show(f"vm_{label}_v", reached)
        bench.show(f"trip_{label}_mv", point)
        bench.show(f"bracket_{label}_mv", width)
    points = [point for point, _, _ in found.values()]
    bench.show("trip_span_mv", max(points) - min(points))
    bench.show("trip_resolution_mv", max(width for _, width, _ in found.values()))
    bench.show("unplaced_points", len(unplaced))
    return 0


if __name__ == "__main__":
    bench.run(main)
