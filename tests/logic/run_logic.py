#!/usr/bin/env python3
# ============================================================================
# run_logic.py  compile and run the controller testbenches in Icarus
# ============================================================================
"""Print `behavioural_mismatches = N`, then `failures = N` and
`unknown_outputs = N` as the last two lines.

The exit status is non-zero only when a testbench cannot be compiled or run,
or does not report its figure.
"""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "fusvern_ctrl.sv"
REFERENCE = HERE / "fusvern_ctrl_ref.sv"
BEHAVIOURAL = ROOT / "verilog" / "fusvern.v"

# Testbench, the figure that it prints, the sources beside the RTL, defines
BENCHES = (
    ("tb_fusvern_behavioural.sv", "behavioural_mismatches", (BEHAVIOURAL,), ("USE_POWER_PINS",)),
    ("tb_fusvern_ctrl.sv", "failures", (REFERENCE,), ()),
    ("tb_fusvern_ctrl_reset.sv", "unknown_outputs", (), ()),
)


def run_bench(source, figure, extra, defines, folder):
    """Compile and run one testbench, return its figure or None."""
    image = folder / (source.replace(".sv", ".vvp"))
    sources = [HERE / source, *extra, RTL]
    compile_step = subprocess.run(
        ["iverilog", "-g2012", *(f"-D{name}" for name in defines), "-o", str(image),
         *map(str, sources)],
        capture_output=True, text=True)
    if compile_step.returncode != 0:
        sys.stdout.write(compile_step.stdout + compile_step.stderr)
        print(f"error: {source} did not compile", file=sys.stderr)
        return None

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True,
                                text=True, timeout=600)
    value = None
    for line in simulation.stdout.splitlines():
        match = re.fullmatch(rf"\s*{figure}\s*=\s*(\d+)\s*", line)
        if match:
            value = int(match.group(1))
        elif line.startswith("FAIL"):
            print(line)
    if simulation.returncode != 0 or value is None:
        sys.stdout.write(simulation.stdout + simulation.stderr)
        print(f"error: {source} did not report {figure}", file=sys.stderr)
        return None
    return value


def main():
    results = {}
    with tempfile.TemporaryDirectory(prefix="fusvern_logic_") as folder:
        for source, figure, extra, defines in BENCHES:
            results[figure] = run_bench(source, figure, extra, defines, pathlib.Path(folder))
    if any(value is None for value in results.values()):
        return 1
    for _, figure, _, _ in BENCHES:
        print(f"{figure} = {results[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
