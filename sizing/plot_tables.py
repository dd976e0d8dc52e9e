#!/usr/bin/env python3
# ============================================================================
# plot_tables.py  gm/ID and starved-delay curves for the datasheet
# ============================================================================

import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TABLES = pathlib.Path("build/sizing")
OUT = pathlib.Path("doc/sizing_tables.png")


def main():
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for device, style in (("nfet_01v8", "-"), ("nfet_01v8_lvt", "--"), ("pfet_01v8", ":")):
        data = np.genfromtxt(TABLES / f"gmid_{device}_tt.csv", delimiter=",", skip_header=2)
        for length in (0.5, 2, 8):
            rows = data[data[:, 0] == length]
            if len(rows):
                left.loglog(rows[:, 2] * 1e6, rows[:, 3], style, label=f"{device} L={length:g}")
    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    left.set_xlim(1e-3, 1e2)
    left.set_ylim(1, 40)
    left.legend(fontsize=6)
    left.set_title("gm/ID at tt, Vds 0.6 V", fontsize=9)
    for corner in ("tt", "ss", "ff"):
        data = np.genfromtxt(TABLES / f"starved_delay_{corner}.csv", delimiter=",", skip_header=2)
        for load in (10, 20):
            rows = data[data[:, 1] == load]
            right.loglog(rows[:, 0], rows[:, 2], marker="o", label=f"{corner} {load:g} fF")
    right.set_xlabel("bias current (uA)")
    right.set_ylabel("fall delay (ps)")
    right.legend(fontsize=6)
    right.set_title("current-starved inverter", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
