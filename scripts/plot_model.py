#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_model.py  Model VREF against the transistors' over temperature
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/model_vref.png.

Reads model.txt of the model bench's nominal runs that `make model-params` leaves in
build/records/model-CORNER/ and plots the transistors' VREF (points), the model's (lines) and the
model with the kit card's res_xhigh_po coefficients (dashed) at mid-scale code.
Run: python3 scripts/plot_model.py
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import datasheet_config as dc  # noqa: E402


def main():
    fig, ax = plt.subplots(figsize=(8, 5))
    for corner, colour in dc.COLOURS.items():
        path = dc.ROOT / "build" / "records" / f"model-{corner}" / "spec" / "model" / corner / "model.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as err:
            sys.exit(f"plot_model: cannot read {path}: {err} (run make model-params)")
        if data.shape[1] != 4:
            sys.exit(f"plot_model: {path} has {data.shape[1]} columns, not 4")
        temp, truth, model, card = data.T
        err = np.max(np.abs(model - truth)) * 1e3
        print(f"{corner}: model against the transistors, worst {err:.3f} mV ({path})")
        ax.plot(temp, truth * 1e3, "o", color=colour, label=f"{corner} transistors")
        ax.plot(temp, model * 1e3, "-", color=colour, label=f"{corner} model, worst {err:.2f} mV")
        ax.plot(temp, card * 1e3, "--", color=colour, alpha=0.6,
                label=f"{corner} model, card resistor TC")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV), mid-scale code")
    ax.set_title("Drovane model against the transistors, nominal")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3, loc="lower center")
    fig.tight_layout()
    dc.save(fig, "model_vref.png")


if __name__ == "__main__":
    main()
