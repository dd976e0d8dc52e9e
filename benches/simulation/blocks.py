# ============================================================================
# blocks.py  block decks that feed the behavioural model
# ============================================================================
"""Short ngspice runs of the converter's blocks at one corner, and the curves they give.

Every deck includes the corner's header and the netlist that sign-off hands
the bench, so the drawn pump array is simulated as extracted.
"""

import concurrent.futures
import dataclasses
import math
import pathlib
import re

import numpy as np

from fusvern import model
from simulation import conversion, spicerun

ROOT = conversion.ROOT
LEVELS_V = np.round(np.arange(0.74, 1.2601, 0.02), 3)
OPTIONS = ".option reltol=1e-4 rshunt=1e11"
PRE_END_NS = 45.0
READY_NS = 46.0
START_NS = 60.37
SETTLE_NS = 6.0
FRONT_INTERVALS_PS = (0.0, 25.0, 50.0, 100.0, 200.0, 300.0, 500.0, 1000.0, 2000.0, 3000.0, 4000.0)
STAIRCASE_HIGH_V = 0.95
STAIRCASE_STEPS = 32
STAIRCASE_SETTLE = 8
ENABLE_NS = 50.0
TRIP_INTERVALS_PS = (2000.0, 1012.5)
TRIP_ENABLE_NS = 75.0
TRIP_STEPS = 120
COUPLING_BIN_V = 0.01
NEAR_TRIP_STEPS = 15
TICK_LIMIT_NS = 2.0
NOISE_LEVEL_V = 1.0
CAP_FREQUENCY = 100e6
CAP_SERIES_OHM = 10e6


class BlockError(RuntimeError):
    pass


