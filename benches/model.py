#!/usr/bin/env python3
# ============================================================================
# model.py  block benches at the corner, then the model
# ============================================================================

import os

from fusvern import model
from simulation import bench, blocks

import trip_point


def measured(folder):
    """Block benches of this corner, and the model's parameters from them."""
    header, netlist, _ = bench.files()
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    workers = max(1, int(os.environ.get("FUSVERN_WORKERS", "3")))
    return blocks.parameters(header, netlist, folder, supply,
                             lambda place: trip_point.trip(header, netlist, place, blocks.NOISE_LEVEL_V)[0], workers)


def main():
    _, _, folder = bench.files()
    params, noise, side = measured(folder)
    for name, value in side.items():
        bench.show(name, value)
    print("note: noise_lsb_rms is an estimate from .noise (pump current noise over each charge window, "
          "kT/C of both capacitors, comparator input noise), not from a transient")
    for name, value in model.figures(params, noise).items():
        bench.show(name, value)
    return 0


if __name__ == "__main__":
    bench.run(main)
