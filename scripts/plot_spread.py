#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_spread.py
# VREF after calibration over the mismatch samples
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/vref_spread_tt.png.

Runs benches/cal.sp as it stands at tt over signoff's 30 fixed-seed mismatch samples through
`signoff sim` (build/plot_spread/) and plots each sample's VREF after calibration, with the
samples' mean, mean +- 3 sigma and the +-2.5 % band about the mean that 3 sigma must stay in.
The sigma/mean that signoff prints for the run is printed too. Run:
python3 scripts/plot_spread.py [-j CORES]
"""
import argparse
import re
import statistics

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_config as dc  # noqa: E402

SAMPLES = 30
LIMIT_PCT = 2.5
NAMES = ["vref_v", "code", "residual_abs_mv", "core_ok"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    jobs = parser.parse_args().j
    folder = dc.ROOT / "build" / "plot_spread"

    # run
    row = dc.printed_row("cal", "vref_v", samples=SAMPLES, corners=["tt"],
                         statistic="sigma/mean")
    row["min"] = 0
    run = dc.sim(folder, [dc.signoff_bench("cal")], [row], "cal", ["tt"], samples=SAMPLES,
                 jobs=jobs)
    printed = re.findall(r"^row cal_vref_v_printed.*$", run.printed, re.M)
    if not printed:
        raise dc.RunError("plot_spread: signoff printed no line for the spread row")

    # samples
    runs = dc.sample_folders(run.out, "cal", "tt", SAMPLES)
    got = [dc.figures(r / "run.log", NAMES) for r in runs]
    if any(g["core_ok"] != 1 for g in got):
        raise dc.RunError("plot_spread: a sample ended with its core not conducting")
    vref = [g["vref_v"] * 1e3 for g in got]
    mean = statistics.mean(vref)
    sigma = statistics.stdev(vref)
    print(f"spread figures from {run.name()}")
    print(f"  tt, {len(vref)} samples: mean {mean:.2f} mV, sigma {sigma:.3f} mV, sigma/mean "
          f"{sigma / mean * 100:.3f} %, 3 sigma {3 * sigma / mean * 100:.2f} % of the mean, "
          f"min {min(vref):.2f} mV, max {max(vref):.2f} mV, codes "
          f"{min(g['code'] for g in got):.0f} to {max(g['code'] for g in got):.0f}")
    for line in printed:
        print(f"  signoff: {line}")

    # plot
    fig, ax = plt.subplots(figsize=(8, 5))
    index = range(1, len(vref) + 1)
    ax.plot(index, vref, "o", color="tab:blue", label="VREF after calibration, each sample")
    ax.axhline(mean, color="black", lw=1, label=f"mean {mean:.2f} mV")
    for sign in (1, -1):
        ax.axhline(mean + sign * 3 * sigma, color="tab:orange", ls="--",
                   label=f"mean +- 3 sigma ({3 * sigma / mean * 100:.2f} %)" if sign > 0 else None)
        ax.axhline(mean * (1 + sign * LIMIT_PCT / 100), color="tab:red", ls=":",
                   label=f"mean +- {LIMIT_PCT} % (limit on 3 sigma)" if sign > 0 else None)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("VREF (mV)")
    ax.set_title(f"Drovane VREF spread after calibration, tt, {len(vref)} samples")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    dc.save(fig, "vref_spread_tt.png")


if __name__ == "__main__":
    dc.guarded(main)
