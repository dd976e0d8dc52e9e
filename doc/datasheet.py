#!/usr/bin/env python3
# ============================================================================
# datasheet.py  datasheet tables and plots from a sign-off run
# ============================================================================
"""python3 doc/datasheet.py [FOLDER] [--extracted FOLDER ...]

Writes the generated parts of doc/datasheet.rst and its plots from the run
that sign-off left in FOLDER (default build/signoff/fusvern), and with
--extracted the figures on the kit cells as extracted from the folders of
make extracted. Every input is read and checked before anything is written,
so a failed run leaves the datasheet as it was.
"""

import argparse
import csv
import dataclasses
import datetime
import io
import math
import pathlib
import re
import subprocess
import sys
import tomllib
import zipfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from simulation import conversion  # noqa: E402

DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.rst"
CONFIGURATION = ROOT / "signoff/fusvern.toml"
PENDING = ROOT / "signoff/pending"
DEFAULT_FOLDER = "build/signoff/fusvern"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CURVE_KEYS = ("trim", "offset", "intervals", "codes", "slope_codes", "slope_dnl", "slope_inl",
              "density_dnl", "density_inl")
CONVERT_INTERVALS = (("0ps", 0.0), ("25ps", 25.0), ("1ns", 1000.0), ("3ns", 3000.0))

LSB_PS = 25.0
LSB_LIMIT_PCT = 8.0
TRIM_TEMPERATURE_C = 27
TEMPERATURES_C = (-40, 85)

FIGURE_SIZE = (6, 3.5)
FIGURE_DPI = 100
FIGURE_BYTES = 60_000

SOURCES = {"model": "model", "logic": "RTL", "flow": "flow"}
EXTRACTED = "extracted array"

class DatasheetError(RuntimeError):
    pass


def markers(block):
    return (f".. {block} begin: written by doc/datasheet.py, not edited by hand",
            f".. {block} end")


# ----------------------------------------------------------------------------
# Rows of the configuration
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    about: str
    figure: str
    stretch: bool

    @property
    def source(self):
        return SOURCES.get(self.figure.split(".")[0], EXTRACTED)


def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path.relative_to(ROOT)} cannot be read: {error}") from None


def configuration():
    """Rows and corner names of signoff/fusvern.toml with its included limits."""
    top = load_toml(CONFIGURATION)
    included = top.get("include", [])
    parts = [load_toml(ROOT / name) for name in ([included] if isinstance(included, str) else included)]
    parts.append(top)
    rows, corners = {}, []
    for part in parts:
        for spec in part.get("spec", []):
            rows[spec["name"]] = Row(spec["name"], spec["about"], spec["figure"], bool(spec.get("stretch")))
        corners += [corner["name"] for corner in part.get("corner", [])]
    if not rows or not corners:
        raise DatasheetError(f"{CONFIGURATION.relative_to(ROOT)} gives no rows or no corners")
    return rows, corners


def pending_reasons():
    reasons = {}
    if not PENDING.is_file():
        raise DatasheetError(f"{PENDING.relative_to(ROOT)} is missing")
    for line in PENDING.read_text().splitlines():
        found = re.match(r"^fusvern:spec:(\w+)\s+(.+)$", line)
        if found:
            reasons[found.group(1)] = found.group(2).strip()
    return reasons


# ----------------------------------------------------------------------------
# Run inputs
# ----------------------------------------------------------------------------

def shown(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def need(path, what):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing: {what}")
    return path


def read_values(folder, rows):
    """values.csv as {row: [(where, value)]}, in file order."""
    path = need(folder / "spec/values.csv", "run a whole signoff run signoff/fusvern.toml first")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)} line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text = line[0], line[1], line[2]
        if name not in rows:
            raise DatasheetError(f"{shown(path)} line {number}: row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)} line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not where:
            raise DatasheetError(f"{shown(path)} line {number}: no finite value or no corner")
        values.setdefault(name, []).append((where, value))
    if not values:
        raise DatasheetError(f"{shown(path)} holds no values")
    return values, path


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


@dataclasses.dataclass
class Entry:
    row: Row
    limit: str
    worst: str
    unit: str
    where: str
    status: str


def read_table(folder, rows):
    """spec/table.md as entries in its own order."""
    path = need(folder / "spec/table.md", "run a whole signoff run signoff/fusvern.toml first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{shown(path)} holds no spec table with the columns {', '.join(TABLE_HEADER)}")
    by_about = {row.about: row for row in rows.values()}
    entries = []
    for line in lines[2:]:
        parts = cells(line)
        if len(parts) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)}: a row has {len(parts)} columns: {line}")
        about, limit, worst, unit, where, _, _, status = parts
        if about not in by_about:
            raise DatasheetError(f"{shown(path)}: row {about!r} is not in the configuration")
        if not status:
            raise DatasheetError(f"{shown(path)}: row {about!r} has no status")
        entries.append(Entry(by_about[about], limit, worst, unit, where, status))
    return entries