def _includes(header, netlist, core=True):
    lines = [f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice/fusvern_pumps.spice"}"']
    if core:
        lines.append(f'.include "{ROOT / "spice/fusvern_core.spice"}"')
    return lines


def _trim_lines(trim):
    static = {}
    for bit in range(6):
        static |= conversion._static(f"trim{bit}", (trim >> bit) & 1)
    return static


def _core(static, vpre_node="vpre"):
    pins = ("vdd 0 iref " + vpre_node + " clk start stop test_mode test_low rst_n "
            + " ".join(f"trim{bit}" for bit in range(6)) + " pre ready pulse_en timeout tick stepping cmp ended vm vs")
    return "xcore " + " ".join(static.get(node, node) for node in pins.split()) + " fusvern_core"


def _bias(static):
    """The bias block with its trim pins held by the shared kit buffers."""
    return "xbias vdd 0 iref " + " ".join(static[f"trim{bit}"] for bit in range(6)) + " ibm ibs vbn vbp fusvern_bias"


def _supplies(vpre="{vpre}"):
    return ["vvdd vdd 0 {vdd}", "iiref vdd iref {iref}", f"vvpre vpre_src 0 {vpre}", "rvpre vpre_src vpre 1k",
            *conversion.STATIC]


# ----------------------------------------------------------------------------
# Master front end: gate, bias and master pump after one interval
# ----------------------------------------------------------------------------

def front_deck(header, netlist, interval_ps, trim=32):
    stop = START_NS + interval_ps / 1000 + SETTLE_NS
    static = _trim_lines(trim) | conversion._static("clk", 0) | conversion._static("test_mode", 0) \
        | conversion._static("test_low", 0) | conversion._static("timeout", 0) | conversion._static("pulse_en", 0)
    lines = _supplies()
    lines += conversion._driven("rst_n", [(0, 0), *conversion._edge(8.0, 0, "vdd")])
    lines += conversion._driven("pre", [(0, "vdd"), *conversion._edge(PRE_END_NS, "vdd", 0)])
    lines += conversion._driven("ready", [(0, 0), *conversion._edge(READY_NS, 0, "vdd")])
    lines += conversion._driven("start", [(0, 0), *conversion._edge(START_NS, 0, "vdd")])
    lines += conversion._driven("stop", [(0, 0), *conversion._edge(START_NS + interval_ps / 1000, 0, "vdd")])
    control = [OPTIONS, *spicerun.solver_lines(netlist), ".control", "set num_threads=1", "save v(vm) v(vs) v(vpre)",
               f"tran 100p {stop:.3f}n",
               f"meas tran vm_end avg v(vm) from={stop - 1:.3f}n to={stop:.3f}n",
               f"meas tran vm_before avg v(vm) from={START_NS - 2:.3f}n to={START_NS - 1:.3f}n",
               f"meas tran vpre_level avg v(vpre) from={START_NS - 2:.3f}n to={START_NS - 1:.3f}n",
               ".endc", ".end"]
    return "\n".join([f"* fusvern model block: master front end, {interval_ps:g} ps", *_includes(header, netlist),
                      *lines, _core(static), *control, ""])


def front(header, netlist, folder):
    """Vm after each interval of FRONT_INTERVALS_PS, and the level it starts from."""
    results = {}
    for interval in FRONT_INTERVALS_PS:
        log = spicerun.run(front_deck(header, netlist, interval), pathlib.Path(folder) / f"front_{interval:g}ps")
        results[interval] = read_figures(log, ("vm_end", "vm_before", "vpre_level"), f"front {interval:g} ps")
    return results


# ----------------------------------------------------------------------------
# Slave staircase: pulse generator and slave pump
# ----------------------------------------------------------------------------

def staircase_deck(header, netlist, vpre=None, interval_ps=None, trim=32):
    """Slave steps from the precharge level. With an interval, the gate first
    charges Vm, and the staircase runs through the comparator's trip point."""
    static = _trim_lines(trim) | conversion._static("test_mode", 0) | conversion._static("test_low", 0) \
        | conversion._static("timeout", 0)
    lines = _supplies("{vpre}" if vpre is None else f"{vpre:g}")
    lines += [f"vclk clk_src 0 pulse(0 {{vdd}} 2.5n 100p 100p {conversion.CLOCK_NS / 2 - 0.1:g}n {conversion.CLOCK_NS:g}n)",
              "xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2"]
    lines += conversion._driven("rst_n", [(0, 0), *conversion._edge(8.0, 0, "vdd")])
    lines += conversion._driven("pre", [(0, "vdd"), *conversion._edge(PRE_END_NS, "vdd", 0)])
    if interval_ps is None:
        static |= conversion._static("start", 0) | conversion._static("stop", 0) | conversion._static("ready", 0)
        enable, steps = ENABLE_NS, STAIRCASE_STEPS
    else:
        lines += conversion._driven("ready", [(0, 0), *conversion._edge(READY_NS, 0, "vdd")])
        lines += conversion._driven("start", [(0, 0), *conversion._edge(START_NS, 0, "vdd")])
        lines += conversion._driven("stop", [(0, 0), *conversion._edge(START_NS + interval_ps / 1000, 0, "vdd")])
        enable, steps = TRIP_ENABLE_NS, TRIP_STEPS
    lines += conversion._driven("pulse_en", [(0, 0), *conversion._edge(enable, 0, "vdd")])
    stop = enable + (steps + 1) * conversion.STEP_NS + 2.5
    control = [OPTIONS, *spicerun.solver_lines(netlist), ".control", "set num_threads=1",
               "save v(vs) v(xcore.up) v(xcore.dn) v(clk) v(vm) v(cmp) v(tick)",
               f"tran 100p {stop:.3f}n", "wrdata staircase.txt v(vs) v(xcore.up) v(xcore.dn) v(clk) v(vm) v(cmp) v(tick)",
               ".endc", ".end"]
    what = "from vpre" if vpre is None else f"from {vpre:g} V"
    if interval_ps is not None:
        what += f" through the trip point after {interval_ps:g} ps"
    return "\n".join([f"* fusvern model block: slave staircase {what}", *_includes(header, netlist), *lines,
                      _core(static), *control, ""]), enable


def _crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_widths(time, signal, level):
    """Widths of the high pulses of signal, each from a rise to the next fall."""
    rises, falls = _crossings(time, signal, level, True), _crossings(time, signal, level, False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def staircase_read(table, supply, enable_ns, name, tripping=True):
    """Mean step in V before the comparator trips, the level it was taken at, T1, T2, the level before the first
    step, and the trip bracket in V (overdrive Vs - Vm of the last low and the first of two high samples)."""
    if table.ndim != 2 or table.shape[1] < 14:
        raise BlockError(f"{name}: the staircase table has {table.shape[1] if table.ndim == 2 else 0} columns, not 14")
    time, vs, up, down, clock, vm, cmp, tick = (table[:, column] for column in (0, 1, 3, 5, 7, 9, 11, 13))
    half = supply / 2
    t1, t2 = pulse_widths(time, up, half), pulse_widths(time, down, half)
    if t1.size < STAIRCASE_SETTLE + 8 or t2.size < STAIRCASE_SETTLE + 8:
        raise BlockError(f"{name}: {t1.size} up and {t2.size} down pulses, fewer than {STAIRCASE_SETTLE + 8}")

    # Vs just before each clock edge, and the comparator sampled as the controller does
    # The controller samples cmp on the rise of tick, which follows each clock
    # edge by the edge detector's delay, and the comparator is still settling
    # then near balance.
    edges = np.sort(np.concatenate((_crossings(time, clock, half, True), _crossings(time, clock, half, False))))
    edges = edges[edges > enable_ns * 1e-9]
    ticks = _crossings(time, tick, half, True)
    following = np.searchsorted(ticks, edges)
    edges, following = edges[following < ticks.size], following[following < ticks.size]
    if edges.size < STAIRCASE_SETTLE + 8:
        raise BlockError(f"{name}: {edges.size} clock edges with a tick after them, fewer than {STAIRCASE_SETTLE + 8}")
    if np.any(ticks[following] - edges > TICK_LIMIT_NS * 1e-9):
        raise BlockError(f"{name}: tick does not follow every clock edge within {TICK_LIMIT_NS:g} ns")
    settled = np.interp(edges - 0.1e-9, time, vs)
    overdrive = settled - np.interp(edges - 0.1e-9, time, vm)
    high = np.interp(ticks[following], time, cmp) > half
    first = None
    if tripping:
        first = next((index for index in range(1, len(high) - 1) if high[index] and high[index + 1]), None)
        if first is None or first < STAIRCASE_SETTLE + NEAR_TRIP_STEPS + 8:
            raise BlockError(f"{name}: the comparator tripped at step {first}, not after step "
                             f"{STAIRCASE_SETTLE + NEAR_TRIP_STEPS + 8}")

    # The step is taken away from balance. Within NEAR_TRIP_STEPS of the trip
    # the comparator's input loads vs, and what the staircase loses there is
    # added to the trip point.
    end = len(settled) if first is None else first - NEAR_TRIP_STEPS
    levels = settled[STAIRCASE_SETTLE:end]
    if levels.size < 8:
        raise BlockError(f"{name}: {levels.size} settled steps, fewer than 8")
    step_v = float(np.mean(np.diff(levels)))
    found = {"step_v": step_v, "level_v": float(np.mean(levels)),
             "t1_s": float(np.median(t1[STAIRCASE_SETTLE:])), "t2_s": float(np.median(t2[STAIRCASE_SETTLE:])),
             "first_v": float(settled[0]), "bracket_v": None, "loss_v": 0.0}
    if first is not None:
        # Vm rise over Vs rise at each step, against the overdrive before it,
        # and what Vs loses near balance against the settled step
        vm_levels = np.interp(edges - 0.1e-9, time, vm)
        steps = np.arange(STAIRCASE_SETTLE, first)
        found["coupling_overdrive_v"] = overdrive[steps]
        found["coupling"] = np.diff(vm_levels)[steps] / np.diff(settled)[steps]
        found["bracket_v"] = (overdrive[first - 1], overdrive[first])
        found["loss_v"] = float(step_v * NEAR_TRIP_STEPS - (settled[first] - settled[first - NEAR_TRIP_STEPS]))
    return found


def creep_curve(stairs, span_v=0.6):
    """Vm rise while the staircase closes a distance D, against D.

    The coupling k (Vm rise over Vs rise) is averaged in bins of overdrive,
    held at its farthest bin beyond the staircases, and
    creep(D) = integral of k / (1 - k) over the overdrive from -D to 0.
    """
    overdrive = np.concatenate([one["coupling_overdrive_v"] for one in stairs])
    coupling = np.concatenate([one["coupling"] for one in stairs])
    edges = np.arange(np.floor(overdrive.min() / COUPLING_BIN_V), 1) * COUPLING_BIN_V
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (overdrive >= low) & (overdrive < high)
        if np.count_nonzero(inside) >= 2:
            centres.append((low + high) / 2)
            means.append(float(np.mean(coupling[inside])))
    if len(centres) < 3 or not all(0 <= value < 0.5 for value in means):
        raise BlockError(f"the Vm coupling is not measured over enough overdrive ({len(centres)} bins)")
    distance = np.linspace(0.0, span_v, 601)
    rate = np.interp(-distance, centres, means)
    rate = rate / (1 - rate)
    creep = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(distance))))
    return model.Curve(distance, creep, "Vm creep")


