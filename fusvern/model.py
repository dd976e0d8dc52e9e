# ============================================================================
# model.py  error and noise model of the vernier converter
# ============================================================================
"""Behavioural model of fusvern, built from block-bench curves at one corner.

The master charges Cm for the interval plus the gate's lead time:

    dVm/dt = g(k) N I(Vm) / Cm(Vm)                    (1)

Each slave step adds

    dVs(Vs) = (Iup(Vs) T1 - Idn(Vs) T2 + Qe(Vs)) / Cs(Vs)   (2)

and the raw code is the first step count n for which

    Vs(n) - Vm' >= Vtrip(Vm),  Vm' = Vm + creep(Vm - Vs(0))    (3)

where creep is the rise of Vm that the steps couple into it while the
staircase closes the distance Vm - Vs(0). The width of the code at level V
is the step over the slope of Vm',

    w(V) = dVs(V) / (dVm'/dt)(V)                       (4)

so DNL(V) = w(V) / mean(w) - 1 and the INL is its running sum over the codes.
"""

import dataclasses
import math

import numpy as np

from fusvern import procedure

BOLTZMANN = 1.380649e-23
RAW_LIMIT = 240
FULL_SCALE_S = 4e-9
DENSITY_SEED = 1
DENSITY_SAMPLES = 200_000


class ModelError(ValueError):
    pass


def _curve(levels, values, name):
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.ndim != 1 or levels.shape != values.shape or len(levels) < 2:
        raise ModelError(f"{name}: levels and values must be two equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: not a number in the curve")
    if np.any(np.diff(levels) <= 0):
        raise ModelError(f"{name}: levels must rise")
    return levels, values


@dataclasses.dataclass
class Curve:
    """A quantity against node voltage, linear between its points and held flat beyond them."""

    levels: np.ndarray
    values: np.ndarray
    name: str = "curve"

    def __post_init__(self):
        self.levels, self.values = _curve(self.levels, self.values, self.name)

    def __call__(self, level):
        return np.interp(level, self.levels, self.values)