def command_figures(path):
    """{name: text} of the "name = value" lines that a command bench printed."""
    return dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE))


def read_conversion_times(folder, corners):
    """done_*_ns and raw_* of the convert bench at each corner."""
    found = {}
    for corner in corners:
        path = need(folder / "spec/convert" / corner / "command.log", "the convert bench did not run at this corner")
        figures = command_figures(path)
        rows = []
        for label, interval_ps in CONVERT_INTERVALS:
            try:
                raw = int(float(figures[f"raw_{label}"]))
                done_ns = float(figures[f"done_{label}_ns"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{shown(path)} gives no number for raw_{label} or done_{label}_ns") from None
            rows.append((interval_ps, raw, done_ns))
        found[corner] = rows
    return found


EXTRACTED_CONVERT = ("clear_delay_ns", "error_lsb", "step_0_25ps", "start_delay_lsb", "trim_estimate")
EXTRACTED_TRIMMED = ("trim", "offset", "error_0p5ns_lsb", "error_2ns_lsb", "error_3p5ns_lsb")


def read_extracted(folders, corners):
    """Figures of make extracted: the convert bench at every corner, the trimmed bench where it ended.

    folders are the run folders of make extracted; each bench is read from the
    first of them that holds it.
    """
    holding = {bench: next((one for one in folders if any((one / "spec" / bench).glob("*/command.log"))), None)
               for bench in ("convert", "trimmed")}
    if holding["convert"] is None:
        raise DatasheetError(f"none of {', '.join(shown(one) for one in folders)} holds the convert bench: "
                             "run make extracted first")
    folder = holding["convert"]
    found = {"times": read_conversion_times(folder, corners), "convert": {}, "trimmed": {}}
    for corner in corners:
        for bench, names in (("convert", EXTRACTED_CONVERT), ("trimmed", EXTRACTED_TRIMMED)):
            if holding[bench] is None:
                continue
            path = holding[bench] / "spec" / bench / corner / "command.log"
            if not path.is_file():
                continue   # a missing convert log has failed in read_conversion_times already
            figures = command_figures(path)
            if bench == "trimmed" and not all(name in figures for name in names):
                continue
            try:
                found[bench][corner] = {name: float(figures[name]) for name in names}
            except (KeyError, ValueError):
                raise DatasheetError(f"{shown(path)} gives no number for one of {', '.join(names)}") from None
    found["date"] = file_date(folder / "spec" / "convert" / corners[0] / "command.log")
    return found


def read_curves(folder):
    path = need(folder / "spec/model/tt/model_curves.npz", "the model bench did not run at tt")
    try:
        with np.load(path) as data:
            curves = {key: np.asarray(data[key]) for key in CURVE_KEYS}
    except KeyError as error:
        raise DatasheetError(f"{shown(path)} holds no {error}") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise DatasheetError(f"{shown(path)} cannot be read: {error}") from None
    for key in CURVE_KEYS[2:]:
        if curves[key].ndim != 1 or curves[key].size < 2 or not np.all(np.isfinite(curves[key])):
            raise DatasheetError(f"{shown(path)}: {key} is not a finite curve")
    for first, second in (("intervals", "codes"), ("slope_codes", "slope_dnl"), ("slope_codes", "slope_inl")):
        if curves[first].shape != curves[second].shape:
            raise DatasheetError(f"{shown(path)}: {first} and {second} differ in length")
    spacing = np.diff(curves["intervals"])
    if not (np.all(spacing > 0) and np.ptp(spacing) < 1e-6 * spacing[0] and spacing[0] <= LSB_PS * 1e-12):
        raise DatasheetError(f"{shown(path)}: intervals must rise in even steps of at most 25 ps")
    if curves["density_inl"].size != curves["density_dnl"].size + 1:
        raise DatasheetError(f"{shown(path)}: density_inl must be one longer than density_dnl")
    return curves, path


def lsb_over_temperature(values):
    """LSB error after the 27 C trim at each temperature, with 0 at 27 C."""
    found = {}
    for where, value in values.get("lsb_over_temperature", []):
        temperature = re.search(r"temp=(-?\d+(?:\.\d+)?)", where)
        if temperature:
            found[float(temperature.group(1))] = value
    missing = [temperature for temperature in TEMPERATURES_C if temperature not in found]
    if missing:
        raise DatasheetError("values.csv gives lsb_over_temperature no value at "
                             + " and ".join(f"{temperature} C" for temperature in missing)
                             + ": the lsb_temp bench gave no figure in this run, so there is nothing to plot")
    found[float(TRIM_TEMPERATURE_C)] = 0.0
    return dict(sorted(found.items()))


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not installed, so the run cannot be named") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError(f"git rev-parse failed, so the run cannot be named: {done.stderr.strip()}")
    return done.stdout.strip()


def file_date(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def number(value):
    if value is None:
        return "—"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(limit, stretch):
    low = re.search(r"at least (\S+?)(?:,|$)", limit)
    high = re.search(r"at most (\S+?)(?:,|$)", limit)
    if low and high:
        text = f"{low.group(1)} to {high.group(1)}"
    elif low:
        text = f"≥ {low.group(1)}"
    elif high:
        text = f"≤ {high.group(1)}"
    else:
        text = "none, printed"
    return text + " (stretch)" * stretch


def verdict(status):
    """The table's status without the netlist that it names or the stretch mark, which the Source and Limit
    columns give."""
    return re.sub(r" on the [a-z ]+?(?=$| \()", "", status).replace(" (stretch)", "")


def simple_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule]


def characteristics_block(entries, values, reasons, run):
    lines = []
    for entry in entries:
        row = entry.row
        figures = [value for _, value in values.get(row.name, [])]
        typical = [value for where, value in values.get(row.name, []) if where == "tt"]
        lines.append([f"``{row.name}``", row.about,
                      number(min(figures)) if figures else "—",
                      number(typical[0]) if typical else "—",
                      number(max(figures)) if figures else "—",
                      entry.unit, limit_text(entry.limit, row.stretch),
                      verdict(entry.status), row.source])
    text = [f"Figures of the sign-off run whose values.csv is dated {run['date']}, with the sources at "
            f"commit {run['commit']}.", ""]
    text += simple_table(["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Result", "Source"], lines)
    text += ["", *misses_text(entries, values, reasons)]
    return text


def misses_text(entries, values, reasons):
    binding = [entry for entry in entries if not entry.row.stretch and verdict(entry.status) != "met"]
    stretch = [entry for entry in entries if entry.row.stretch and verdict(entry.status) != "met"
               and limit_text(entry.limit, False) != "none, printed"]
    if not binding and not stretch:
        return ["Every row is met in this run."]
    text = []
    if binding:
        text += [f"{len(binding)} of the {sum(not entry.row.stretch for entry in entries)} binding rows "
                 "are not met in this run:", ""]
        text += [line for entry in binding for line in miss_item(entry, values, reasons)]
        text.append("")
    if stretch:
        text += ["These stretch goals are not reached in this run:", ""]
        text += [line for entry in stretch for line in miss_item(entry, values, reasons)]
        text.append("")
    return text[:-1]


def miss_item(entry, values, reasons):
    row = entry.row
    spaced = f" {entry.unit}" if entry.unit else ""
    figures = values.get(row.name, [])
    limit = f"{limit_text(entry.limit, False)}{spaced}"
    if not figures:
        sentence = f"no figure in this run against {limit}."
    else:
        try:
            worst = number(float(entry.worst))
        except ValueError:
            raise DatasheetError(f"spec/table.md gives {row.name} no worst figure ({entry.worst!r}), "
                                 "though values.csv has figures for it") from None
        place = f"({entry.where})" if "," in entry.where else f"at {entry.where}"
        sentence = f"worst {worst}{spaced} {place} against {limit}"
        if len(figures) > 1:
            places = {}
            for where, value in figures:
                places.setdefault(where, []).append(number(value))
            sentence += " (" + "; ".join(f"{' and '.join(found)} at {where}" for where, found in places.items()) + ")"
        sentence += "."
    item = [f"- ``{row.name}`` ({row.about}): {sentence}"]
    if row.name in reasons:
        reason = reasons[row.name]
        item.append(f"  Open item: {reason}" + ("" if reason.endswith((".", ")")) else "."))
    return item


def timing_table(times):
    """Raw codes and done times of the convert bench, less the end of each interval."""
    lines = []
    for corner, rows in times.items():
        for interval_ps, raw, done_ns in rows:
            after = done_ns - conversion.START_NS - interval_ps / 1000
            lines.append([corner, number(interval_ps / 1000), str(raw), f"{after:.1f}",
                          f"{after - raw * conversion.STEP_NS:.1f}"])
    return simple_table(["Corner", "Interval (ns)", "Raw", "End of interval to done (ns)",
                         "Less raw × 5 ns (ns)"], lines)


def timing_block(times, run):
    text = [f"Figures of the ``convert`` bench in the sign-off run whose values.csv is dated {run['date']}, "
            f"with the sources at commit {run['commit']}.", ""]
    return text + timing_table(times)


def extracted_block(found, folders):
    text = [f"Figures of ``make extracted`` ({', '.join(shown(one) for one in folders)}; the convert bench's "
            f"log dated {found['date']}): the ``convert`` and ``trimmed`` benches with every kit cell as extracted.", ""]
    text += timing_table(found["times"]) + [""]
    lines = []
    for corner, figures in found["convert"].items():
        trimmed = found["trimmed"].get(corner)
        lines.append([corner, f"{figures['clear_delay_ns']:.2f}", number(figures["error_lsb"]),
                      number(figures["step_0_25ps"]), number(figures["start_delay_lsb"]),
                      number(figures["trim_estimate"]),
                      number(trimmed["trim"]) if trimmed else "not run",
                      ", ".join(number(trimmed[name]) for name in EXTRACTED_TRIMMED[2:]) if trimmed else "not run"])
    text += simple_table(["Corner", "Clear delay (ns)", "Gain error (LSB)", "25 ps step", "Start delay (LSB)",
                          "Trim estimate", "Trim found", "Code errors at 0.5, 2, 3.5 ns (LSB)"], lines)
    return text


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def png(figure):
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI, pil_kwargs={"optimize": True},
                   metadata={"Software": "doc/datasheet.py", "Description": "generated from a sign-off run"})
    plt.close(figure)
    return buffer.getvalue()


def transfer_plot(curves, run):
    figure, (transfer, error) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE,
                                             gridspec_kw={"height_ratios": (2, 1)})
    intervals_ns = curves["intervals"] * 1e9
    offset = float(curves["offset"])
    ideal = offset + intervals_ns * 1000 / LSB_PS
    transfer.step(intervals_ns, curves["codes"], where="post", color="C0", linewidth=1.2, label="model, raw code")
    transfer.plot(intervals_ns, ideal, color="C3", linestyle="--", linewidth=1,
                  label=f"ideal, offset {offset:g} + interval / 25 ps")

    # The code less the ideal line is a sawtooth of one LSB, so it is shown as its mean over each LSB of interval.
    points = int(round(LSB_PS * 1e-12 / (curves["intervals"][1] - curves["intervals"][0])))
    windows = (len(intervals_ns) - 1) // points
    difference = (curves["codes"] - ideal)[:windows * points].reshape(windows, points).mean(axis=1)
    error.step(intervals_ns[:windows * points:points], difference, where="post", color="C0", linewidth=1)
    error.set_xlim(0, intervals_ns[-1])
    error.set_xlabel("Interval (ns)")
    error.set_ylabel("Less ideal,\nmean of 25 ps (LSB)", fontsize=8)
    transfer.set_ylabel("Raw code")
    transfer.set_title(f"Model transfer at tt, trim {int(curves['trim'])} "
                       f"(run {run['commit']}, {run['curves_date']})", fontsize=9)
    for axes in (transfer, error):
        axes.grid(alpha=0.3)
    transfer.legend(fontsize=8, loc="upper left")
    return png(figure)


