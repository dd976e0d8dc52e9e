# ============================================================================
# test_model.py  model equations on cases with known answers
# ============================================================================

import math
import pathlib

import numpy as np
import pytest

from fusvern import model
from simulation import blocks

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LEVELS = [0.7, 1.3]


def flat(value, name="flat"):
    return model.Curve(LEVELS, [value, value], name)


def ideal(**changes):
    values = dict(vpre=0.75, master=flat(100e-6), master_cap=flat(1e-12), up=flat(12.5e-6), down=flat(12.5e-6),
                  slave_cap=flat(2e-12), t1=0.8e-9, t2=0.4e-9, edge=flat(0.0), trip=flat(0.0))
    values.update(changes)
    return model.Parameters(**values)


# ----------------------------------------------------------------------------
# Transfer of the ideal converter
# ----------------------------------------------------------------------------

def test_ideal_codes():
    params = ideal()
    codes = model.raw_code(params, np.array([0.0, 12e-12, 1.012e-9, 2.012e-9, 3.988e-9]))
    assert list(codes) == [0, 1, 41, 81, 160]


def test_trip_point_and_lead_move_codes():
    # 5 mV of trip point is two 2.5 mV steps; 50 ps of lead is two codes
    assert int(model.raw_code(ideal(trip=flat(5e-3)), 2.012e-9)) == 83
    lead = model.Curve([0.0, 4e-9], [50e-12, 50e-12], "lead")
    assert int(model.raw_code(ideal(lead=lead), 2.012e-9)) == 83


def test_trim_gain_direction():
    # trim 40 raises N I by 8 DAC steps, so 2 ns reads more codes
    params = ideal()
    assert int(model.raw_code(params, 2.012e-9, 40)) == math.floor(80.48 * (1 + 8 * params.dac_step)) + 1


def test_tester_on_ideal_part():
    part = model.tester(ideal())
    assert part.trim == 32


def test_overflow_holds_raw():
    assert int(model.raw_code(ideal(), 20e-9)) == model.RAW_LIMIT


# ----------------------------------------------------------------------------
# Slope equations, worked by hand
# ----------------------------------------------------------------------------

def test_slope_equations_linear_up_current():
    # Iup = 12.5 uA (1 + 0.025 (V - 0.75)), so the step is 2.5 mV (1 + b x) with
    # b = 0.05 /V and x = V - 0.75 from 0 to 0.4 V over 4 ns. The number of codes
    # is N = ln(1 + 0.4 b) / (b 2.5 mV) = 158.42, DNL(x) = (1 + b x) ln(1.02) / 0.02 - 1,
    # largest at x = 0.4 (+0.00993), and INL(x) = x N / 0.4 - ln(1 + b x) / (b 2.5 mV),
    # whose extreme is -0.395 LSB at x = 0.1994 V.
    up = model.Curve([0.75, 1.15], [12.5e-6, 12.5e-6 * 1.01], "up")
    params = ideal(up=up)
    codes, dnl, inl = model.slope_profile(params, 32)
    assert codes[-1] == pytest.approx(158.42, rel=1e-3)
    assert dnl[-1] == pytest.approx(0.00993, rel=0.03)
    assert dnl[0] == pytest.approx(-0.00987, rel=0.03)
    assert inl.min() == pytest.approx(-0.395, rel=0.03)
    assert inl.max() == pytest.approx(0.0, abs=1e-3)


def test_slope_equations_swapped_slope_swaps_sign():
    down = model.Curve([0.75, 1.15], [12.5e-6, 12.5e-6 * 1.02], "down")
    _, dnl, inl = model.slope_profile(ideal(down=down), 32)
    assert dnl[0] > 0 > dnl[-1]
    assert inl.max() > 0.3


def test_slope_equations_ideal_is_flat():
    dnl, inl = model.slope_linearity(ideal(), 32)
    assert dnl < 1e-9 and inl < 1e-9


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------

def test_density_of_ideal_ramp():
    dnl, inl = model.density_linearity(model.density_codes(ideal(), 32))
    assert dnl < 0.01 and inl < 0.02


def test_density_of_bowed_transfer():
    # code = floor(100 (u + 0.04 u (1 - u))): codes run ahead of the line by
    # 100 x 0.04 / 4 = 1 LSB at mid-scale. The end codes are left out, so the
    # line runs from u = 0.0096 to 0.9904 and the bow is 1 x 0.9808^2 = 0.962 LSB.
    slots = (np.arange(400_000) + 0.5) / 400_000
    codes = np.floor(100 * (slots + 0.04 * slots * (1 - slots))).astype(int)
    dnl, inl = model.density_profile(codes)
    assert inl.min() == pytest.approx(-0.962, abs=0.01)
    assert inl.max() == pytest.approx(0.0, abs=0.01)
    assert dnl[0] == pytest.approx(-0.04, abs=0.005)
    assert dnl[-1] == pytest.approx(0.04, abs=0.005)


