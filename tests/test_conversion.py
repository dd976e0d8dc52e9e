# ============================================================================
# test_conversion.py  conversion decks and the figures read from them
# ============================================================================

import pathlib
import time

import pytest

from simulation import conversion, spicerun

CASES = pathlib.Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_reads_known_figures():
    found = conversion.read(log("conversion_done.log"), slope=True)
    assert found["raw"] == 93
    assert found["code"] == 81
    assert found["done_ns"] == pytest.approx(571.321)
    assert found["overflow"] == 0 and found["timeout"] == 0
    assert found["lsb_ps"] == pytest.approx(24.80558)


def test_unfinished_conversion_fails():
    with pytest.raises(conversion.ConversionError, match="never raised done"):
        conversion.read(log("conversion_no_done.log"))


def test_garbled_value_fails():
    with pytest.raises(conversion.ConversionError):
        conversion.read(log("conversion_garbled.log"))


def test_missing_figure_fails():
    text = log("conversion_done.log").replace("code = 8.100000e+01\n", "")
    with pytest.raises(conversion.ConversionError, match="code"):
        conversion.read(text)


def test_missing_slope_fails():
    text = log("conversion_done.log").replace("lsb_ps = 2.480558e+01\n", "")
    assert conversion.read(text)["raw"] == 93
    with pytest.raises(conversion.ConversionError, match="lsb_ps"):
        conversion.read(text, slope=True)


def test_repeated_figure_fails():
    text = log("conversion_done.log") + "raw = 9.400000e+01\n"
    with pytest.raises(conversion.ConversionError, match="raw"):
        conversion.read(text)


def test_empty_log_fails():
    with pytest.raises(conversion.ConversionError):
        conversion.read("")


def start_times(one):
    lines, opening, static = conversion.stimulus(one)
    start = next(line for line in lines if line.startswith("vstart "))
    return [float(word[:-1]) for word in start.split("(")[1].split()[0::2]]


def test_stimulus_orders_edges():
    lines, opening, static = conversion.stimulus(conversion.Conversion(2000.0))
    start = next(line for line in lines if line.startswith("vstart "))
    stop = next(line for line in lines if line.startswith("vstop "))
    assert opening == conversion.START_NS
    assert f"{conversion.START_NS:.6g}n" in start
    assert f"{conversion.START_NS + 2.0:.6g}n" in stop


def test_test_mode_clock_has_the_phase_width():
    lines, opening, static = conversion.stimulus(conversion.Conversion(3000.0, polarity="low"))
    times = start_times(conversion.Conversion(3000.0, polarity="low"))
    assert opening is None
    assert times[3] - times[1] == pytest.approx(3.0)
    assert static["test_low"] == "static_high" and static["test_mode"] == "static_high"
    assert static["stop"] == "static_low"


def test_trim_and_offset_bits():
    lines, opening, static = conversion.stimulus(conversion.Conversion(1000.0, trim=37, offset=-3))
    assert [static[f"trim{bit}"] == "static_high" for bit in range(6)] == [True, False, True, False, False, True]
    assert [static[f"offset{bit}"] == "static_high" for bit in range(8)] == [True, False] + [True] * 6


def test_out_of_range_trim_fails():
    with pytest.raises(conversion.ConversionError):
        conversion.stimulus(conversion.Conversion(1000.0, trim=64))


def test_window_only_run_gives_slope_without_done():
    found = conversion.read(log("conversion_done.log"), slope=True, window_only=True)
    assert found["lsb_ps"] == pytest.approx(24.80558) and "raw" not in found
    text = log("conversion_done.log").replace("lsb_ps = 2.480558e+01\n", "")
    with pytest.raises(conversion.ConversionError, match="lsb_ps"):
        conversion.read(text, slope=True, window_only=True)


def test_window_only_run_must_measure_the_slope():
    with pytest.raises(conversion.ConversionError):
        conversion.Conversion(4000.0, window_only=True)


def test_window_only_run_stops_after_its_window():
    whole = conversion.Conversion(4000.0, slope=True)
    window = conversion.Conversion(4000.0, slope=True, window_only=True)
    assert conversion.stop_time_ns(window) < conversion.stop_time_ns(whole) / 2


def test_lead_sets_the_normal_mode_opening():
    lines, opening, static = conversion.stimulus(conversion.Conversion(1000.0, lead_ns=300.0))
    stop = next(line for line in lines if line.startswith("vstop "))
    assert opening == pytest.approx(conversion.READY_NS + 300.0)
    assert f"{conversion.READY_NS + 301.0:.6g}n" in stop


