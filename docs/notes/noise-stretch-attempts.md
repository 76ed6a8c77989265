# Output noise misses the 1 uV/rtHz stretch row

Seen: the `noise` bench gives 1.35, 1.37 and 1.38 uV/rtHz at 1 kHz at tt, ss_cold and ff_hot
against the specification's stretch row of 1 uV/rtHz, on the design of commit f7be034 (before the
production trim). Three design changes were simulated to meet
it. None meets the row together with the project's current budget, and the one that comes
closest on noise still gives 1.08 uV/rtHz at ss_cold.

## What limits the noise

The split below comes from ngspice's per-device noise at 1 kHz at tt on the `noise` deck of the
run `signoff sim signoff/drovane.toml noise --corner tt` (design as signed off, OTA input pair
extracted), with each device's flicker and thermal terms added by group. Shares are of the output
noise power.

| source | flicker | thermal | sum |
|---|---|---|---|
| OTA input pair | 21.5 % | 20.4 % | 41.9 % |
| MP2 | 1.2 % | 18.8 % | 20.0 % |
| OTA load | 1.0 % | 8.3 % | 9.3 % |
| MP3 | 0.5 % | 7.2 % | 7.7 % |
| trim DAC | 0.3 % | 5.7 % | 6.0 % |
| R1 body | - | 4.7 % | 4.7 % |
| core pair P1, P2 | 0.9 % | 2.6 % | 3.5 % |
| MP1 | 0.2 % | 2.7 % | 2.9 % |
| R3a, R3b and R4 bodies | - | 3.8 % | 3.8 % |

About three quarters of the noise at 1 kHz is thermal, so a larger gate area alone cannot reach
1 uV/rtHz. The mirror's noise is the channel noise of MP2 and MP3, not flicker. MP2's noise
reaches VREF far more strongly than MP1's (18.8 % against 2.7 %), because B's node impedance (R1
and P2, with R3b) is higher than A's and the loop moves every branch to hold A = B. MP3 puts its
own noise straight into R4. Only a lower gm/Id of the mirror or a larger core current lowers
these terms, and the core current is set by the drawn resistor array. The OTA's thermal terms (pair, load and DAC) fall with
the first stage's current.

## Attempts

Every figure below is on the schematic of the OTA input pair (its layout entry was taken out of
the sign-off configuration for these runs, and its drawn quad was not changed). The core pair and
the resistor array are extracted as in every bench. Commands, run from the project's root on
2026-12-23, one bench at one corner at a time:

- noise: `signoff sim signoff/drovane.toml noise --corner C --out /tmp/wt_noise_runs/aN_noise_C`
- loop: `signoff sim signoff/drovane.toml loop --corner C --out /tmp/wt_noise_runs/aN_loop_C`
- cal: `signoff sim signoff/drovane.toml cal --corner tt --samples 0 -j 2 --out
  /tmp/wt_noise_runs/aN_cal_tt` (nominal only)

Here N is the attempt (0 for the signed-off sizes with the pair's schematic) and C is tt, ss_cold
or ff_hot. The signed-off loop figures come from `signoff sim signoff/drovane.toml loop --corner C
--out /tmp/wt_noise_runs/base_loop_C` with the pair extracted. The changes are cumulative:

1. OTA input pair 12/14 um a side (168 um2, was 6/7 um), and the Miller nulling resistor 0.35/130
   um (958 kohm at tt, was 0.35/86 um), which gives back the phase that the pair's gate
   capacitance at A and B takes (with 0.35/86 um the margin was 50.0, 54.6 and 45.9 deg in a
   trial run).
2. As 1, with the OTA's first stage at twice the current: tail four halves of 2.15/4 um (was
   two), load XML and XMR 6/15 um (was 3/15 um, same current density, so the second stage's
   current holds), the trim DAC's reference sink two strings of three halves (was one, so the
   step keeps its size), the Miller capacitor 8 x 1.25 pF (was 4), and the nulling resistor back
   at 0.35/86 um.
