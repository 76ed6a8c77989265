#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_noise.py
# Output noise density at VREF at three corners
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/noise.png.

Runs benches/noise.sp at tt, ss_cold and ff_hot through `signoff sim` (build/plot_noise/), the
bench copied with one added .noise sweep from 1 Hz to 10 MHz and a `wrdata` of its spectrum
(the first noise plot, since the sweep also leaves an integrated one), ahead of the bench's own
single points, and plots the output noise density at VREF against frequency.
Run: python3 scripts/plot_noise.py [-j CORES]
"""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_config as dc  # noqa: E402

NAMES = ["vn_1k_uv", "vn_100_uv"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    jobs = parser.parse_args().j
    folder = dc.ROOT / "build" / "plot_noise"

    # run
    deck = dc.copy_deck("benches/noise.sp", folder / "noise_plot.sp", r"^if dbc > 0\.06$",
                        ["  noise v(vref) vnin dec 10 1 10meg",
                         "  setplot noise1",
                         "  let vn_uv = onoise_spectrum * 1e6",
                         "  wrdata noise_spectrum.txt vn_uv"])
    bench = dc.signoff_bench("noise")
    bench["deck"] = str(deck.relative_to(dc.ROOT))
    run = dc.sim(folder, [bench], [dc.printed_row("noise", "vn_1k_uv")], "noise", dc.CORNERS,
                 jobs=jobs)

    # figures and curves
    fig, ax = plt.subplots(figsize=(8, 5))
    print(f"noise figures from {run.name()}")
    for corner in dc.CORNERS:
        log = dc.run_folder(run.out, "noise", corner)
        got = dc.figures(log / "run.log", NAMES)
        freq, (density,) = dc.columns(log / "noise_spectrum.txt", 1)
        colour = dc.COLOURS[corner]
        ax.loglog(freq, density, color=colour,
                  label=f"{corner}: {got['vn_1k_uv']:.2f} uV/rtHz at 1 kHz")
        ax.plot(1e3, got["vn_1k_uv"], "o", color=colour)
        print(f"  {corner}: {got['vn_100_uv']:.2f} uV/rtHz at 100 Hz, "
              f"{got['vn_1k_uv']:.2f} uV/rtHz at 1 kHz")

    # plot
    ax.axhline(1.0, color="grey", lw=0.8, ls="--", label="1 uV/rtHz (stretch, at 1 kHz)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise at VREF (uV/rtHz)")
    ax.set_title("Drovane output noise density, mid-scale code, closed loop")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    dc.save(fig, "noise.png")


if __name__ == "__main__":
    dc.guarded(main)
