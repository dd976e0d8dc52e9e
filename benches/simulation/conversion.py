# ============================================================================
# conversion.py  one transistor-level conversion as an ngspice run
# ============================================================================
"""Decks for single conversions of the whole converter, and the figures they print.

Each conversion is one ngspice run in a folder of its own, so that a bench can
spread its conversions over the cores.
"""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import threading

from simulation import spicerun

ROOT = pathlib.Path(__file__).resolve().parents[2]
CLOCK_NS = 10.0
STEP_NS = CLOCK_NS / 2
ARM_NS = 20.0
READY_NS = 73.2          # rise of ready, eight ticks of precharge after arm
START_NS = 101.37        # normal-mode opening unless a lead is given
TESTER_PERIOD_NS = 11.0
TESTER_SETUP_NS = 2.0    # closing edge of the tester phase that takes up ready
FIGURES = ("raw", "code", "done_ns", "ready_ns", "overflow", "timeout", "charge_ns")
SLOPE_FIGURES = ("vm_slope_mv_ns", "vs_step_mv", "lsb_ps")
RECORDED = ("tick", "rst_n", "arm", "ended", "cmp", "stepping")
VVP = "./fusvern_ctrl.vvp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ConversionError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Conversion:
    """interval_ps in normal mode (polarity "normal"), or a tester clock phase ("high" or "low").

    lead_ns is the time from ready to the opening of the interval. By default a
    normal-mode interval opens at START_NS, and a tester phase is the first
    whole phase after ready. tester_clock "held" keeps start still from the end
    of the converted phase until done, as the tester procedure needs; "free"
    lets the tester clock run on through the count.
    """

    interval_ps: float
    trim: int = 32
    polarity: str = "normal"
    offset: int = 0
    slope: bool = False
    record: bool = False
    window_only: bool = False
    lead_ns: float | None = None
    tester_clock: str = "held"

    def __post_init__(self):
        if self.window_only and not self.slope:
            raise ConversionError("a run that stops after the slope window must measure the slope")
        if self.tester_clock not in ("held", "free"):
            raise ConversionError(f"unknown tester clock {self.tester_clock!r}")

    def name(self):
        lead = "" if self.lead_ns is None else f"_lead{self.lead_ns:g}ns"
        free = "_free" if self.tester_clock == "free" and self.polarity != "normal" else ""
        return f"{self.polarity}_{self.interval_ps:g}ps_trim{self.trim}{lead}{free}".replace(".", "p")


def opening_ns(conversion):
    """Time at which the converted interval or tester phase opens."""
    width = conversion.interval_ps / 1000
    if conversion.polarity == "normal":
        return START_NS if conversion.lead_ns is None else READY_NS + conversion.lead_ns
    soonest = READY_NS + TESTER_SETUP_NS + TESTER_PERIOD_NS - width
    if conversion.lead_ns is None:
        return soonest
    if READY_NS + conversion.lead_ns < soonest:
        raise ConversionError(f"a {width:g} ns tester phase opens {soonest - READY_NS:.2f} ns after ready at the soonest")
    return READY_NS + conversion.lead_ns


def _bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


STATIC = ["vstatic_low low_src 0 0", "vstatic_high high_src 0 {vdd}",
          "xbstatic_low low_src 0 0 vdd vdd static_low sky130_fd_sc_hd__buf_2",
          "xbstatic_high high_src 0 0 vdd vdd static_high sky130_fd_sc_hd__buf_2"]


def _static(name, level):
    """A pin held at one level, by one of two shared kit buffers."""
    return {name: "static_high" if level else "static_low"}