def linearity_plot(curves, run):
    figure, (dnl, inl) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    first = float(curves["codes"][0])
    slope_codes = curves["slope_codes"] + first
    density_codes = first + 1 + np.arange(curves["density_dnl"].size)
    density_edges = first + 1 + np.arange(curves["density_inl"].size)
    dnl.plot(density_codes, curves["density_dnl"], color="C1", linewidth=0.8, label="code density")
    dnl.plot(slope_codes, curves["slope_dnl"], color="C0", linewidth=1.2, label="slope equations")
    inl.plot(density_edges, curves["density_inl"], color="C1", linewidth=0.8, label="code density")
    inl.plot(slope_codes, curves["slope_inl"], color="C0", linewidth=1.2, label="slope equations")
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("Raw code")
    for axes in (dnl, inl):
        axes.grid(alpha=0.3)
        axes.axhline(0, color="black", linewidth=0.5)
    dnl.legend(fontsize=8, loc="upper right")
    dnl.set_title(f"Model linearity at tt, trim {int(curves['trim'])} (run {run['commit']}, {run['curves_date']})",
                  fontsize=9)
    return png(figure)


def temperature_plot(errors, run):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    temperatures = list(errors)
    axes.plot(temperatures, list(errors.values()), marker="o", color="C0", label="after the 27 C trim")
    for bound in (-LSB_LIMIT_PCT, LSB_LIMIT_PCT):
        axes.axhline(bound, color="C3", linestyle="--", linewidth=1)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(-50, 95)
    axes.set_ylim(-LSB_LIMIT_PCT * 1.25, LSB_LIMIT_PCT * 1.25)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("LSB error from 25 ps (%)")
    axes.set_title(f"LSB after the 27 C trim, tt, 1.8 V, ±8 % limit (run {run['commit']}, {run['date']})",
                   fontsize=9)
    axes.grid(alpha=0.3)
    return png(figure)


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def replace_block(text, block, lines):
    begin, end = markers(block)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{shown(DATASHEET)} must hold the {block} markers once each")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + "\n".join([begin, "", *lines, "", end]) + tail


