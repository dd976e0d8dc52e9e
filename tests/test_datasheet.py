# ============================================================================
# test_datasheet.py  datasheet generator on small runs of known content
# ============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

VALUES = """row,where,value,unit,netlist
convert_typical,tt,-1.0,LSB,schematic
pulse_span,tt,0.94919,ns,schematic
pulse_span,ss_cold,1.57109,ns,schematic
pulse_span,ff_hot,0.69553,ns,schematic
slave_match_mismatch,"tt, 3sigma of 30 samples",-0.958,%,schematic
slave_match_mismatch,"tt, 3sigma of 30 samples",1.338,%,schematic
lsb_over_temperature,tt temp=-40,0.73872,%,schematic
lsb_over_temperature,tt temp=85,-2.99824,%,schematic
"""

TABLE_ROWS = (
    ("convert_typical", "at least -4, at most 4", "-1", "LSB", "tt", "met on the schematic"),
    ("pulse_span", "at most 1.5", "1.5711", "ns", "ss_cold", "missed on the schematic"),
    ("slave_match_mismatch", "at least -3, at most 3", "1.338", "%", "tt, 3sigma of 30 samples",
     "met on the schematic"),
    ("lsb_over_temperature", "at least -8, at most 8", "-2.9982", "%", "tt temp=85", "met on the schematic"),
    ("dnl", "at most 0.5", "", "LSB", "", "not measured"),
)

CONVERT_LOG = """raw_0ps = 4
done_0ps_ns = 143.244
raw_25ps = 7
done_25ps_ns = 158.259
raw_1ns = 49
done_1ns_ns = 373.248
raw_3ns = 128
done_3ns_ns = 768.271
"""


def write_convert_logs(spec, corners, text):
    for corner in corners:
        (spec / "convert" / corner).mkdir(parents=True)
        (spec / "convert" / corner / "command.log").write_text(text)


@pytest.fixture
def run(tmp_path):
    rows, corners = datasheet.configuration()
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(VALUES)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, limit, worst, unit, where, status in TABLE_ROWS:
        lines.append(f"| {rows[name].about} | {limit} | {worst} | {unit} | {where} |  |  | {status} |")
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    write_convert_logs(spec, corners, CONVERT_LOG)
    (spec / "model/tt").mkdir(parents=True)
    intervals = np.linspace(0.0, 4e-9, 801)
    codes = np.floor(18 + intervals / 25e-12).astype(int)
    slope_codes = np.linspace(0.0, 160.0, 101)
    np.savez(spec / "model/tt/model_curves.npz", trim=35, offset=18, intervals=intervals, codes=codes,
             slope_codes=slope_codes, slope_dnl=np.zeros(101), slope_inl=np.zeros(101),
             density_dnl=np.zeros(158), density_inl=np.zeros(159))
    return tmp_path


def test_table_and_plots(run):
    text, plots = datasheet.build(run)
    table = text.split(datasheet.markers("characteristics")[0])[1]
    line = next(line for line in table.splitlines() if line.startswith("``pulse_span``"))
    assert line.split()[-6:] == ["ns", "≤", "1.5", "missed", "extracted", "array"]
    assert line.split()[-9:-6] == ["0.6955", "0.9492", "1.571"]
    assert "2 of the 5 binding rows are not met" in table
    assert "``pulse_span``" in table.split("binding rows are not met")[1]
    assert "``dnl``" in table.split("binding rows are not met")[1]
    mismatch = next(line for line in table.splitlines() if line.startswith("``slave_match_mismatch``"))
    assert "-0.958" in mismatch and "1.338" in mismatch and "—" in mismatch
    timing = text.split(datasheet.markers("timing")[0])[1]
    assert "21.9" in timing and "23.9" in timing
    assert set(plots) == {"datasheet_transfer.png", "datasheet_linearity.png", "datasheet_lsb_temperature.png"}
    for data in plots.values():
        assert data.startswith(b"\x89PNG") and len(data) < datasheet.FIGURE_BYTES


