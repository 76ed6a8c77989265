# Drovane: a 0.6 V weak-inversion MOS voltage reference for SKY130

Drovane is a sub-1 V voltage reference of about 0.6 V for a SKY130 PMIC family, feeding the LDO
and buck error amplifiers. Two pfet_01v8 devices in weak inversion at unequal current density give
a gate-source difference across res_xhigh_po (the PTAT term) and a gate-source voltage (the CTAT
term); a current-mode sum sets VREF = R4 (dVSG / R1 + VSG / R3). Its error amplifier's offset is
calibrated by the macro itself at every power-up (a 6-bit successive-approximation search of a
current-trim DAC), so that the spread of VREF is set by the core pair, the resistors and the
mirrors only. It replaces a bipolar bandgap where a sub-microamp budget and a small area matter.

The core pair, its resistors and the OTA's input pair are drawn (Magic scripts in `layout/`), and
their extracted netlists stand in every bench. The rest is schematic, with junction areas and
marked wire loads. The logic runs in ngspice through d_cosim with Verilator, has its own
self-checking bench and reset test, and goes through the stock OpenROAD flow. A Python model
(`model/`) fits the blocks at each corner and carries the records too long for CI. The datasheet
is `docs/datasheet.md`. What is not met is listed in `signoff/pending`.

## Block diagram

```
 vdd ──┬─────────────┬──────────────┬──────── MPb ─► ib ─► bias (nb) ─► OTA tail, load, trim reference
       MP1           MP2            MP3        start-up copies (all gates at vg; MP 12/60 um)
       │A            │B             │vref ──► LDO EA input + 2 pF   (held at vss until done)
     ┌─┴──┐       ┌──┴──┐           R4 (21 u)
    tap   R3a     R1    R3b         │
     │ap  (61 u) (10 u) (61 u)     vss       P1, P2: pfet_01v8 10/8 um units, gate and drain
     P1    │      │C     │                   at vss, each in the well of its own source
    (2 u) vss     P2    vss                  R: res_xhigh_po units of 100 kohm; tap: 0.4 %
     │           (16 u)                      of R1 in P1's branch (half-step, PTAT)
    vss           │
                 vss
 B ─► in+ ┐  in COMPARE: in+ ─► A, in- ─► ap (half a step below A)
 A ─► in- ┴─ OTA: NMOS pair, lvt PMOS load + NMOS trim DAC (tn from the tail's own devices),
             PMOS second stage, Miller C floated in COMPARE ─► oout ─┬─[cls]─► vg (held open)
                                                                      └─► StrongARM ─► q
 start-up: senses V(B) - V(C) (P2 conducting); pulls vg down and holds the OTA's second stage
           off while the core is dead or in the false state; rdy out
 supply_good: vdd x 11/16 against V(A), on during the search ─► pgood
 clk, cal_en, rdy, q, pgood ─► cal_sar (d_cosim) ─► trim[5:0], cls, cph, crst, cmp_clk,
                                                    cmp_en, fast, done
```

