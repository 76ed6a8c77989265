#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_trim.py
# VREF against the production trim's code at three corners
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/trim.png.

Runs benches/trim.sp (the whole tapped section and tap tree, one operating point a code) at tt,
ss_cold and ff_hot through `signoff sim` (build/plot_trim/), reads the VREF that each run prints
for codes 0 to 63, and plots it with the model's curve (model/params/CORNER.json) beside it.
Run: python3 scripts/plot_trim.py [-j CORES]
"""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_config as dc  # noqa: E402

sys.path.insert(0, str(dc.ROOT / "model"))
import drovane as dm  # noqa: E402

NAMES = ["core_ok", "vref_32_v", "monotonic", "range_low_pct", "range_high_pct", "step_max_pct",
         "step_min_pct", "view_err_uv"]


def read_codes(path):
    """ngspice's print of the vector vc: lines 'index value', codes 0 to 63."""
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].isdigit():
            values[int(parts[0])] = float(parts[1])
    if sorted(values) != list(range(64)):
        raise dc.RunError(f"plot_trim: {dc.shown(path)} does not hold codes 0 to 63")
    return [values[c] for c in range(64)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    jobs = parser.parse_args().j
    folder = dc.ROOT / "build" / "plot_trim"

    deck = dc.copy_deck("benches/trim.sp", folder / "trim_plot.sp", r"^\.control$", [])
    bench = {"name": "trim", "deck": str(deck.relative_to(dc.ROOT))}
    run = dc.sim(folder, [bench], [dc.printed_row("trim", "vref_32_v")], "trim", dc.CORNERS,
                 jobs=jobs)

    fig, ax = plt.subplots(figsize=(8, 5))
    print(f"trim figures from {run.name()}")
    codes = list(range(64))
    for corner in dc.CORNERS:
        log = dc.run_folder(run.out, "trim", corner)
        got = dc.figures(log / "run.log", NAMES)
        if got["core_ok"] != 1:
            raise dc.RunError(f"plot_trim: core not conducting at {corner}")
        vref = read_codes(log / "vref_code.txt")
        core = dm.Core.load(dc.ROOT / "model" / "params" / f"{corner}.json")
        temp = dm.CORNER_TEMPS[corner]
        model = [core.vref(temp, ptrim=c) for c in codes]
        ax.plot(codes, vref, ".-", color=dc.COLOURS[corner], ms=3,
                label=f"{corner}: {got['range_low_pct']:+.2f} to {got['range_high_pct']:+.2f} %,"
                      f" steps {got['step_min_pct']:.4f} to {got['step_max_pct']:.4f} %")
        ax.plot(codes, model, "--", color=dc.COLOURS[corner], lw=0.8)
        print(f"  {corner}: VREF at code 32 {got['vref_32_v']:.5f} V, range "
              f"{got['range_low_pct']:+.3f} to {got['range_high_pct']:+.3f} %, steps "
              f"{got['step_min_pct']:.5f} to {got['step_max_pct']:.5f} %, monotonic "
              f"{got['monotonic']:.0f}, reduced view within {got['view_err_uv']:.2f} uV; model "
              f"at code 32 {model[32]:.5f} V")

    ax.axhline(0.600, color="grey", lw=0.8)
    ax.set_xlabel("production code ptrim[5:0]")
    ax.set_ylabel("VREF (V), OTA at mid-scale, loop closed")
    ax.set_title("Drovane production trim: whole section and tree (dots), model (dashed)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    dc.save(fig, "trim.png")


if __name__ == "__main__":
    dc.guarded(main)
