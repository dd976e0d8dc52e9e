# ============================================================================
# test_waveform.py  logic waveforms, model headers and supply parsing
# ============================================================================

import pytest

from simulation import bench, conversion, waveform


def test_edges_at_known_crossings():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    volts = [0.0, 0.2, 1.7, 1.8, 0.1, 0.0]
    assert waveform.edges(times, volts, 0.9) == [(0.0, False), (2.0, True), (4.0, False)]


def test_edges_start_high():
    points = waveform.edges([0.0, 1e-9, 2e-9], [1.8, 1.8, 0.0], 0.9)
    assert points == [(0.0, True), (2.0, False)]


def test_pwl_holds_level_until_edge():
    text = waveform.pwl([(0.0, False), (2.0, True)], 1.8)
    assert text == "0 0 2.0000n 0 2.0500n 1.8"


@pytest.mark.parametrize("times, volts", [([0.0], [0.0]), ([0.0, 1e-9], [0.0]), ([1e-9, 0.0], [0.0, 1.8]),
                                          ([0.0, 1e-9], [0.0, float("nan")])])
def test_garbled_waveform_fails(times, volts):
    with pytest.raises(waveform.WaveformError):
        waveform.edges(times, volts, 0.9)


def test_supply_read_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.62\n.param vpre=0.75\n")
    assert conversion.supply_of(header) == pytest.approx(1.62)
    header.write_text(".temp -40\n.param vpre=0.75\n")
    with pytest.raises(conversion.ConversionError):
        conversion.supply_of(header)


def test_header_at_other_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models\n.temp 85\n.param vdd=1.8\n")
    copy = bench.at_temperature(header, 27.0, tmp_path)
    assert ".temp 27.0\n" in copy.read_text() and ".temp 85" not in copy.read_text()
    header.write_text(".include models\n.param vdd=1.8\n")
    with pytest.raises(bench.BenchError):
        bench.at_temperature(header, 27.0, tmp_path)
