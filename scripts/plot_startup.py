#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_startup.py  -  reference start-up plot from ref_startup data
# ---------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_wrdata(path):
    # wrdata writes a time column before every vector
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 6:
        raise SystemExit(f"{path}: expected 3 vectors from wrdata, found {table.shape}")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_startup.py STARTUP_TXT OUT_PNG")
    time, vref, kick, supply = read_wrdata(sys.argv[1])
    time_us = time * 1e6
    window = (time_us >= 1) & (time_us <= 6)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    axes[0].plot(time_us[window], vref[window] * 1e3, color="tab:blue")
    axes[0].set_ylabel("vref (mV)")
    axes[1].plot(time_us[window], kick[window], color="tab:red")
    axes[1].set_ylabel("kick gate (V)")
    # the bench's source current is negative when it feeds the macro
    axes[2].semilogy(time_us[window], np.maximum(-supply[window], 1e-9) * 1e6,
                     color="tab:green")
    axes[2].set_ylabel("vdda current (uA)")
    axes[2].set_xlabel("time (us), enable rises at 2 us")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("sopra_ref start-up: ref_startup bench, typical corner, extracted layout")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