def test_sources():
    rows, _ = datasheet.configuration()
    assert rows["dnl"].source == "model"
    assert rows["noise_stretch"].source == "model"
    assert rows["logic_bench"].source == "RTL"
    assert rows["flow_setup_slow"].source == "flow"
    assert rows["code_2ns"].source == "extracted array"


def test_missing_values_fail(run):
    (run / "spec/values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.build(run)


def test_garbled_values_fail(run):
    path = run / "spec/values.csv"
    path.write_text(VALUES.replace("0.94919", "0.94x19"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.build(run)
    path.write_text(VALUES.replace("row,where", "row;where"))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.build(run)


def test_unknown_row_fails(run):
    (run / "spec/values.csv").write_text(VALUES + "no_such_row,tt,1.0,,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no_such_row"):
        datasheet.build(run)


def test_lsb_over_temperature_without_value_fails(run):
    text = "".join(line + "\n" for line in VALUES.splitlines() if "temp=85" not in line)
    (run / "spec/values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="lsb_over_temperature no value at 85 C"):
        datasheet.build(run)


def test_garbled_table_fails(run):
    path = run / "spec/table.md"
    path.write_text(path.read_text().replace("| Status |", "|"))
    with pytest.raises(datasheet.DatasheetError, match="no spec table"):
        datasheet.build(run)


def test_missing_convert_log_fails(run):
    (run / "spec/convert/ss_cold/command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="convert bench"):
        datasheet.build(run)


def test_garbled_curves_fail(run):
    (run / "spec/model/tt/model_curves.npz").write_bytes(b"not an archive")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.build(run)


# Figures of make extracted

EXTRACTED_CONVERT_LOG = CONVERT_LOG + """clear_delay_ns = 0.873
error_lsb = -4
step_0_25ps = 1
start_delay_lsb = 0
trim_estimate = 39
"""
TRIMMED_LOG = """trim = 38
offset = 30
error_0p5ns_lsb = -1
error_2ns_lsb = 0
error_3p5ns_lsb = 1
"""


@pytest.fixture
def extracted(tmp_path):
    _, corners = datasheet.configuration()
    folder = tmp_path / "extracted"
    write_convert_logs(folder / "spec", corners, EXTRACTED_CONVERT_LOG)
    (folder / "spec/trimmed/tt").mkdir(parents=True)
    (folder / "spec/trimmed/tt/command.log").write_text(TRIMMED_LOG)
    return folder


def test_extracted_figures(run, extracted):
    text, _ = datasheet.build(run, [extracted])
    block = text.split(datasheet.markers("extracted")[0])[1].split(datasheet.markers("extracted")[1])[0]
    tt = next(line for line in block.splitlines() if line.startswith("tt ") and "0.87" in line)
    assert tt.split()[:7] == ["tt", "0.87", "-4", "1", "0", "39", "38"]
    assert "-1, 0, 1" in tt
    ss = next(line for line in block.splitlines() if line.startswith("ss_cold") and "0.87" in line)
    assert "not run" in ss


def test_extracted_without_clear_delay_fails(run, extracted):
    path = extracted / "spec/convert/ff_hot/command.log"
    path.write_text(path.read_text().replace("clear_delay_ns = 0.873\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="clear_delay_ns"):
        datasheet.build(run, [extracted])


def test_extracted_without_convert_fails(run, extracted):
    (extracted / "spec/convert/ss_cold/command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="convert bench did not run"):
        datasheet.build(run, [extracted])


def test_extracted_from_two_folders(run, extracted):
    other = extracted.parent / "trimmed_run"
    (other / "spec/trimmed").mkdir(parents=True)
    (extracted / "spec/trimmed/tt").rename(other / "spec/trimmed/tt")
    text, _ = datasheet.build(run, [extracted, other])
    assert "-1, 0, 1" in text.split(datasheet.markers("extracted")[0])[1]
