#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_psrr.py
# Supply rejection against frequency at three corners
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/psrr.png.

Runs benches/psrr.sp at tt, ss_cold and ff_hot through `signoff sim` (build/plot_psrr/), the
bench copied with one added `wrdata` line, and plots the rejection (the source over VREF, in dB)
against frequency.
Run: python3 scripts/plot_psrr.py [-j CORES]
"""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_config as dc  # noqa: E402

NAMES = ["core_ok", "rejection_dc_db", "rejection_1k_db", "rejection_10k_db",
         "rejection_100k_db", "rejection_worst_db", "rejection_worst_hz"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    jobs = parser.parse_args().j
    folder = dc.ROOT / "build" / "plot_psrr"

    # run
    deck = dc.copy_deck("benches/psrr.sp", folder / "psrr_plot.sp", r"^ac dec .*$",
                        ["let rejection_curve = -db(v(vref))",
                         "wrdata psrr_rejection.txt rejection_curve"])
    bench = {"name": "psrr", "deck": str(deck.relative_to(dc.ROOT))}
    run = dc.sim(folder, [bench], [dc.printed_row("psrr", "rejection_1k_db")], "psrr",
                 dc.CORNERS, jobs=jobs)

    # figures and curves
    fig, ax = plt.subplots(figsize=(8, 5))
    print(f"psrr figures from {run.name()}")
    for corner in dc.CORNERS:
        log = dc.run_folder(run.out, "psrr", corner)
        got = dc.figures(log / "run.log", NAMES)
        if got["core_ok"] != 1:
            raise dc.RunError(f"plot_psrr: core not conducting at {corner}")
        freq, (rejection,) = dc.columns(log / "psrr_rejection.txt", 1)
        ax.semilogx(freq, rejection, color=dc.COLOURS[corner],
                    label=f"{corner}: {got['rejection_1k_db']:.1f} dB at 1 kHz, "
                          f"least {got['rejection_worst_db']:.1f} dB at "
                          f"{got['rejection_worst_hz'] / 1e3:.1f} kHz")
        ax.plot(got["rejection_worst_hz"], got["rejection_worst_db"], "o",
                color=dc.COLOURS[corner])
        print(f"  {corner}: DC (1 Hz) {got['rejection_dc_db']:.1f} dB, "
              f"1 kHz {got['rejection_1k_db']:.1f} dB, 10 kHz {got['rejection_10k_db']:.1f} dB, "
              f"100 kHz {got['rejection_100k_db']:.1f} dB, least {got['rejection_worst_db']:.2f} dB "
              f"at {got['rejection_worst_hz'] / 1e3:.1f} kHz")

    # plot
    ax.axhline(20, color="grey", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection, source / VREF (dB)")
    ax.set_title("Drovane supply rejection, mid-scale code, closed loop, 1 kohm source")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    dc.save(fig, "psrr.png")


if __name__ == "__main__":
    dc.guarded(main)