def _driven(name, points):
    """A pin driven through a kit buffer from a PWL with 100 ps edges."""
    text = " ".join(f"{time:.6g}n {{{level}}}" for time, level in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"xb{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def _edge(time, before, after):
    return [(time, before), (time + 0.1, after)]


# The Vs step is taken over WINDOW_STEPS steps after SETTLE_STEPS, once the
# steering rails have taken up their stepping level.
SETTLE_STEPS = 10
WINDOW_STEPS = 40
FIRST_UP_NS = 30.0
UP_TO_SAMPLE_NS = 3.5   # from an up pulse's rise to a settled Vs
OPTIONS = ".option xtrtol=7 reltol=1e-4 rshunt=1e11"
RETRIES = (OPTIONS, OPTIONS + " gminsteps=50", OPTIONS + " method=gear", OPTIONS.replace("rshunt=1e11", "rshunt=1e10"))
STUCK = re.compile(r"timestep too small", re.I)


def stop_time_ns(conversion):
    if conversion.window_only:
        # the first up pulse comes some 22 ns after the interval closes; FIRST_UP_NS bounds it
        return opening_ns(conversion) + conversion.interval_ps / 1000 + FIRST_UP_NS + UP_TO_SAMPLE_NS + (SETTLE_STEPS + WINDOW_STEPS + 2) * STEP_NS
    steps = (conversion.interval_ps + 600.0) / 25.0 * 1.35 + 30
    return opening_ns(conversion) + conversion.interval_ps / 1000 + TESTER_PERIOD_NS * 2 + steps * STEP_NS


def stimulus(conversion):
    """Sources of one conversion, and the start time of the interval that it converts."""
    if conversion.offset not in range(-128, 128) or conversion.trim not in range(64):
        raise ConversionError(f"trim {conversion.trim} or offset {conversion.offset} out of range")
    lines = [
        "vvdd vdd 0 {vdd}",
        "vidd vdd vdd_ip 0",
        "iiref vdd iref {iref}",
        "vvpre vpre_src 0 {vpre}",
        "rvpre vpre_src vpre 1k",
        f"vclk clk_src 0 pulse(0 {{vdd}} 2.5n 100p 100p {CLOCK_NS / 2 - 0.1:g}n {CLOCK_NS:g}n)",
        "xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
    ]
    lines += STATIC
    static = {}
    lines += _driven("rst_n", [(0, 0), *_edge(8.0, 0, "vdd")])
    lines += _driven("arm", [(0, 0), *_edge(ARM_NS, 0, "vdd"), *_edge(ARM_NS + 10, "vdd", 0)])
    width = conversion.interval_ps / 1000
    if conversion.polarity == "normal":
        opening = opening_ns(conversion)
        lines += _driven("start", [(0, 0), *_edge(opening, 0, "vdd")])
        lines += _driven("stop", [(0, 0), *_edge(opening + width, 0, "vdd")])
        static |= _static("test_mode", 0) | _static("test_low", 0)
    elif conversion.polarity in ("high", "low"):
        # tester clock, whose phases run from well before ready; held, it
        # stops at the close of the converted phase, and free, it runs on
        high, low = (("vdd", 0) if conversion.polarity == "high" else (0, "vdd"))
        phase = opening_ns(conversion)
        last = phase if conversion.tester_clock == "held" else stop_time_ns(conversion)
        time = phase - TESTER_PERIOD_NS * ((phase - 1.0) // TESTER_PERIOD_NS)
        points = [(0, low)]
        while time <= last + 1e-9:
            points += _edge(time, low, high) + _edge(time + width, high, low)
            time += TESTER_PERIOD_NS
        lines += _driven("start", points)
        static |= _static("stop", 0) | _static("test_mode", 1) | _static("test_low", conversion.polarity == "low")
        opening = None
    else:
        raise ConversionError(f"unknown polarity {conversion.polarity!r}")
    for bit, level in enumerate(_bits(conversion.trim, 6)):
        static |= _static(f"trim{bit}", level)
    for bit, level in enumerate(_bits(conversion.offset & 0xFF, 8)):
        static |= _static(f"offset{bit}", level)
    return lines, opening, static


def supply_of(header):
    """The corner's supply, from the .param line of a model header."""
    found = re.findall(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", pathlib.Path(header).read_text())
    if not found:
        raise ConversionError(f"{header} sets no vdd")
    return float(found[-1])


def bus_value(name, width, half):
    """An ngspice expression for the unsigned value of bits name0 to name{width-1} at the run's last point."""
    return " + ".join(f"{1 << bit}*(v({name}{bit})[last] gt {half})" for bit in range(width))


def deck(conversion, header, netlist):
    """The whole deck of one conversion. header and netlist are files to include."""
    lines, opening, static = stimulus(conversion)
    half = supply_of(header) / 2
    pins = " ".join
    core = ("xcore vdd_ip 0 iref vpre clk start stop test_mode test_low rst_n "
            + pins(f"trim{bit}" for bit in range(6)) + " pre ready pulse_en timeout tick stepping cmp ended vm vs fusvern_core")
    harness = ("xctrl vdd_ip 0 tick rst_n arm ended cmp stepping " + pins(f"offset{bit}" for bit in range(8))
               + " pre ready pulse_en timeout " + pins(f"raw{bit}" for bit in range(8)) + " "
               + pins(f"code{bit}" for bit in range(9)) + " done overflow fusvern_ctrl_harness")
    core, harness = (" ".join(static.get(node, node) for node in line.split()) for line in (core, harness))
    harness_text = (ROOT / "benches/include/ctrl_cosim.spice").read_text().replace("$ROOT/build/fusvern_ctrl.vvp", VVP)
    stop = stop_time_ns(conversion)
    raw = bus_value("raw", 8, half)
    code = bus_value("code", 8, half) + f" - 256*(v(code8)[last] gt {half})"
    control = [
        # XSPICE otherwise cuts trtol to 1 for the whole circuit, which triples the time points.
        # At the default reltol of 1e-3 the slave step came out 10 % large. KLU only
        # on the kit's bare cells (spicerun.solver_lines). rshunt ties every node to
        # ground through 10 pA at 1 V (about 10 uV of Vm over a conversion, 0.004 LSB);
        # without it a zero interval on the extracted array ran more than 2.5 times as
        # long, and at 1e12 ohm the operating point of the extracted array failed gmin
        # and source stepping and fell back to a transient operating point of more
        # than 14 minutes.
        OPTIONS,
        *spicerun.solver_lines(netlist),
        ".control",
        "set num_threads=1",
        "save v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(code0) v(code1) v(code2) v(code3)"
        " v(code4) v(code5) v(code6) v(code7) v(code8) v(done) v(overflow) v(timeout) v(ready) v(vm) v(vs) v(xcore.up) v(xcore.charge) v(start)"
        + " i(vidd) " + " ".join(f"v({name})" for name in RECORDED) * conversion.record,
        f"stop when v(done) > {half}",
        f"tran 100p {stop:.1f}n",
        f"meas tran ready_s when v(ready)={half} rise=1",
        "let ready_ns = ready_s * 1e9",
        # the master's charge pulse: the interval plus the gate's clear delay
        f"meas tran charge_s trig v(xcore.charge) val={half} rise=1 targ v(xcore.charge) val={half} fall=1",
        "let charge_ns = charge_s * 1e9",
        "let last = length(time) - 1",
        "let done_s = time[last]",
        "let done_ns = done_s * 1e9",
        f"let finished = v(done)[last] gt {half}",
        f"let raw = {raw}",
        f"let code = {code}",
        f"let overflow = v(overflow)[last] gt {half}",
        f"let timeout = v(timeout)[last] gt {half}",
        "print finished raw code done_ns ready_ns overflow timeout charge_ns",
    ]
    if conversion.slope:
        control += _slope_lines(conversion, opening, half)
    if conversion.record:
        control += [f"meas tran idd_avg avg i(vidd) from={ARM_NS:g}n to=$&done_s", "let idd_ua = idd_avg * 1e6",
                    "print idd_ua", "wrdata record.txt " + " ".join(f"v({name})" for name in RECORDED)]
    control += [".endc"]
    return "\n".join([f"* fusvern conversion {conversion.name()}", f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{ROOT / "spice/fusvern_pumps.spice"}"',
                      f'.include "{ROOT / "spice/fusvern_core.spice"}"', harness_text,
                      *lines, core, harness, *control, ".end", ""])


def _slope_lines(conversion, opening, half):
    """Vm slope inside the charging window, and the mean Vs step over WINDOW_STEPS steps."""
    if opening is None:
        raise ConversionError("the slope figures are taken from a normal-mode conversion")
    if conversion.interval_ps < 3000.0:
        raise ConversionError("the slope figures need an interval of 3 ns or more")
    # The ramp starts some 0.5 ns after charge rises, so the window keeps clear of both ends.
    return [
        f"meas tran charge_rise when v(xcore.charge)={half} rise=1",
        f"meas tran charge_fall when v(xcore.charge)={half} fall=1",
        "let vm_from = charge_rise + 1.0e-9",
        "let vm_to = charge_fall - 0.3e-9",
        "meas tran vm_early find v(vm) at=$&vm_from",
        "meas tran vm_late find v(vm) at=$&vm_to",
        # the first up pulse after the interval: up can glitch once while the
        # operating point settles at power-up, and a window from there took in
        # the idle time before stepping and read the LSB 27 % short
        f"meas tran first_up when v(xcore.up)={half} rise=1 td=$&charge_fall",
        f"let vs_from = first_up + {UP_TO_SAMPLE_NS + SETTLE_STEPS * STEP_NS:g}e-9",
        f"let vs_to = vs_from + {WINDOW_STEPS * STEP_NS:g}e-9",
        "meas tran vs_first find v(vs) at=$&vs_from",
        "meas tran vs_last find v(vs) at=$&vs_to",
        "let vm_slope_mv_ns = (vm_late - vm_early) * 1e-6 / (vm_to - vm_from)",
        f"let vs_step_mv = (vs_last - vs_first) * 1e3 / {WINDOW_STEPS}",
        "let lsb_ps = vs_step_mv / vm_slope_mv_ns * 1e3",
        "print vm_slope_mv_ns vs_step_mv lsb_ps",
    ]


def read(log, slope=False, record=False, window_only=False):
    """Figures of one conversion from its ngspice log. Anything missing, garbled or unfinished fails.

    A window-only run stops after the slope window, before done: it gives the
    slope figures and its end time, never a code.
    """
    if window_only:
        if not slope:
            raise ConversionError("a window-only run gives slope figures only")
        return figures(log, ("done_ns", "ready_ns") + SLOPE_FIGURES)
    wanted = ("finished",) + FIGURES + (SLOPE_FIGURES if slope else ()) + (("idd_ua",) if record else ())
    found = figures(log, wanted)
    if found.pop("finished") != 1:
        raise ConversionError(f"the conversion never raised done (the run ended at {found['done_ns']:.1f} ns)")
    for name in ("raw", "code", "overflow", "timeout"):
        if found[name] != round(found[name]):
            raise ConversionError(f"{name} = {found[name]} is not a whole number")
        found[name] = int(found[name])
    return found


def figures(log, wanted):
    found = {}
    for name in wanted:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise ConversionError(f"the log gives {len(values)} values of {name}, not one")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise ConversionError(f"{name} = {values[0]} is not a finite number")
        found[name] = float(values[0])
    return found


def run(conversion, folder, header, netlist, minutes=60, stop=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / pathlib.Path(VVP).name
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/fusvern_ctrl.vvp")
    text = deck(conversion, header, netlist)
    # The whole converter has more than one operating point, and from some of
    # them the transient cannot take its first step, or none is found. Such a
    # run is repeated with spice3 gmin and source stepping, then with the
    # default operating point and Gear integration, which is damped against
    # the point's leftover error, and last with rshunt at 1e10 ohm, which
    # moves Vm by about 0.1 mV over a conversion (each seen at ff_hot or tt in
    # test-mode conversions).
    for options in RETRIES:
        try:
            log = spicerun.run(text.replace(OPTIONS, options), folder, minutes, stop)
            break
        except spicerun.SimulationError as error:
            if isinstance(error, spicerun.Stopped) or not STUCK.search(str(error)) or options == RETRIES[-1]:
                raise
    try:
        found = read(log, conversion.slope, conversion.record, conversion.window_only)
    except ConversionError as error:
        raise ConversionError(f"{folder}: {error}") from None
    found["lead_ns"] = opening_ns(conversion) - found["ready_ns"]
    return found


def run_many(conversions, folder, header, netlist, workers=None):
    """Run conversions side by side, one thread each, and return their figures in order.

    The benches use a group's figures together, so the first conversion that
    fails ends the others, and its error is raised.
    """
    workers = workers or max(1, min(len(conversions), int(os.environ.get("FUSVERN_WORKERS", max(1, (os.cpu_count() or 2) // 2)))))
    folder = pathlib.Path(folder)
    stop = threading.Event()
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(run, one, folder / f"{index:02d}_{one.name()}", header, netlist, stop=stop)
                for index, one in enumerate(conversions)]
        done, _ = concurrent.futures.wait(jobs, return_when=concurrent.futures.FIRST_EXCEPTION)
        first = next((job for job in jobs if job in done and job.exception() is not None), None)
        if first is not None:
            stop.set()
    if first is not None:
        raise first.exception()
    return [job.result() for job in jobs]
