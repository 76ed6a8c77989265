#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_cal.py
# Power-up and calibration of the whole macro at one corner
# ------------------------------------------------------------------------------------------------
"""Generator of docs/plots/cal_<corner>.png (design review DR2).

Runs benches/cal.sp through `signoff sim` at one corner (build/plot_cal_<corner>/), the bench
copied with one added `wrdata` line, and plots VREF, vg, the OTA output, V(B) - V(A) and the trim
code against time. Run: python3 scripts/plot_cal.py [corner] [-j CORES]
"""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_config as dc  # noqa: E402

NODES = ["v(vref)", "v(xdut.vg)", "v(xdut.xan.oout)", "v(xdut.a)", "v(xdut.b)",
         "v(xdut.t5)", "v(xdut.t4)", "v(xdut.t3)", "v(xdut.t2)", "v(xdut.t1)", "v(xdut.t0)",
         "v(xdut.cph)", "v(done)", "v(vdd)"]
NAMES = ["vref_v", "code", "residual_abs_mv", "t_settle_us", "core_ok", "offset_precal_mv"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args()
    corner = args.corner
    folder = dc.ROOT / "build" / f"plot_cal_{corner}"

    # run
    deck = dc.copy_deck("benches/cal.sp", folder / "cal_plot.sp", r"^tran .*$",
                        ["wrdata cal_wave.txt " + " ".join(NODES)])
    bench = dc.signoff_bench("cal")
    bench["deck"] = str(deck.relative_to(dc.ROOT))
    run = dc.sim(folder, [bench], [dc.printed_row("cal", "vref_v")], "cal", [corner],
                 jobs=args.j)
    log = dc.run_folder(run.out, "cal", corner)
    got = dc.figures(log / "run.log", NAMES)
    print(f"cal figures from {run.name()}")
    print(f"  {corner}: VREF {got['vref_v']:.5f} V, code {got['code']:.0f}, offset before "
          f"{got['offset_precal_mv']:.3f} mV, residual {got['residual_abs_mv']:.3f} mV, "
          f"settle {got['t_settle_us']:.1f} us, core_ok {got['core_ok']:.0f}")

    # waveforms
    time, waves = dc.columns(log / "cal_wave.txt", len(NODES))
    t = [x * 1e6 for x in time]
    col = dict(zip(NODES, waves))
    vdd = col["v(vdd)"]
    code = [sum((1 << b) for b in range(6) if col[f"v(xdut.t{b})"][k] > vdd[k] / 2)
            for k in range(len(t))]

    # plot
    fig, ax = plt.subplots(4, 1, figsize=(8, 6.5), sharex=True)
    ax[0].plot(t, col["v(vref)"], label="VREF")
    ax[0].set_ylim(0, 1.9)
    ax[0].set_ylabel("V")
    ax[0].legend(loc="upper right")
    ax[1].plot(t, col["v(xdut.xan.oout)"], label="OTA output", lw=0.8)
    ax[1].plot(t, col["v(xdut.vg)"], label="vg", lw=0.8)
    ax[1].set_ylabel("V")
    ax[1].legend(loc="upper right")
    ba = [(b - a) * 1e3 for a, b in zip(col["v(xdut.a)"], col["v(xdut.b)"])]
    ax[2].plot(t, ba, label="V(B) - V(A)")
    ax[2].set_ylim(-10, 10)
    ax[2].set_ylabel("mV")
    ax[2].legend(loc="upper right")
    ax[3].step(t, code, where="post", label="trim code")
    ax[3].set_ylim(0, 64)
    ax[3].set_ylabel("code")
    ax[3].set_xlabel("time (us)")
    ax[3].legend(loc="upper right")
    fig.suptitle(f"Drovane power-up and calibration at {corner} (signoff sim, benches/cal.sp)")
    fig.tight_layout()
    dc.save(fig, f"cal_{corner}.png")


if __name__ == "__main__":
    dc.guarded(main)
