#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_tc.py
# VREF against temperature at three corners
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/tc.png.

Runs benches/tc.sp as it stands at tt, ss_cold and ff_hot through `signoff sim`
(build/plot_tc/) and plots the vref_at_T lines that each run prints: VREF of the analog copy
with the code calibrated at 27 C held. The plot notes that the resistors' own TC is left out.
Run: python3 scripts/plot_tc.py [-j CORES]
"""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_config as dc  # noqa: E402

TEMPS = [0, 10, 20, 27, 30, 40, 50, 60, 70]
NAMES = ["code", "tc_ppm", "vref27_v"] + [f"vref_at_{t}" for t in TEMPS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    jobs = parser.parse_args().j
    folder = dc.ROOT / "build" / "plot_tc"

    # run
    run = dc.sim(folder, [dc.signoff_bench("tc")], [dc.printed_row("tc", "tc_ppm")], "tc",
                 dc.CORNERS, jobs=jobs)

    # figures and curves
    fig, ax = plt.subplots(figsize=(8, 5))
    print(f"tc figures from {run.name()}")
    for corner in dc.CORNERS:
        log = dc.run_folder(run.out, "tc", corner)
        got = dc.figures(log / "run.log", NAMES)
        vref = [got[f"vref_at_{t}"] for t in TEMPS]
        ax.plot(TEMPS, [v * 1e3 for v in vref], "o-", color=dc.COLOURS[corner],
                label=f"{corner}: code {got['code']:.0f}, {got['tc_ppm']:.1f} ppm/C")
        print(f"  {corner}: code {got['code']:.0f}, VREF(27 C) {got['vref27_v']:.5f} V, "
              f"min {min(vref):.5f} V, max {max(vref):.5f} V, TC {got['tc_ppm']:.1f} ppm/C")

    # plot
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title("Drovane VREF against temperature, code from 27 C held (box TC)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="best", fontsize=8)

    # ngspice drops the TC of res_xhigh_po's body, so the curves leave out the resistors' own TC
    fig.text(0.01, 0.01, "simulated: ngspice gives the res_xhigh_po bodies no temperature "
             "coefficient", fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    dc.save(fig, "tc.png")


if __name__ == "__main__":
    dc.guarded(main)
