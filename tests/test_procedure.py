# ============================================================================
# test_procedure.py  tester trim and offset procedure
# ============================================================================

import math

import pytest

from fusvern import procedure


def ideal_part(gain=1.0, fraction=0.0, offset=12, skew_ps=0.0, step=procedure.DAC_STEP):
    """A quantiser whose LSB is 25 ps / (gain * trim factor), with a rise/fall skew in test mode."""

    def convert(interval_ps, trim, polarity):
        scale = gain * (1 + step * (trim - procedure.TRIM_MID))
        seen = interval_ps + {"high": skew_ps, "low": -skew_ps, "normal": 0.0}[polarity]
        return math.floor(seen * scale / 25.0 + fraction) + offset

    return convert


def code_errors(convert, result, intervals=(500.0, 2000.0, 3500.0)):
    return [convert(interval, result.trim, "normal") - result.offset - interval / 25.0 for interval in intervals]


# Known answers

def test_ideal_part_keeps_mid_trim_and_fixed_offset():
    result = procedure.run(ideal_part(offset=12))
    assert result.trim == 32
    assert result.offset == 12


def test_long_lsb_part_gets_known_trim():
    # span 72 codes: 32 + round((80 / 72 - 1) / 0.00794) = 46
    assert procedure.trim_code(40.0, 112.0) == 46


def test_short_lsb_part_gets_known_trim():
    # span 88 codes: 32 + round((80 / 88 - 1) / 0.00794) = 21
    assert procedure.trim_code(40.0, 128.0) == 21


def test_dither_removes_slope_quantisation():
    # gain 1.000125 and 0.99 LSB of fractional offset read 41 and 122 without dither, which would trim to 30
    result = procedure.run(ideal_part(gain=1.000125, fraction=0.99))
    assert result.mean_long - result.mean_short == pytest.approx(80.0)
    assert result.trim == 32


def test_offset_cancels_pin_skew():
    # 72 ps of rise against fall skew reads 2.9 LSB long in the high phase and short in the low phase
    convert = ideal_part(skew_ps=72.0, fraction=0.5)
    result = procedure.run(convert)
    assert abs(convert(2000.0, result.trim, "normal") - result.offset - 80) <= 1


def test_codes_after_trim_over_gains_and_fractions():
    worst = 0.0
    for gain in (0.82, 0.9, 0.97, 1.0, 1.03, 1.1, 1.2):
        for fraction in (0.0, 0.25, 0.5, 0.75, 0.99):
            convert = ideal_part(gain=gain, fraction=fraction)
            result = procedure.run(convert)
            worst = max(worst, *map(abs, code_errors(convert, result)))
    assert worst <= 1.5


def test_wrong_step_would_miss():
    # a DAC step twice the design's leaves a 20 % part half corrected
    convert = ideal_part(gain=0.8, step=2 * procedure.DAC_STEP)
    result = procedure.run(convert)
    assert max(map(abs, code_errors(convert, result))) > 2


# Bad inputs

def test_span_not_positive_fails():
    with pytest.raises(procedure.ProcedureError):
        procedure.trim_code(60.0, 60.0)
    with pytest.raises(procedure.ProcedureError):
        procedure.trim_code(120.0, 40.0)


def test_trim_out_of_range_fails():
    with pytest.raises(procedure.ProcedureError):
        procedure.trim_code(40.0, 80.0)


def test_wrong_number_of_codes_fails():
    with pytest.raises(procedure.ProcedureError):
        procedure.gain_means([40, 41, 120])
    with pytest.raises(procedure.ProcedureError):
        procedure.offset_code([92, 93, 94, 95])
    with pytest.raises(procedure.ProcedureError):
        procedure.offset_code([92])


def test_plans_are_ordered():
    widths = [step[0] for step in procedure.gain_plan()]
    assert widths == [993.75, 1006.25, 2993.75, 3006.25]
    assert procedure.anchor_plan(40) == [(1000.0, 40, "high"), (3000.0, 40, "low")]


# Line residual of short conversions

def test_codes_on_a_line_have_no_residual():
    assert procedure.line_residual_lsb([250.0, 500.0, 750.0, 1000.0, 1250.0], [22, 32, 42, 52, 62]) == pytest.approx(0.0)


def test_one_code_off_the_line_gives_known_residual():
    # residuals of (0, 0, 2, 0, 0) about their fit: the middle one is 2 - 0.4
    residual = procedure.line_residual_lsb([250.0, 500.0, 750.0, 1000.0, 1250.0], [22, 32, 44, 52, 62])
    assert residual == pytest.approx(1.6)


def test_residual_is_the_same_in_either_order():
    intervals = [250.0, 500.0, 750.0, 1000.0, 1250.0]
    codes = [22, 31, 42, 53, 62]
    forward = procedure.line_residual_lsb(intervals, codes)
    backward = procedure.line_residual_lsb(intervals[::-1], codes[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(0.8)


def test_garbled_line_inputs_fail():
    with pytest.raises(procedure.ProcedureError):
        procedure.line_residual_lsb([250.0, 500.0], [22, 32])
    with pytest.raises(procedure.ProcedureError):
        procedure.line_residual_lsb([250.0, 500.0, 750.0], [22, 32])
    with pytest.raises(procedure.ProcedureError):
        procedure.line_residual_lsb([250.0, 250.0, 750.0], [22, 32, 42])
    with pytest.raises(procedure.ProcedureError):
        procedure.line_residual_lsb([250.0, 500.0, 750.0], [22, float("nan"), 42])


def test_trim_needed_is_not_clamped():
    # span 62 codes: 32 + round((80 / 62 - 1) / 0.00794) = 69, past the DAC
    assert procedure.trim_needed(40.0, 102.0) == 69
    with pytest.raises(procedure.ProcedureError):
        procedure.trim_code(40.0, 102.0)
