# ============================================================================
# waveform.py  logic waveforms from recorded node voltages
# ============================================================================

import numpy as np

EDGE_NS = 0.05


class WaveformError(RuntimeError):
    pass


def edges(times, volts, threshold):
    """(time in ns, level) at the start and at every crossing of the threshold."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 2:
        raise WaveformError("a waveform needs two equal columns of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))) or np.any(np.diff(times) < 0):
        raise WaveformError("a waveform's times must be finite and ordered, and its values finite")
    high = volts > threshold
    points = [(times[0] * 1e9, bool(high[0]))]
    for index in np.flatnonzero(high[1:] != high[:-1]):
        points.append((times[index + 1] * 1e9, bool(high[index + 1])))
    return points


def pwl(points, vdd):
    """PWL text of a logic waveform, with 50 ps edges at the given times."""
    level = points[0][1]
    text = [f"0 {vdd if level else 0}"]
    for time, new in points[1:]:
        text += [f"{time:.4f}n {vdd if level else 0}", f"{time + EDGE_NS:.4f}n {vdd if new else 0}"]
        level = new
    return " ".join(text)