def trip_bracket(stairs, name):
    """Trip overdrive in V from the brackets of staircases offset by part of a step."""
    brackets = [one["bracket_v"] for one in stairs]
    if any(bracket is None for bracket in brackets):
        raise BlockError(f"{name}: a staircase did not trip inside its window")
    below, above = max(low for low, _ in brackets), min(high for _, high in brackets)
    if below >= above:
        # the runs disagree by less than a step: take the mean of their midpoints
        return float(np.mean([(low + high) / 2 for low, high in brackets])), 0.0
    return (below + above) / 2, above - below


# ----------------------------------------------------------------------------
# DC currents of both pumps through the bias block
# ----------------------------------------------------------------------------

def currents_deck(header, netlist, trim=32):
    static = _trim_lines(trim)
    bias = _bias(static)
    sweep = f"{LEVELS_V[0]:g} {LEVELS_V[-1]:g} {LEVELS_V[1] - LEVELS_V[0]:g}"
    lines = [*_supplies(), bias,
             "vcharge charge_src 0 0", "vup up_src 0 0", "vdn dn_src 0 0", "vpre pre_src 0 0",
             "xbcharge charge_src 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2",
             "xbup up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2",
             "xbdn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2",
             "xbpre pre_src 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2",
             "xpumps vdd 0 ibm ibs vbn charge up dn pre vpre vm vs fusvern_pumps",
             "vvm vm 0 1.0", "vvs vs 0 1.0"]
    control = [OPTIONS, *spicerun.solver_lines(netlist), ".control", "set num_threads=1", "op", "let supply = v(vdd)",
               "set high = $&supply",
               "alter vcharge dc = $high", "alter vup dc = $high", "alter vdn dc = 0",
               f"dc vvm {sweep}", "let master = i(vvm)",
               f"dc vvs {sweep}", "let up = i(vvs)",
               "alter vcharge dc = 0", "alter vup dc = 0", "alter vdn dc = $high",
               f"dc vvs {sweep}", "let down = -i(vvs)",
               "let level = v(vs)",
               "wrdata currents.txt dc1.master dc2.up down", ".endc", ".end"]
    return "\n".join([f"* fusvern model block: pump currents at trim {trim}", *_includes(header, netlist, core=False),
                      *lines, *control, ""])