def test_tester_phase_is_the_first_whole_one_after_ready():
    for width_ps in (1000.0, 3000.0):
        times = start_times(conversion.Conversion(width_ps, polarity="high"))
        closings = [time for time in times[4::4]]
        first_closing = min(time for time in closings if time > conversion.READY_NS)
        assert first_closing - conversion.READY_NS == pytest.approx(conversion.TESTER_SETUP_NS + 0.1)
        assert conversion.opening_ns(conversion.Conversion(width_ps, polarity="high")) == pytest.approx(
            first_closing - 0.1 - width_ps / 1000 + conversion.TESTER_PERIOD_NS)


def test_held_tester_clock_stops_at_the_close_of_the_converted_phase():
    for polarity in ("high", "low"):
        one = conversion.Conversion(3000.0, polarity=polarity)
        times = start_times(one)
        assert times[-1] == pytest.approx(conversion.opening_ns(one) + 3.0 + 0.1)


def test_free_tester_clock_runs_until_the_run_ends():
    one = conversion.Conversion(3000.0, polarity="high", tester_clock="free")
    times = start_times(one)
    assert times[-1] > conversion.stop_time_ns(one) - conversion.TESTER_PERIOD_NS
    assert one.name().endswith("_free")
    assert start_times(conversion.Conversion(3000.0, polarity="high"))[:5] == times[:5]


def test_unknown_tester_clock_fails():
    with pytest.raises(conversion.ConversionError, match="tester clock"):
        conversion.Conversion(1000.0, polarity="high", tester_clock="slow")


def test_tester_phase_before_its_soonest_fails():
    with pytest.raises(conversion.ConversionError, match="soonest"):
        conversion.opening_ns(conversion.Conversion(1000.0, polarity="low", lead_ns=2.0))


def run_failing(tmp_path, monkeypatch, error, passes, decks):
    """conversion.run with ngspice replaced: each deck is kept in decks, and fails with error unless passes(deck)."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd = 1.8\n")

    def fake_run(text, folder, minutes, stop=None):
        decks.append(text)
        if not passes(text):
            raise spicerun.SimulationError(f"ngspice failed in {folder}: {error}")
        return log("conversion_done.log")

    monkeypatch.setattr(spicerun, "run", fake_run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no kit cell\n")
    return conversion.run(conversion.Conversion(2000.0), tmp_path / "one", header, netlist)


def test_stuck_start_is_retried_until_gear(tmp_path, monkeypatch):
    decks = []
    found = run_failing(tmp_path, monkeypatch, "Timestep too small", lambda text: "method=gear" in text, decks)
    assert found["raw"] == 93 and len(decks) == 3
    assert "gminsteps=50" in decks[1] and "gminsteps" not in decks[2]


def test_failed_operating_point_is_retried_with_a_stronger_shunt(tmp_path, monkeypatch):
    decks = []
    found = run_failing(tmp_path, monkeypatch, "Error: Transient op failed, timestep too small",
                        lambda text: "rshunt=1e10" in text, decks)
    assert found["raw"] == 93 and len(decks) == 4
    assert "rshunt=1e11" not in decks[3] and "method=gear" not in decks[3]


def test_stuck_start_fails_after_every_method(tmp_path, monkeypatch):
    decks = []
    with pytest.raises(spicerun.SimulationError, match="Timestep too small"):
        run_failing(tmp_path, monkeypatch, "Timestep too small", lambda text: False, decks)
    assert len(decks) == 4


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    decks = []
    with pytest.raises(spicerun.SimulationError, match="exit -9"):
        run_failing(tmp_path, monkeypatch, "exit -9", lambda text: False, decks)
    assert len(decks) == 1


def test_failed_conversion_ends_its_group(tmp_path, monkeypatch):
    """The first conversion of a group that fails stops the others, and its own error is raised."""
    ended = []

    def fake_run(one, folder, header, netlist, stop=None):
        if one.interval_ps == 1000.0:
            time.sleep(0.5)
            raise spicerun.SimulationError("ngspice failed: Timestep too small")
        if stop.wait(60):
            ended.append(one.interval_ps)
            raise spicerun.Stopped("stopped")
        return {"raw": 1}

    monkeypatch.setattr(conversion, "run", fake_run)
    began = time.monotonic()
    with pytest.raises(spicerun.SimulationError, match="Timestep too small"):
        conversion.run_many([conversion.Conversion(interval) for interval in (500.0, 1000.0, 3000.0)],
                            tmp_path, None, None, workers=3)
    assert time.monotonic() - began < 10
    assert sorted(ended) == [500.0, 3000.0]