3. As 2, with MP1, MP2 and MP3 at 12/100 um (five 20 um segments, was 12/60 um) and MPb at
   5.1/100 um, for a lower gm/Id of the mirror. vg falls from 0.32 V to 0.26 V at ss_cold (the
   loop deck's operating point, in a trial run of the same netlist).

The results are given in the following table (noise at 1 kHz; phase margin and gain margin of
`loop`; supply current after done and residual offset of `cal` at tt, nominal).

| attempt | noise tt / ss_cold / ff_hot (uV/rtHz) | PM (deg) | GM (dB) | idd at tt | residual at tt | added gate area |
|---|---|---|---|---|---|---|
| signed off, pair extracted | 1.350 / 1.368 / 1.377 | 58.5 / 63.4 / 53.8 | 23.8 / 22.9 / 25.4 | 1.671 uA (CI run) | 0.577 mV (CI run) | - |
| 0, pair schematic | 1.349 / 1.367 / 1.380 | not run | not run | 1.672 uA | 0.437 mV | - |
| 1 | 1.235 / 1.262 / 1.249 | 62.3 / 65.3 / 58.1 | 15.7 / 14.9 / 17.1 | 1.672 uA | 0.430 mV | 252 um2 |
| 2 | 1.110 / 1.146 / 1.105 | 63.8 / 63.6 / 62.8 | 17.8 / 17.0 / 19.5 | 1.801 uA | 0.451 mV | 385 um2 |
| 3 | 1.052 / 1.082 / 1.052 | 54.1 / 55.6 / 52.3 | 17.9 / 17.1 / 19.0 | 1.808 uA | 0.455 mV | 2,029 um2 |

Attempt 0's `cal` ran with the 30 mismatch samples of the sign-off seed as well: worst residual
0.718 mV. Every `cal` above reached code 32. Added gate area counts W x L over the changed MOS
devices. Attempt 1 adds 15 um2 of resistor body, and attempts 2 and 3 add 2,500 um2 of MIM
capacitor, which lies over the devices on its own metal.

## Result

No attempt meets the row. Attempt 3 gives the lowest noise and keeps the phase margin (52.3 deg
at ff_hot, under the aim of 55) and the residual, but its supply current is 1.808 uA against the
project's budget of 1.8 uA, and it still misses the row by 8 % at ss_cold. After it the core alone
(MP1 to MP3, the core pair and the resistor bodies) gives 62 % of the noise power at ss_cold,
0.86 uV/rtHz with a noiseless OTA. The OTA pair's flicker is 8 % and its thermal noise 17 %.

Trial runs of the same decks in ngspice beyond the three attempts show the cost of the rest. With
the first stage at four times the signed-off current (Miller capacitor 16 x 1.25 pF) and the pair
at 24/20 um a side (480 um2), on attempt 3's mirror, the noise is 0.936, 0.976 and 0.918 uV/rtHz,
but the phase margin is 33 to 47 deg with the nulling resistor at 0.35/86 um, and no length from
50 to 260 um restored it. That circuit was not run through `cal`. From attempt 2's measured step,
its supply current would be about 2.06 uA, under the specification's 4 uA but over the project's
1.8 uA budget. It adds about 2,900 um2 of gate and 7,500 um2 of MIM. A pair of 480 um2 a side,
drawn like the present quad and scaled with gate area, would take about 10,000 um2 against the
quad's 906 um2, while the core pair, the
resistor array and the OTA pair already take 32,149 um2 against the architecture's budget of
0.03 mm2 (Drovane architecture, "Budgets"). The other way, a larger core current, lowers the
core's terms as 1/I, but needs a resistor array of lower values and so a new drawing.

The row stays unmet with its figure as signed off, 1.35 uV/rtHz at tt and 1.38 at ff_hot. The
three attempts' sizes are those given above; the cells remain at their signed-off sizes. Not run for any attempt: `cal` at ss_cold and ff_hot, mismatch samples
of `cal` (except attempt 0), `startup`, `startup_false`, `psrr`, `line`, `tc`, `brownout` and the
clock detector's cases. Attempt 3 moves vg, on which the start-up's and the clock detector's
copies (0.5/160 um) sit, so their thresholds move with it.