def currents_read(table, name):
    if table.ndim != 2 or table.shape[1] < 6 or table.shape[0] != len(LEVELS_V):
        raise BlockError(f"{name}: the current table is {table.shape}, not {len(LEVELS_V)} rows of 6")
    levels = table[:, 0]
    if not np.allclose(levels, LEVELS_V, atol=1e-6):
        raise BlockError(f"{name}: the sweep levels are not {LEVELS_V[0]} to {LEVELS_V[-1]} V")
    return {"levels": levels, "master": table[:, 1], "up": table[:, 3], "down": table[:, 5]}


# ----------------------------------------------------------------------------
# Effective capacitance of vm and vs, every block idle
# ----------------------------------------------------------------------------

def capacitance_deck(header, netlist):
    static = _trim_lines(32) | conversion._static("clk", 0) | conversion._static("start", 0) \
        | conversion._static("stop", 0) | conversion._static("test_mode", 0) | conversion._static("test_low", 0) \
        | conversion._static("timeout", 0) | conversion._static("pulse_en", 0) | conversion._static("pre", 0) \
        | conversion._static("ready", 0) | conversion._static("rst_n", 1)
    lines = [*_supplies(), f"vlm lm 0 {LEVELS_V[0]:g}", f"vls ls 0 {LEVELS_V[0]:g}",
             f"rlm lm vm {CAP_SERIES_OHM:g}", f"rls ls vs {CAP_SERIES_OHM:g}",
             "iacm 0 vm dc 0 ac 1", "iacs 0 vs dc 0 ac 0"]
    # Every AC plot otherwise keeps every node, some 3 GB over the sweep
    control = [OPTIONS, *spicerun.solver_lines(netlist), ".control", "set num_threads=1", "save v(vm) v(vs)"]
    for index, level in enumerate(LEVELS_V):
        for node, source_on, source_off in (("vm", "iacm", "iacs"), ("vs", "iacs", "iacm")):
            control += [f"alter vlm dc = {level:g}", f"alter vls dc = {level:g}",
                        f"alter {source_on} acmag = 1", f"alter {source_off} acmag = 0",
                        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                        f"let c{node[1]}_{index} = imag(1/v({node}))/(2*pi*{CAP_FREQUENCY:g})",
                        f"print c{node[1]}_{index}", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(["* fusvern model block: capacitance of vm and vs", *_includes(header, netlist), *lines,
                      _core(static), *control, ""])


def capacitance_read(log, name):
    names = [f"c{node}_{index}" for node in "ms" for index in range(len(LEVELS_V))]
    found = read_figures(log, names, name)
    cm = np.array([found[f"cm_{index}"] for index in range(len(LEVELS_V))])
    cs = np.array([found[f"cs_{index}"] for index in range(len(LEVELS_V))])
    if not (np.all(cm > 0.5e-12) and np.all(cs > 1e-12)):
        raise BlockError(f"{name}: capacitances out of range ({cm.min():.3g}, {cs.min():.3g} F)")
    return {"levels": LEVELS_V.copy(), "cm": cm, "cs": cs}


# ----------------------------------------------------------------------------
# Comparator static trip point and input noise
# ----------------------------------------------------------------------------

COMPARATOR_LEVELS_V = (0.75, 0.88, 1.0, 1.13, 1.26)


def comparator_deck(header, netlist):
    lines = ["vvdd vdd 0 {vdd}", "iiref vdd iref {iref}", *conversion.STATIC,
             "xbias vdd 0 iref static_low static_low static_low static_low static_low static_high ibm ibs vbn vbp fusvern_bias",
             "rbm ibm 0 1k", "rbs ibs 0 1k",
             f"vcm cm 0 {COMPARATOR_LEVELS_V[0]:g}", "rinn cm inn 1k", "vdiff inp_src cm dc 0 ac 1", "rinp inp_src inp 1k",
             "xdut vdd 0 vbn vbp inp inn out fusvern_comparator",
             "xload out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2"]
    control = [OPTIONS.replace("rshunt=1e11", "rshunt=1e12"), ".control", "set num_threads=1", "op",
               "let half = v(vdd)/2", "set threshold = \"$&half\""]
    for index, level in enumerate(COMPARATOR_LEVELS_V):
        control += [f"alter vcm dc = {level:g}", "dc vdiff -50m 50m 1m",
                    f"meas dc coarse_{index} when v(out)=$threshold rise=1",
                    f"let from = coarse_{index} - 1m", f"let to = coarse_{index} + 1m",
                    "dc vdiff $&from $&to 0.01m", f"meas dc trip_{index} when v(out)=$threshold rise=1",
                    f"set trip_value_{index} = \"$&trip_{index}\""]
    # Input noise at 1.0 V: first-stage output noise over its gain. Noise under
    # 1 MHz stays put within one conversion and reads as offset.
    middle = COMPARATOR_LEVELS_V.index(NOISE_LEVEL_V)
    control += [f"alter vcm dc = {NOISE_LEVEL_V:g}", f"alter vdiff dc = $trip_value_{middle}", "op",
                "ac dec 10 1meg 10g", "let gain_dc = abs(v(xdut.first_out) - v(xdut.first_ref))[0]",
                "print gain_dc",
                "noise v(xdut.first_out, xdut.first_ref) vdiff dec 20 1meg 20g",
                "setplot previous", "wrdata comparator_noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(["* fusvern model block: comparator trip point and noise", *_includes(header, netlist, core=False),
                      *lines, *control, ""])


