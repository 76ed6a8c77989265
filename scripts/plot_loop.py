#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_loop.py
# Loop gain magnitude and phase at three corners
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/loop_gain.png.

Runs benches/loop.sp at tt, ss_cold and ff_hot through `signoff sim` (build/plot_loop/), the
bench copied with one added `wrdata` line after it computes T from its two runs, and plots the
magnitude and phase of T against frequency. Run: python3 scripts/plot_loop.py [-j CORES]
"""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_config as dc  # noqa: E402

NAMES = ["core_ok", "dc_gain_db", "ugf_hz", "pm_deg", "gm_db"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    jobs = parser.parse_args().j
    folder = dc.ROOT / "build" / "plot_loop"

    # run
    deck = dc.copy_deck("benches/loop.sp", folder / "loop_plot.sp", r"^let tph = .*$",
                        ["let tdb = db(tmag)", "wrdata loop_gain.txt tdb tph"])
    bench = dc.signoff_bench("loop")
    bench["deck"] = str(deck.relative_to(dc.ROOT))
    run = dc.sim(folder, [bench], [dc.printed_row("loop", "pm_deg")], "loop", dc.CORNERS,
                 jobs=jobs)

    # figures and curves
    fig, ax = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    print(f"loop figures from {run.name()}")
    for corner in dc.CORNERS:
        log = dc.run_folder(run.out, "loop", corner)
        got = dc.figures(log / "run.log", NAMES)
        if got["core_ok"] != 1:
            raise dc.RunError(f"plot_loop: core not conducting at {corner}")
        freq, (gain, phase) = dc.columns(log / "loop_gain.txt", 2)
        colour = dc.COLOURS[corner]
        ax[0].semilogx(freq, gain, color=colour,
                       label=f"{corner}: PM {got['pm_deg']:.1f} deg at "
                             f"{got['ugf_hz'] / 1e3:.1f} kHz, GM {got['gm_db']:.1f} dB")
        ax[1].semilogx(freq, phase, color=colour)
        ax[1].plot(got["ugf_hz"], got["pm_deg"] - 180, "o", color=colour)
        print(f"  {corner}: DC gain {got['dc_gain_db']:.1f} dB, unity gain at "
              f"{got['ugf_hz'] / 1e3:.2f} kHz, PM {got['pm_deg']:.1f} deg, "
              f"GM {got['gm_db']:.1f} dB")

    # plot
    ax[0].axhline(0, color="grey", lw=0.8)
    ax[0].set_ylabel("|T| (dB)")
    ax[0].set_title("Drovane loop gain T, mid-scale code, Tian's probe at vg")
    ax[0].legend(loc="lower left", fontsize=8)
    ax[1].axhline(-180, color="grey", lw=0.8)
    ax[1].set_ylabel("phase of T (deg)")
    ax[1].set_xlabel("frequency (Hz)")
    for a in ax:
        a.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    dc.save(fig, "loop_gain.png")


if __name__ == "__main__":
    dc.guarded(main)