def build(folder, extracted=None):
    rows, corners = configuration()
    values, values_path = read_values(folder, rows)
    entries = read_table(folder, rows)
    tabled = {entry.row.name for entry in entries}
    untabled = sorted(set(values) - tabled)
    if untabled:
        raise DatasheetError(f"values.csv rows {', '.join(untabled)} are not in spec/table.md")
    errors = lsb_over_temperature(values)
    reasons = pending_reasons()
    times = read_conversion_times(folder, corners)
    curves, curves_path = read_curves(folder)
    run = {"commit": commit(), "date": file_date(values_path), "curves_date": file_date(curves_path)}

    if not DATASHEET.is_file():
        raise DatasheetError(f"{shown(DATASHEET)} is missing")
    text = DATASHEET.read_text()
    text = replace_block(text, "timing", timing_block(times, run))
    if extracted is not None:
        text = replace_block(text, "extracted", extracted_block(read_extracted(extracted, corners), extracted))
    text = replace_block(text, "characteristics", characteristics_block(entries, values, reasons, run))
    plots = {"datasheet_transfer.png": transfer_plot(curves, run),
             "datasheet_linearity.png": linearity_plot(curves, run),
             "datasheet_lsb_temperature.png": temperature_plot(errors, run)}
    return text, plots


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER,
                        help=f"sign-off folder of the run (default {DEFAULT_FOLDER})")
    parser.add_argument("--extracted", metavar="FOLDER", nargs="+",
                        help="run folders of make extracted, for the figures on the kit cells as extracted")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.folder)
    folder = folder if folder.is_absolute() else ROOT / folder
    extracted = None
    if arguments.extracted:
        extracted = [pathlib.Path(one) if pathlib.Path(one).is_absolute() else ROOT / one for one in arguments.extracted]
    try:
        if not folder.is_dir():
            raise DatasheetError(f"{shown(folder)} is not a folder: run a whole signoff run signoff/fusvern.toml first")
        for one in extracted or []:
            if not one.is_dir():
                raise DatasheetError(f"{shown(one)} is not a folder: run make extracted first")
        text, plots = build(folder, extracted)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    DATASHEET.write_text(text)
    for name, data in plots.items():
        (DOC / name).write_bytes(data)
        print(f"doc/{name}: {len(data) / 1000:.1f} kB" + (" (over 60 kB)" if len(data) > FIGURE_BYTES else ""))
    print(f"{shown(DATASHEET)}: tables from {shown(folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