def comparator_read(log, spectrum, name):
    """Static trip points, and the input noise in V rms from the first stage's output noise spectrum."""
    wanted = [f"trip_{index}" for index in range(len(COMPARATOR_LEVELS_V))] + ["gain_dc"]
    found = read_figures(log, wanted, name)
    if not found["gain_dc"] > 1:
        raise BlockError(f"{name}: first-stage gain {found['gain_dc']:.3g} is not above 1")
    if spectrum.ndim != 2 or spectrum.shape[1] < 2 or spectrum.shape[0] < 20:
        raise BlockError(f"{name}: the noise spectrum has {spectrum.shape}, not 20 rows or more")
    output = float(np.sqrt(np.trapezoid(spectrum[:, 1] ** 2, spectrum[:, 0])))
    return {"levels": np.array(COMPARATOR_LEVELS_V), "trip": np.array([found[key] for key in wanted[:-1]]),
            "noise_v": output / found["gain_dc"]}


# ----------------------------------------------------------------------------
# Current noise of the pumps, .noise at 1.0 V
# ----------------------------------------------------------------------------

NOISE_SENSE_OHM = 1.0


def noise_deck(header, netlist, pump):
    """Noise current of one pump into its node, read across a noiseless 1 ohm resistor."""
    static = _trim_lines(32)
    bias = _bias(static)
    levels = {"master": ("vdd", "static_low", "static_low"), "up": ("static_low", "vdd", "static_low"),
              "down": ("static_low", "static_low", "vdd")}[pump]
    node = "vm" if pump == "master" else "vs"
    lines = [*_supplies(), bias, *[f"v{name}_hold {name}_src 0 {{vdd}}" for name in ("charge", "up", "dn")],
             f"xbcharge {'charge_src' if levels[0] == 'vdd' else 'static_low'} 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2",
             f"xbup {'up_src' if levels[1] == 'vdd' else 'static_low'} 0 0 vdd vdd up sky130_fd_sc_hd__buf_2",
             f"xbdn {'dn_src' if levels[2] == 'vdd' else 'static_low'} 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2",
             "xpumps vdd 0 ibm ibs vbn charge up dn static_low vpre vm vs fusvern_pumps",
             f"vhold hold 0 dc {NOISE_LEVEL_V:g} ac 1", f"rsense {node} hold {NOISE_SENSE_OHM:g} noisy=0"]
    other = "vs" if node == "vm" else "vm"
    lines.append(f"v{other} {other} 0 {NOISE_LEVEL_V:g}")
    control = [OPTIONS, ".control", "set num_threads=1",
               f"noise v({node}, hold) vhold dec 10 1k 20g", "setplot noise1",
               "wrdata noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join([f"* fusvern model block: {pump} current noise", *_includes(header, netlist, core=False),
                      *lines, *control, ""])