Cells (one block a file, `cells/`): vref_pair, vref_res, ota_inpair (drawn), vref_mirror,
halfstep, startup, ota, trimdac, bias, calsw, comparator, supply_good (leaf cells, listed in
`signoff/drovane.toml`); vref_core, ota_cal and drovane (parents, included by the benches);
cal_logic (the RTL's d_cosim interface). Logic: `rtl/cal_sar.sv`, wrapper `rtl/cal_cosim.sv`.
Layouts: `layout/CELL.tcl`, each with its own configuration of kind analog (`signoff/CELL.toml`).
Benches: `benches/` (one plain deck each, one fixture: the source ramps in 10 us through 1 kohm,
VREF loads the LDO error amplifier's input device and 2 pF); block benches in `benches/blocks/`.

## Calibration

After the start-up releases (rdy), the logic waits 32 clocks at mid-scale with the loop closed;
for the first 24 it bypasses the OTA's bias filter (`fast`), so that the offset it trims is the
one left after done. It then waits for pgood. Each of the six bits has a REFRESH of four clocks
(trial code, loop closed, comparator reset) and a COMPARE of four (loop open and vg held, the OTA's
inputs on A and the half-step tap, the Miller capacitor floated, two strobes). The bit is kept
when the OTA output rose. A final REFRESH closes the loop on the result, done rises, the clock and
the comparator stop, and VREF, held at vss until then, rises once.

## Results

Run: `bash .ci/run` on a clean clone of commit 2aed585 with an empty HOME (2026-12-22): SIGNOFF
PASS for drovane, vref_pair and ota_inpair, SIGNOFF OPEN for vref_res, with every open item on
`signoff/pending` (the resistor array's own matching row, and the two stretch rows, which gate
nothing). The three drawn blocks are extracted in every bench; the other cells are
schematics with junction areas and marked wire loads. Nominal runs per corner; "30 samples" are
signoff's fixed-seed mismatch runs. Figures from each run's log.

| row (limit) | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|
| VREF after calibration, nominal (about 0.6 V) | 0.5978 V | 0.5973 V | 0.5964 V | - |
| code reached by the search, nominal | 33 | 33 | 34 | - |
| offset before calibration, nominal (printed) | -0.71 mV | -0.42 mV | -1.60 mV | - |
| residual offset, nominal and 30 samples a corner (at most 1 mV, every sample) | 0.055 mV, worst 0.684 | 0.050 mV, worst 0.608 | 0.178 mV, worst 0.748 | yes |
| VREF spread, 30 samples at tt (sigma/mean at most 0.833 %) | 0.358 % | - | - | yes |
| settle from the source at 1.6 V, done and VREF within 1 % (at most 250 us) | 194.1 us (samples up to 195.2) | 198.6 us (201.5) | 189.3 us (189.8) | yes |
| supply current after done, clock stopped (at most 4 uA at tt) | 2.42 uA | 2.12 uA | 2.98 uA | yes |
| VREF's peak before done (project's row, at most 110 %, every sample) | 6.3 % | 3.8 % | 9.1 % | yes |
| brown-out to 0.8 V: recalibrates, residual, peak from the dip (project's rows); VREF while held after the re-arm (printed) | 1, 0.052 mV, 100.0 %; 6.2 % | 1, 0.041 mV, 100.0 %; 3.7 % | 1, 0.178 mV, 100.3 %; 8.3 % | yes |
| TC, box 0 to 70 C, code from 27 C held (at most 200; stretch 100 ppm/C) | 86.6 | 120.0 | 88.6 | yes; stretch no at ss_cold |
| line sensitivity 1.6 to 1.98 V, mid-scale code (at most 3 %/V) | 0.014 %/V | 0.009 %/V | 0.058 %/V | yes |
| loop phase margin (at least 45 deg) | 64.1 deg | 66.6 deg | 63.3 deg | yes |
| loop gain margin, DC gain (positive: negative feedback) | 24.4 dB, 74.1 dB | 24.0 dB, 73.5 dB | 25.0 dB, 68.7 dB | - |
| start-up, 10 us and 1 ms ramps, 10 samples each (1 every sample) | 1 | 1 | 1 | yes |
| start from the false state of the plan's second review (project's row) | 1 | 1 | 1 | yes |
| output noise at 1 kHz (stretch: at most 1 uV/rtHz) | 1.35 | 1.37 | 1.38 | stretch no |
| model VREF against the transistors, worst over 0 to 70 C (at most 1.5 mV) | 0.043 mV | 0.070 mV | 0.043 mV | yes |
| logic bench, failed checks of 1,835,022 (at most 0) | 0 | - | - | yes |
| reset test, unknown outputs over 444 samples (at most 0) | 0 | - | - | yes |
| flow: routing violations; worst setup and hold slack over ss 100 C 1.60 V and ff -40 C 1.95 V with a 5 % derate | 0; 596.93 ns, 0.118 ns | - | - | yes |

Every `cal` run (93) printed core_ok = 1 after done. The planted faults were all caught in this
run: the output-side Miller plate switch on the wrong phase fails the loop's phase margin, the
start-up's sense device with its drain on C moves VREF 50 to 53 mV away from the model, the search
that ends one bit early fails the logic bench (91,720 failed checks), and the input quad's lower
row wired like its upper row fails LVS. `tc` powers up the analog copy at each temperature with the calibrated code held; `line`
reads VREF after rests long enough for it to settle after the supply's ramp (waveforms read at tt).

The search reaches the best code of a sweep of every code in the same sample, or its neighbour,
in every sample at every corner (note "Search against the best code"). The power-up and search at
tt, as `make plots` draws it (`docs/plots/cal_tt.png`, from `signoff sim` of the same bench):

![power-up and calibration at tt](docs/plots/cal_tt.png)

The drawn blocks, each signed off on its own (DRC in KLayout and Magic, LVS, extraction and one
row on the block alone):

| block | area | row on the block | figure | configuration |
|---|---|---|---|---|
| vref_pair | 6,487 um2 | sigma of dVSG, 30 samples at tt, at most 0.5 mV | 0.451 mV, met | signoff/vref_pair.toml |
| vref_res | 24,756 um2 | sigma/mean of the network's VREF, 30 samples at tt, at most 0.1 % | 0.129 %, unmet, pending (out of reach within the area budget) | signoff/vref_res.toml |
| ota_inpair | 906 um2 | sigma of the pair's offset, 30 samples at tt, at most 0.8 mV | 0.754 mV, met | signoff/ota_inpair.toml |

Together the three take 32,149 um2, 7 % over the architecture's budget of 0.03 mm2 for the pair,
the resistors and the OTA's input pair. The resistor row is out of reach inside that budget with
one unit for every ratio: the attempts that meet it on the schematic take 1.4 and 1.6 times the
array's area (note "Core resistor mismatch misses its 0.1 % allotment").

![vref_pair](docs/plots/vref_pair_layout.png) ![vref_res](docs/plots/vref_res_layout.png) ![ota_inpair](docs/plots/ota_inpair_layout.png)

Records too long for CI, from `signoff sim signoff/drovane.toml cal --at tramp=1m` at each corner,
the commands of `make cal-1ms` (2026-12-22, the circuit of the CI run): on a 1 ms supply ramp the supply
detector holds the search until the pin reaches about 1.5 V, and the calibration ends on code 33, 33 and 33 with residuals of 0.052, 0.040 and 0.766 mV at tt, ss_cold and ff_hot, VREF within 1 % 126, 89 and 205 us after the source passed 1.6 V, and VREF's peak before done at most 1.9 %.

The model's records (`make records`, 2026-12-22) are in the datasheet, section 7. Over 10,000
draws a corner from the mismatch fitted over 100 samples, the residual stays within 1 mV in all
but one draw at ff_hot (worst 1.09 mV), and VREF spreads by 0.50 % at tt (3 sigma 1.5 %; the
transistors over the same samples 0.45 %). With the code from 27 C held, 2 draws in 10,000 exceed
200 ppm/C at ss_cold. The silicon TC estimate with the kit card's resistor coefficients is 95.8,
70.2 and 121.5 ppm/C at tt, ss_cold and ff_hot.

## Commands

    make          # build the logic (Verilator through ngspice's vlnggen), the layouts and the
                  # resistor array's merged extraction, then the main job: the whole power-up and
                  # calibration at typical, one run (signoff sim ... cal)
    make check    # what CI runs: build, the scripts' tests, `signoff run` on each configuration
                  # in signoff/, print signoff/pending; fails on SIGNOFF FAIL or ERROR
    make cal-1ms  # the calibration on a 1 ms supply ramp at every corner (build/records/)
    make model-params   # the model bench at each corner; writes model/params/CORNER.json
    make records  # the model's records: mismatch over 100 samples a corner, yield over 10,000
                  # draws, TC over mismatch, silicon TC, noise budget (build/records/records.md)
    make logic-bench    # the Verilator bench of the logic against the model's comparator
    make reset-test     # the Icarus reset test
    flow/run.sh   # the logic through the stock OpenROAD flow (build/flow/)
    make block BENCH=sweep CORNER=tt    # one block bench (benches/blocks/blocks.toml)
    make plots    # the datasheet's curves in docs/plots/ (scripts/plot_*.py, needs matplotlib)
    signoff sim benches/crossings.toml loop --corner ff_hot_low    # a crossing of the corners
    python3 scripts/search_table.py CAL_RUNS SWEEP_RUNS   # search against the best code
    python3 scripts/plot_layout.py build/gds/CELL.gds docs/plots/CELL_layout.png

`signoff` is a tool that the project needs: the machine's tested sign-off command (`signoff
help`). It runs the project's benches at the corners and over the mismatch samples that the locked
limits name, and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

CI (`.ci/run`) installs what it uses and runs `make check`. Its wall time on this 8-core machine was
1411 s (24 min) in the CI run above. Of the benches added with the model and the logic's views,
the model bench took 13 to 23 s a corner, the logic bench with its Verilator build 11 s and the
flow 83 s (from the times of their run folders' files).

## Documents

`docs/datasheet.md`: the datasheet (pins, conditions, electrical characteristics, calibration
timing, curves, the model's records, layouts). `doc/design_review.rst`: the review table (each finding of the plan's reviews and of the first
cut's review, its failing case, fix, test, result and run). `docs/notes/`: one note a design
failure met, with its cause and fix, and the notes "Search against the best code", "VREF spread
by block" and "Crossings of the corners".
