# ============================================================================
# gatelevel.py  synthesised controller as a kit-cell SPICE netlist
# ============================================================================
"""Synthesises fusvern_ctrl onto sky130_fd_sc_hd with Yosys and writes it as a subcircuit."""

import json
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIBERTY = "{root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
# A tie cell from hilomap drives one of its two outputs; the other is left open.
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": ("HI", "LO")}
SCRIPT = """read_liberty -lib {liberty}
read_verilog -sv {rtl}
read_verilog -sv -overwrite {clock_gate}
synth -top fusvern_ctrl -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
delete t:$scopeinfo
opt_clean
stat -liberty {liberty}
write_json {json}
"""


class SynthesisError(RuntimeError):
    pass


def synthesise(folder):
    root = os.environ.get("PDK_ROOT", "")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "synth.ys"
    script.write_text(SCRIPT.format(rtl=ROOT / "rtl/fusvern_ctrl.sv", clock_gate=ROOT / "rtl/fusvern_clock_gate_sky130.sv", liberty=LIBERTY.format(root=root), json=folder / "ctrl.json"))
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), str(script)], capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR="/tmp"), timeout=600)
    if done.returncode != 0 or not (folder / "ctrl.json").is_file():
        raise SynthesisError(f"yosys failed: {(done.stderr or done.stdout)[-400:]}")
    return json.loads((folder / "ctrl.json").read_text())


def pin_orders(text):
    """Pin order of each kit cell's first definition, the one that ngspice keeps."""
    orders = {}
    for name, pins in re.findall(r"(?m)^\.subckt (sky130_fd_sc_hd__\w+) (.*)$", text):
        orders.setdefault(name, pins.split())
    return orders


def subcircuit(design, orders, name="fusvern_ctrl_gates"):
    """The synthesised module as a subcircuit whose ports are the RTL's bits, lowest first."""
    module = design["modules"]["fusvern_ctrl"]
    nets, ports = {"0": "vss", "1": "vdd"}, []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            node = port if len(bits) == 1 else f"{port}{index}"
            ports.append(node)
            if bit in nets and nets[bit] not in ("vss", "vdd"):
                raise SynthesisError(f"port bits {nets[bit]} and {node} are one net")
            nets.setdefault(bit, node)
    lines = [f".subckt {name} vdd vss " + " ".join(ports)]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SynthesisError(f"{kind} has no subcircuit in the bench's netlist: list it in the bench's cells")
        connections = {pin: bits[0] for pin, bits in cell["connections"].items()}
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(nets.setdefault(connections[pin], f"n{connections[pin]}"))
            elif pin in TIE_OUTPUTS.get(kind, ()):
                nodes.append(f"unused{index}_{pin}")
            else:
                raise SynthesisError(f"{instance} ({kind}) leaves pin {pin} unconnected")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", ports


def write(folder, netlist):
    """Synthesise and write folder/ctrl_gates.spice on the cells of netlist; return its path and port list."""
    design = synthesise(folder)
    orders = pin_orders(pathlib.Path(netlist).read_text())
    text, ports = subcircuit(design, orders)
    path = pathlib.Path(folder) / "ctrl_gates.spice"
    path.write_text("* fusvern_ctrl synthesised by benches/simulation/gatelevel.py\n" + text)
    return path, ports