def noise_read(table, name):
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 20:
        raise BlockError(f"{name}: the noise table has {table.shape}, not 20 rows or more")
    frequency, density = table[:, 0], table[:, 1] ** 2 / NOISE_SENSE_OHM ** 2
    if not np.all(np.isfinite(density)) or not np.all(density > 0):
        raise BlockError(f"{name}: the noise density is not positive")
    return frequency, density


# ----------------------------------------------------------------------------
# Figures printed by ngspice
# ----------------------------------------------------------------------------

def read_figures(log, names, what):
    """name = value lines of a log; a missing or repeated name fails."""
    found = {}
    for name in names:
        values = [line.split("=", 1)[1].split()[0] for line in log.splitlines()
                  if line.strip().startswith(f"{name} ") and "=" in line]
        if len(values) != 1:
            raise BlockError(f"{what}: {name} printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BlockError(f"{what}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise BlockError(f"{what}: {name} is not finite")
    return found


# ----------------------------------------------------------------------------
# Model parameters of one corner
# ----------------------------------------------------------------------------

DAC_TRIM = 48


def _table(deck_text, folder, name):
    return spicerun.run_table(deck_text, folder, name)


def _staircase(header, netlist, folder, supply, vpre=None, interval_ps=None):
    text, enable = staircase_deck(header, netlist, vpre, interval_ps)
    return staircase_read(_table(text, folder, "staircase.txt"), supply, enable, folder.name, interval_ps is not None)


def parameters(header, netlist, folder, supply, workers=3):
    """Run every block deck and return the model's Parameters and Noise, with a dict of side figures."""
    folder = pathlib.Path(folder)
    jobs = {
        "currents": lambda: currents_read(_table(currents_deck(header, netlist), folder / "currents", "currents.txt"),
                                          "currents"),
        "dac": lambda: currents_read(_table(currents_deck(header, netlist, DAC_TRIM), folder / "currents_dac",
                                            "currents.txt"), "currents at the DAC check"),
        "capacitance": lambda: capacitance_read(spicerun.run(capacitance_deck(header, netlist), folder / "capacitance"),
                                                "capacitance"),
        "comparator": lambda: comparator_read(
            spicerun.run(comparator_deck(header, netlist), folder / "comparator"),
            np.loadtxt(folder / "comparator" / "comparator_noise.txt", ndmin=2), "comparator"),
        "staircase_high": lambda: _staircase(header, netlist, folder / "staircase_high", supply, STAIRCASE_HIGH_V),
    }
    for pump in ("master", "up", "down"):
        jobs[f"noise_{pump}"] = (lambda pump=pump: noise_read(
            _table(noise_deck(header, netlist, pump), folder / f"noise_{pump}", "noise.txt"), f"{pump} noise"))
    for interval in TRIP_INTERVALS_PS:
        jobs[f"trip_{interval:g}"] = (lambda interval=interval: _staircase(
            header, netlist, folder / f"staircase_trip_{interval:g}ps", supply, None, interval))
    for interval in FRONT_INTERVALS_PS:
        jobs[f"front_{interval:g}"] = (lambda interval=interval: read_figures(
            spicerun.run(front_deck(header, netlist, interval), folder / f"front_{interval:g}ps"),
            ("vm_end", "vm_before", "vpre_level"), f"front {interval:g} ps"))

    # the long staircases first, so they do not finish last
    order = sorted(jobs, key=lambda name: not name.startswith(("staircase", "trip")))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(jobs[name]) for name in order}
        got = {name: future.result() for name, future in futures.items()}

    currents, caps, comparator = got["currents"], got["capacitance"], got["comparator"]
    levels = currents["levels"]
    master = model.Curve(levels, currents["master"], "master current")
    up = model.Curve(levels, currents["up"], "up current")
    down = model.Curve(levels, currents["down"], "down current")
    slave_cap = model.Curve(caps["levels"], caps["cs"], "Cs")
    master_cap = model.Curve(caps["levels"], caps["cm"], "Cm")
    dac_step = float(np.mean(got["dac"]["master"] / currents["master"]) - 1) / (DAC_TRIM - 32)

    # Edge term of the step at a low and a high level, and the pulse widths
    low = [got[f"trip_{interval:g}"] for interval in TRIP_INTERVALS_PS]
    stairs = [{key: float(np.mean([one[key] for one in low]))
               for key in ("step_v", "level_v", "t1_s", "t2_s", "first_v", "loss_v")},
              got["staircase_high"]]
    t1 = float(np.mean([one["t1_s"] for one in stairs]))
    t2 = float(np.mean([one["t2_s"] for one in stairs]))
    edge_levels = np.array([one["level_v"] for one in stairs])
    edge_charge = np.array([one["step_v"] * slave_cap(one["level_v"]) - (up(one["level_v"]) * t1 - down(one["level_v"]) * t2)
                            for one in stairs])
    if not edge_levels[1] > edge_levels[0]:
        raise BlockError("the high staircase was not taken above the low one")

    # Trip point against Vm: the static curve moved to the staircase trip, taken
    # where the low staircases reach Vm
    static = model.Curve(comparator["levels"], comparator["trip"], "static trip")
    trip_v, trip_width = trip_bracket(low, "trip point")
    trip_v += stairs[0]["loss_v"]
    trip_level = float(np.mean([one["level_v"] for one in low])) + 0.04
    trip = model.Curve(comparator["levels"], comparator["trip"] + trip_v - static(trip_level), "trip point")

    # The gate's lead time, from each interval's end level through the ramp of equation (1)
    front = [got[f"front_{interval:g}"] for interval in FRONT_INTERVALS_PS]
    vpre = float(np.mean([one["vpre_level"] for one in front]))
    kick = float(np.mean([one["vm_before"] for one in front])) - vpre
    draft = model.Parameters(vpre, master, master_cap, up, down, slave_cap, t1, t2,
                             model.Curve(edge_levels, edge_charge, "edge charge"), trip,
                             kick=kick, start=stairs[0]["first_v"] - vpre, creep=creep_curve(low), dac_step=dac_step)
    leads = np.array([model.charge_time(draft, one["vm_end"]) - interval * 1e-12
                      for interval, one in zip(FRONT_INTERVALS_PS, front)])
    params = dataclasses.replace(draft, lead=model.Curve(np.array(FRONT_INTERVALS_PS) * 1e-12, leads, "lead time"))

    frequency = got["noise_master"][0]
    noise = model.Noise(frequency, got["noise_master"][1], np.interp(frequency, *got["noise_up"]),
                        np.interp(frequency, *got["noise_down"]), comparator["noise_v"], 273.15 + temperature(header))
    side = {"t1_ps": t1 * 1e12, "t2_ps": t2 * 1e12, "dac_step": dac_step, "trip_mv": trip_v * 1e3,
            "trip_bracket_mv": trip_width * 1e3, "static_trip_mv": static(trip_level) * 1e3,
            "near_trip_loss_mv": stairs[0]["loss_v"] * 1e3,
            "creep_100mv_mv": float(params.creep(0.1)) * 1e3, "creep_200mv_mv": float(params.creep(0.2)) * 1e3,
            "lead_0ps_ps": leads[0] * 1e12, "lead_spread_ps": (leads.max() - leads.min()) * 1e12,
            "comparator_noise_uv": comparator["noise_v"] * 1e6,
            "edge_low_fc": edge_charge[0] * 1e15, "edge_high_fc": edge_charge[1] * 1e15,
            "cm_1v_ff": master_cap(1.0) * 1e15, "cs_1v_ff": slave_cap(1.0) * 1e15,
            "master_1v_ua": master(1.0) * 1e6, "up_1v_ua": up(1.0) * 1e6, "down_1v_ua": down(1.0) * 1e6}
    return params, noise, side


def temperature(header):
    found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)", pathlib.Path(header).read_text())
    if len(found) != 1:
        raise BlockError(f"{header} has no single .temp line")
    return float(found[0])