def test_density_rejects_too_few_codes():
    with pytest.raises(model.ModelError):
        model.density_linearity(np.array([3, 4, 4, 5]))
    with pytest.raises(model.ModelError):
        model.density_linearity(np.array([1.5, 2.5, 3.5, 9.5]))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_white_noise_over_a_window():
    # white current noise S over a window T gives a charge variance of S T / 2
    frequency = np.geomspace(1e3, 100e9, 200)
    density = np.full_like(frequency, 1e-23)
    assert model.window_charge_variance(frequency, density, 1e-9) == pytest.approx(0.5e-32, rel=0.03)
    assert model.window_charge_variance(frequency, density, 2e-9) == pytest.approx(1.0e-32, rel=0.03)


def test_noise_rejects_negative_density():
    with pytest.raises(model.ModelError):
        model.window_charge_variance([1e3, 1e6], [1e-23, -1e-23], 1e-9)


# ----------------------------------------------------------------------------
# Parameters and block outputs that must fail
# ----------------------------------------------------------------------------

def test_curve_rejects_garbage():
    with pytest.raises(model.ModelError):
        model.Curve([0.7, 0.7], [1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.Curve([0.7, 0.8], [1.0, float("nan")])


def test_parameters_need_t1_above_t2():
    with pytest.raises(model.ModelError):
        ideal(t1=0.3e-9)


def test_front_figures_missing():
    log = (CASES / "model_front_missing.log").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(log, ("vm_end", "vm_before", "vpre_level"), "front")


def test_front_figures_garbled():
    log = (CASES / "model_front_garbled.log").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(log, ("vm_end", "vm_before", "vpre_level"), "front")


def test_front_figures_read():
    log = (CASES / "model_front_good.log").read_text()
    found = blocks.read_figures(log, ("vm_end", "vm_before", "vpre_level"), "front")
    assert found == {"vm_end": 0.9346284, "vm_before": 0.7472353, "vpre_level": 0.75}


def test_current_table_short():
    table = np.loadtxt(CASES / "model_currents_short.txt", ndmin=2)
    with pytest.raises(blocks.BlockError):
        blocks.currents_read(table, "currents")


def test_staircase_without_pulses():
    time = np.linspace(0, 300e-9, 3001)
    flat_table = np.column_stack([time, np.full_like(time, 0.75)] * 7)
    with pytest.raises(blocks.BlockError):
        blocks.staircase_read(flat_table, 1.8, 50.0, "staircase")


def test_trip_bracket():
    stairs = [{"bracket_v": (0.4e-3, 2.6e-3)}, {"bracket_v": (1.5e-3, 3.7e-3)}]
    assert blocks.trip_bracket(stairs, "trip") == pytest.approx((2.05e-3, 1.1e-3))
    assert blocks.trip_bracket(list(reversed(stairs)), "trip") == pytest.approx((2.05e-3, 1.1e-3))
    with pytest.raises(blocks.BlockError):
        blocks.trip_bracket([{"bracket_v": None}], "trip")


def test_line_of_transitions():
    lead = model.Curve([0.0, 4e-9], [50e-12, 50e-12], "lead")
    lsb, found = model.line(ideal(lead=lead))
    assert lsb == pytest.approx(25e-12, rel=1e-3)
    assert found == pytest.approx(50e-12, abs=1e-13)


def test_pulse_widths():
    time = np.linspace(0, 10e-9, 10001)
    signal = ((time > 1e-9) & (time < 1.4e-9)) | ((time > 6e-9) & (time < 6.8e-9))
    widths = blocks.pulse_widths(time, signal * 1.8, 0.9)
    assert widths == pytest.approx([0.4e-9, 0.8e-9], abs=3e-12)


def test_creep_adds_codes():
    # 2 % of every step couples into vm: 2 ns leaves Vm 0.2012 V above Vs(0),
    # so the staircase must climb 0.2012 / 0.98 = 0.2053 V, 82.1 steps
    creep = model.Curve([0.0, 1.0], [0.0, 0.02 / 0.98], "creep")
    assert int(model.raw_code(ideal(creep=creep), 2.012e-9)) == 83


def test_creep_curve_of_constant_coupling():
    overdrive = np.linspace(-0.2, -0.001, 200)
    stairs = [{"coupling_overdrive_v": overdrive, "coupling": np.full_like(overdrive, 0.02)}]
    curve = blocks.creep_curve(stairs)
    assert float(curve(0.1)) == pytest.approx(0.1 * 0.02 / 0.98, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.creep_curve([{"coupling_overdrive_v": overdrive[:3], "coupling": np.full(3, 0.02)}])