@dataclasses.dataclass
class Parameters:
    """Block-bench figures of one corner. Currents in A, charges in C, times in s, levels in V."""

    vpre: float
    master: Curve        # N I(Vm) at trim 32
    master_cap: Curve    # Cm(Vm), MIM plus every load on vm
    up: Curve            # Iup(Vs)
    down: Curve          # Idn(Vs)
    slave_cap: Curve     # Cs(Vs)
    t1: float
    t2: float
    edge: Curve          # Qe(Vs), charge of one step less Iup T1 - Idn T2
    trip: Curve          # Vtrip against Vm
    lead: Curve = dataclasses.field(default_factory=lambda: Curve([0.0, FULL_SCALE_S], [0.0, 0.0], "lead"))
    kick: float = 0.0    # Vm less vpre before the interval
    start: float = 0.0   # Vs less vpre before the first step
    creep: Curve = dataclasses.field(default_factory=lambda: Curve([0.0, 1.0], [0.0, 0.0], "creep"))
    dac_step: float = procedure.DAC_STEP

    def __post_init__(self):
        for name in ("vpre", "t1", "t2", "kick", "start", "dac_step"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not a number")
        if not self.t1 > self.t2 > 0:
            raise ModelError(f"T1 {self.t1:.4g} s must exceed T2 {self.t2:.4g} s, both positive")


# ----------------------------------------------------------------------------
# Master ramp, equation (1)
# ----------------------------------------------------------------------------

def gain(params, trim):
    return 1.0 + (trim - procedure.TRIM_MID) * params.dac_step


def master_slope(params, level, trim=procedure.TRIM_MID):
    """dVm/dt in V/s."""
    return gain(params, trim) * params.master(level) / params.master_cap(level)


def _ramp(params, trim, top=1.6, points=4001):
    """Charge time against level: t(V) = integral of Cm / (g N I) dV from the start level."""
    bottom = params.vpre + params.kick
    levels = np.linspace(bottom, top, points)
    rate = master_slope(params, levels, trim)
    if np.any(rate <= 0):
        raise ModelError("the master current must be positive over the ramp")
    inverse = 1.0 / rate
    times = np.concatenate(([0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(levels))))
    return times, levels


def charge_time(params, level, trim=procedure.TRIM_MID):
    """Charge time in s that takes Vm from its start to level."""
    times, levels = _ramp(params, trim)
    return np.interp(level, levels, times)


def master_level(params, interval, trim=procedure.TRIM_MID):
    """Vm after an interval in s (scalar or array). The gate adds its lead time to the interval."""
    interval = np.asarray(interval, float)
    times, levels = _ramp(params, trim)
    return np.interp(np.maximum(interval + params.lead(interval), 0.0), times, levels)


def interval_at(params, level, trim=procedure.TRIM_MID):
    """Interval in s that leaves Vm at level, from a fine grid of master_level."""
    grid = np.linspace(-1e-9, 6e-9, 14001)
    reached = master_level(params, grid, trim)
    if np.any(np.diff(reached) < 0):
        raise ModelError("Vm must not fall as the interval grows")
    return np.interp(level, reached, grid)


# ----------------------------------------------------------------------------
# Slave staircase, equation (2)
# ----------------------------------------------------------------------------

def step(params, level):
    """dVs of one step taken at level Vs."""
    charge = params.up(level) * params.t1 - params.down(level) * params.t2 + params.edge(level)
    return charge / params.slave_cap(level)


def staircase(params, count=RAW_LIMIT + 1):
    """Vs after 0, 1, ... count - 1 steps."""
    levels = np.empty(count)
    levels[0] = params.vpre + params.start
    for index in range(1, count):
        rise = step(params, levels[index - 1])
        if not rise > 0:
            raise ModelError(f"step {index} at {levels[index - 1]:.4f} V does not rise")
        levels[index] = levels[index - 1] + rise
    return levels


# ----------------------------------------------------------------------------
# Codes, equation (3)
# ----------------------------------------------------------------------------

def thresholds(params):
    """Highest Vm that n steps reach, for n = 0 ... RAW_LIMIT.

    The trip point is taken at the step's own level, since it moves far less
    than a step over one code.
    """
    stairs = staircase(params)
    reached = stairs - params.trip(stairs)
    grid = np.linspace(stairs[0] - 0.2, stairs[-1] + 0.2, 20001)
    return np.interp(reached, coupled(params, grid, stairs[0]), grid)


def coupled(params, level, first):
    """Vm' of equation (3): Vm and the creep of the steps that reach it from first."""
    return level + params.creep(np.maximum(level - first, 0.0))


def transitions(params, trim=procedure.TRIM_MID):
    """Interval in s above which the raw code exceeds n, for n = 0 ... RAW_LIMIT."""
    return interval_at(params, thresholds(params), trim)


def raw_code(params, interval, trim=procedure.TRIM_MID):
    """Raw code of intervals in s, held at RAW_LIMIT where the count overflows."""
    codes = np.searchsorted(transitions(params, trim), np.asarray(interval, float), side="left")
    return np.minimum(codes, RAW_LIMIT)


def line(params, trim=procedure.TRIM_MID, first_s=0.5e-9, last_s=3.5e-9):
    """LSB in s and lead in s of the straight line through the transitions from first_s to last_s.

    Code n is reached at an interval of n LSB - lead, which is what a
    port-level view of the converter needs.
    """
    edges = transitions(params, trim)
    codes = np.arange(len(edges))
    inside = (edges >= first_s) & (edges <= last_s)
    if np.count_nonzero(inside) < 10:
        raise ModelError("fewer than 10 transitions between the line's ends")
    slope, intercept = np.polyfit(codes[inside], edges[inside], 1)
    return float(slope), float(-intercept)


def tester(params):
    """The tester procedure run on the model, as on a part."""
    return procedure.run(lambda interval_ps, trim, polarity: int(raw_code(params, interval_ps * 1e-12, trim)))


# ----------------------------------------------------------------------------
# Linearity, equation (4) and code density
# ----------------------------------------------------------------------------

def slope_profile(params, trim, points=4001):
    """Codes passed, DNL and INL in LSB over 4 ns from the code width w(V) of equation (4).

    dVm/dt is taken against the interval, so the gate's lead time, where it
    changes with the interval, enters the code width too.
    """
    intervals = np.linspace(0.0, FULL_SCALE_S, points)
    levels = master_level(params, intervals, trim)
    levels = coupled(params, levels, params.vpre + params.start)
    width = step(params, levels) / np.gradient(levels, intervals)

    # codes passed between two levels, dV / dVs, and the mean width over them
    codes = np.concatenate(([0.0], np.cumsum(np.diff(levels) / step(params, (levels[1:] + levels[:-1]) / 2))))
    dnl = width / (FULL_SCALE_S / codes[-1]) - 1
    inl = np.concatenate(([0.0], np.cumsum((dnl[1:] + dnl[:-1]) / 2 * np.diff(codes))))
    inl -= codes / codes[-1] * inl[-1]
    return codes, dnl, inl


def slope_linearity(params, trim):
    """Largest |DNL| and |INL| in LSB by the slope equations."""
    _, dnl, inl = slope_profile(params, trim)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def density_profile(codes):
    """DNL and INL in LSB from a histogram of codes of uniformly spread intervals.

    The first and last codes hit are partly covered and are left out.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ModelError("code density needs a 1-D array of integer codes")
    low, high = int(codes.min()), int(codes.max())
    if high - low < 3:
        raise ModelError(f"codes {low} to {high} span too few bins")
    counts = np.bincount(codes - low)[1:-1].astype(float)
    dnl = counts / counts.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl


def density_linearity(codes):
    """Largest |DNL| and |INL| in LSB by code density."""
    dnl, inl = density_profile(codes)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def density_codes(params, trim, samples=DENSITY_SAMPLES, seed=DENSITY_SEED):
    """Codes of intervals spread uniformly over 4 ns, one at a random place in each of samples equal slots."""
    slots = np.arange(samples) + np.random.default_rng(seed).uniform(0.0, 1.0, samples)
    return raw_code(params, slots * FULL_SCALE_S / samples, trim)


# ----------------------------------------------------------------------------
# Noise, an estimate from .noise
# ----------------------------------------------------------------------------

def window_charge_variance(frequency, density, width):
    """Charge variance of a current noise density (A^2/Hz, one-sided) integrated over a window of width s.

    The density is spread log-log onto a grid fine enough to follow the
    window's sinc response, which ripples every 1 / width.
    """
    frequency, density = _curve(frequency, density, "current noise")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelError("current noise: frequencies and densities must be positive")
    corner = min(0.1 / width, frequency[-1])
    grid = np.concatenate((np.geomspace(frequency[0], corner, 400, endpoint=False),
                           np.linspace(corner, frequency[-1], int(40 * frequency[-1] * width) + 2)))
    spread = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    response = (np.sin(np.pi * grid * width) / (np.pi * grid)) ** 2
    return float(np.trapezoid(spread * response, grid))


@dataclasses.dataclass
class Noise:
    """Noise densities from .noise at the corner, and the comparator's input noise in V rms."""

    frequency: np.ndarray
    master: np.ndarray   # A^2/Hz into vm
    up: np.ndarray       # A^2/Hz into vs
    down: np.ndarray
    comparator_v: float
    temp_k: float


def noise_lsb(params, noise, interval, trim=procedure.TRIM_MID):
    """Single-shot noise in LSB rms of an interval in s.

    Each slave step is taken as an independent window, so the flicker noise
    common to neighbouring steps is underestimated.
    """
    vm = master_level(params, interval, trim)
    charge = interval + float(params.lead(interval))
    master_v2 = window_charge_variance(noise.frequency, noise.master, charge) * gain(params, trim) ** 2 / params.master_cap(vm) ** 2
    steps = int(np.searchsorted(staircase(params), vm))
    per_step = (window_charge_variance(noise.frequency, noise.up, params.t1)
                + window_charge_variance(noise.frequency, noise.down, params.t2))
    slave_v2 = steps * per_step / params.slave_cap(vm) ** 2
    sampled_v2 = BOLTZMANN * noise.temp_k * (1 / params.master_cap(params.vpre) + 1 / params.slave_cap(params.vpre))
    total = math.sqrt(master_v2 + slave_v2 + sampled_v2 + noise.comparator_v ** 2)
    return total / float(step(params, vm))


# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

def figures(params, noise=None):
    """The model's figures after the tester's trim at this corner."""
    part = tester(params)
    dnl_slope, inl_slope = slope_linearity(params, part.trim)
    dnl_density, inl_density = density_linearity(density_codes(params, part.trim))
    line_lsb, line_lead = line(params)
    result = {
        "trim": part.trim,
        "offset": part.offset,
        "raw_2ns_trim32": int(raw_code(params, 2e-9)),
        "untrimmed_lsb_ps": 2000.0 / (part.mean_long - part.mean_short),
        "line_lsb_ps": line_lsb * 1e12,
        "line_lead_ps": line_lead * 1e12,
        "dnl_slope_lsb": dnl_slope,
        "inl_slope_lsb": inl_slope,
        "dnl_density_lsb": dnl_density,
        "inl_density_lsb": inl_density,
    }
    if noise is not None:
        result["noise_lsb_rms"] = noise_lsb(params, noise, FULL_SCALE_S, part.trim)
    return result
