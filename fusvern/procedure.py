# ============================================================================
# procedure.py  one-step tester trim and offset procedure
# ============================================================================
"""The production tester's procedure, run in test mode.

A converter is any callable convert(interval_ps, trim, polarity) that returns one
code, where polarity is "high" or "low" (the tester clock's high or low phase).
The tester holds start still from the end of each converted phase until done:
edges during the count move the code.
"""

import dataclasses
import statistics

TRIM_MID = 32
TRIM_MAX = 63
DAC_STEP = 0.00794
SHORT_PS = 1000.0
LONG_PS = 3000.0
DITHER_PS = 12.5
DITHER_COUNT = 2
IDEAL_SPAN = (LONG_PS - SHORT_PS) / 25.0


class ProcedureError(RuntimeError):
    pass


@dataclasses.dataclass
class Trim:
    trim: int
    offset: int
    mean_short: float
    mean_long: float
    anchor_codes: tuple


def dithered_widths(centre_ps):
    """Two widths half an LSB apart, centred on the nominal width.

    Their mean code resolves half a code, so the span's quantisation costs at
    most 0.6 % of gain; two widths in place of four halve the tester's time.
    """
    first = centre_ps - DITHER_PS * (DITHER_COUNT - 1) / 2
    return [first + DITHER_PS * index for index in range(DITHER_COUNT)]


def trim_needed(mean_short, mean_long, step=DAC_STEP):
    """Trim that brings the 1 ns to 3 ns span to 80 codes, from the span at mid trim, whatever the DAC's range."""
    span = mean_long - mean_short
    if not span > 0:
        raise ProcedureError(f"the 3 ns code {mean_long} is not above the 1 ns code {mean_short}")
    return TRIM_MID + round((IDEAL_SPAN / span - 1) / step)


def trim_code(mean_short, mean_long, step=DAC_STEP):
    """Trim that brings the 1 ns to 3 ns span to 80 codes, from the span at mid trim."""
    code = trim_needed(mean_short, mean_long, step)
    span = mean_long - mean_short
    if not 0 <= code <= TRIM_MAX:
        raise ProcedureError(f"the span of {span:.2f} codes needs trim {code}, outside 0 to {TRIM_MAX}")
    return code


def offset_code(anchor_codes):
    """Offset that puts the mean of the two anchor conversions at 80, the code of 2 ns.

    The anchors are 1 ns as a high phase and 3 ns as a low phase, so the
    pin's rise against fall skew lengthens one as much as it shortens the
    other, and their mean stands at 2 ns.
    """
    if len(anchor_codes) != 2:
        raise ProcedureError(f"the offset needs two anchor codes, not {len(anchor_codes)}")
    return round(statistics.fmean(anchor_codes)) - round((SHORT_PS + LONG_PS) / 2 / 25.0)


def gain_plan():
    """The conversions of the first step: (interval, trim, polarity), in order."""
    return [(width, TRIM_MID, "high") for centre in (SHORT_PS, LONG_PS) for width in dithered_widths(centre)]


def anchor_plan(trim):
    """The conversions of the last step at the new trim: 1 ns high, then 3 ns low."""
    return [(SHORT_PS, trim, "high"), (LONG_PS, trim, "low")]


def gain_means(codes):
    """Mean codes of the 1 ns and 3 ns groups, from the codes of gain_plan()'s conversions."""
    if len(codes) != 2 * DITHER_COUNT:
        raise ProcedureError(f"the gain step needs {2 * DITHER_COUNT} codes, not {len(codes)}")
    return statistics.fmean(codes[:DITHER_COUNT]), statistics.fmean(codes[DITHER_COUNT:])


def line_residual_lsb(intervals_ps, codes):
    """Largest distance of the codes from their least-squares line against interval, in LSB."""
    if len(intervals_ps) != len(codes) or len(codes) < 3:
        raise ProcedureError(f"a line needs three or more codes with their intervals, not {len(codes)} and {len(intervals_ps)}")
    if len(set(intervals_ps)) != len(intervals_ps):
        raise ProcedureError("the intervals of a line must differ")
    for value in (*intervals_ps, *codes):
        if not isinstance(value, (int, float)) or value != value:
            raise ProcedureError(f"{value!r} is not a number")
    mean_x = statistics.fmean(intervals_ps)
    mean_y = statistics.fmean(codes)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(intervals_ps, codes))
             / sum((x - mean_x) ** 2 for x in intervals_ps))
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(intervals_ps, codes))


def run(convert):
    """Trim and offset of one part."""
    mean_short, mean_long = gain_means([convert(*step) for step in gain_plan()])
    trim = trim_code(mean_short, mean_long)
    anchors = tuple(convert(*step) for step in anchor_plan(trim))
    return Trim(trim, offset_code(anchors), mean_short, mean_long, anchors)
