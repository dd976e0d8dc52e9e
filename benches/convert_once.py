# ============================================================================
# convert.py  one conversion at a corner, from the command line
# ============================================================================
"""python3 benches/convert_once.py --interval-ps 2000 --corner tt"""

import argparse
import pathlib
import subprocess
import sys
import tomllib

from simulation import conversion, spicerun

ROOT = conversion.ROOT
BLOCKS = ["fusvern_bias", "fusvern_pump_array", "fusvern_pump_control", "fusvern_comparator", "fusvern_pulse_gen",
          "fusvern_gate"]


def corner_of(name):
    limits = tomllib.loads((ROOT / "signoff/fusvern.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"no corner {name} in signoff/fusvern.limits.toml")


def hand_files(name, folder, temp=None):
    """A model header and a netlist like the ones that sign-off hands a command bench."""
    corner = corner_of(name)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = " ".join(f"{key}={value}" for key, value in corner.get("params", {}).items())
    header = folder / "header.spice"
    header.write_text(f"{spicerun.kit_lib(corner['process'])}\n.temp {corner['temp'] if temp is None else temp}\n"
                      f".param vdd={corner['vdd']}\n.param {params}\n")
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(f'.include "{path}"\n' for path in extracted_kit_cells())
                       + "".join(f'.include "{ROOT / "spice" / block}.spice"\n' for block in BLOCKS))
    return header, netlist


def extracted_kit_cells():
    """The kit cells of signoff/fusvern.cells.toml, as signoff extract writes them from the kit's layouts."""
    config = tomllib.loads((ROOT / "signoff/fusvern.cells.toml").read_text())
    names = [cell["name"] for cell in config["cell"] if cell["name"].startswith("sky130_fd_sc_hd__")]
    done = subprocess.run(["signoff", "extract", "signoff/fusvern.toml", *names], cwd=ROOT, capture_output=True, text=True)
    paths = [ROOT / "build/extracted" / f"{name}.spice" for name in names]
    if done.returncode != 0 or not all(path.is_file() for path in paths):
        raise SystemExit(f"signoff extract failed: {(done.stderr or done.stdout)[-400:]}")
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--interval-ps", type=float, default=2000.0)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--trim", type=int, default=32)
    parser.add_argument("--offset", type=int, default=0)
    parser.add_argument("--polarity", default="normal", choices=["normal", "high", "low"])
    parser.add_argument("--folder", default="build/convert")
    args = parser.parse_args()
    header, netlist = hand_files(args.corner, args.folder)
    one = conversion.Conversion(args.interval_ps, args.trim, args.polarity, args.offset)
    try:
        result = conversion.run(one, pathlib.Path(args.folder) / one.name(), header, netlist)
    except (conversion.ConversionError, spicerun.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.interval_ps:g} ps at {args.corner}, trim {args.trim}: raw = {result['raw']}, code = {result['code']}, "
          f"done at {result['done_ns']:.1f} ns, overflow = {result['overflow']}, timeout = {result['timeout']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
