# ============================================================================
# bench.py  environment of a command bench under sign-off
# ============================================================================
"""Where a command bench finds its models, netlist and run folder."""

import os
import pathlib
import re
import sys

from fusvern import model, procedure
from simulation import blocks, conversion, gatelevel, merge, spicerun, waveform


class BenchError(RuntimeError):
    pass


def files():
    """(header, netlist, folder) that sign-off hands a command bench, its netlist with parallel devices joined."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
    header, netlist, folder = (pathlib.Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if not (conversion.ROOT / "build/fusvern_ctrl.vvp").is_file():
        raise BenchError("build/fusvern_ctrl.vvp is missing: run make rtl")
    return header, merge.merged(netlist, header, folder), folder


def at_temperature(header, temp, folder):
    """A copy of the header whose .temp line is replaced."""
    text = pathlib.Path(header).read_text()
    if len(re.findall(r"(?im)^\.temp\s", text)) != 1:
        raise BenchError(f"{header} has no single .temp line")
    copy = pathlib.Path(folder) / f"header_{temp:g}C.spice"
    copy.write_text(re.sub(r"(?im)^\.temp\s.*$", f".temp {temp}", text))
    return copy


def show(name, value):
    print(f"{name} = {value:.6g}")


def run(main):
    """Exit with main's status, or with 1 and one line on stderr when a simulation or a step fails."""
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, model.ModelError, conversion.ConversionError, procedure.ProcedureError,
            spicerun.SimulationError,
            gatelevel.SynthesisError, merge.MergeError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
