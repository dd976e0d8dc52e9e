#!/usr/bin/env python3
# ============================================================================
# model.py  block benches at the corner, the model, its agreement
# ============================================================================

import concurrent.futures
import os
import pickle

import numpy as np

from fusvern import model, procedure
from simulation import bench, blocks, conversion

AGREEMENT_PS = 2000.0


def measured(header, netlist, folder):
    """Block benches of this corner, and the model's parameters from them."""
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    workers = max(1, int(os.environ.get("FUSVERN_WORKERS", "3")))
    params, noise, side = blocks.parameters(header, netlist, folder, supply, workers)
    with open(folder / "model_parameters.pkl", "wb") as file:
        pickle.dump((params, noise, side), file)
    return params, noise, side


def main():
    header, netlist, folder = bench.files()
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        transistors = pool.submit(conversion.run, conversion.Conversion(AGREEMENT_PS, procedure.TRIM_MID),
                                  folder / "conversion", header, netlist)
        params, noise, side = measured(header, netlist, folder)
        measured_raw = transistors.result()["raw"]
    for name, value in side.items():
        bench.show(name, value)
    print("note: noise_lsb_rms is an estimate from .noise (pump current noise over each charge window, "
          "kT/C of both capacitors, comparator input noise), not from a transient")
    figures = model.figures(params, noise)
    for name, value in figures.items():
        bench.show(name, value)

    # Agreement with one transistor conversion at mid trim
    predicted = int(model.raw_code(params, AGREEMENT_PS * 1e-12, procedure.TRIM_MID))
    bench.show("model_raw_2ns", predicted)
    bench.show("transistor_raw_2ns", measured_raw)
    bench.show("agreement_lsb", predicted - measured_raw)

    # Curves for the datasheet's plots, at the tester's trim
    trim = figures["trim"]
    intervals = np.linspace(0.0, model.FULL_SCALE_S, 801)
    slope_codes, slope_dnl, slope_inl = model.slope_profile(params, trim)
    density_dnl, density_inl = model.density_profile(model.density_codes(params, trim))
    np.savez(folder / "model_curves.npz", trim=trim, offset=figures["offset"], intervals=intervals,
             codes=model.raw_code(params, intervals, trim), slope_codes=slope_codes, slope_dnl=slope_dnl,
             slope_inl=slope_inl, density_dnl=density_dnl, density_inl=density_inl)
    return 0


if __name__ == "__main__":
    bench.run(main)
