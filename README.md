# Drovane: a 0.6 V weak-inversion MOS voltage reference for SKY130

Drovane is a sub-1 V voltage reference of about 0.6 V for a SKY130 PMIC family, feeding the LDO
and buck error amplifiers. Two pfet_01v8 devices in weak inversion at unequal current density give
a gate-source difference across res_xhigh_po (the PTAT term) and a gate-source voltage (the CTAT
term); a current-mode sum sets VREF = R4 (dVSG / R1 + VSG / R3). Its error amplifier's offset is
calibrated by the macro itself at every power-up (a 6-bit successive-approximation search of a
current-trim DAC), so that the spread of VREF is set by the core pair, the resistors and the
mirrors only; a production trim of R1 (six static pins ptrim[5:0], programmed once at test from
VREF at code 32) then puts every part within 0.1 % of 0.600 V. It replaces a bipolar bandgap where a supply current under 2 uA and a small area
matter, and it releases VREF without a clock when none comes.

The core pair, its resistors, the trim's tapped section and the OTA's input pair are drawn (Magic scripts in `layout/`), and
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
     ┌─┴──┐       ┌──┴──┐           R4 (20 u)
    tap   R3a   ptrim   R3b         │
     │ap  (58 u) │  │tp (58 u)     vss       P1, P2: pfet_01v8 10/8 um units, gate and drain
     P1    │     │ r1t  │                    at vss, each in the well of its own source
    (2 u) vss    R1     vss                  R: res_xhigh_po units of 100 kohm; tap: 0.4 %
     │          (9 u)                        of R1 in P1's branch (half-step, PTAT)
    vss          │C                          ptrim: R1's tapped section (63 segments, 93.6
                 P2 (16 u) ─ vss             kohm) and offset piece, the tap tp = 63 - code
 tp ─► in+ ┐ in COMPARE: in+ ─► A, in- ─► ap (half a step below A)    chosen by ptrim[5:0]
 A  ─► in- ┴─ OTA: NMOS pair, lvt PMOS load + NMOS trim DAC (tn from the tail's own devices),
             PMOS second stage, Miller C floated in COMPARE ─► oout ─┬─[cls]─► vg (held open)
                                                                      └─► StrongARM ─► q
 start-up: senses V(B) - V(C) (P2 conducting); pulls vg down and holds the OTA's second stage
           off while the core is dead or in the false state; rdy out
 supply_good: vdd x 11/16 against V(A), on during the search ─► pgood
 clock_detector: two ramps of a core-current copy, reset by the clock's two levels ─► tout
 clk, cal_en, rdy, q, pgood, tout ─► cal_sar (d_cosim) ─► trim[5:0], cls, cph, crst, cmp_clk,
                                                          cmp_en, fast, done
   (kit inverters on vdd and vss between the logic's bridges and every analog net)
```

Cells (one block a file, `cells/`): vref_pair, vref_res, ptrim_res, ota_inpair (drawn), vref_mirror,
halfstep, startup, ota, trimdac, bias, calsw, comparator, supply_good, clock_detector, ptrim_tap
(leaf cells, listed in `signoff/drovane.toml`); vref_core, ota_cal and drovane (parents, included
by the benches); ptrim (the trim's parent, which the trim bench includes) and ptrim_reduced with
ptrim_share (its reduced view, which the macro benches include; generated with the section and
the tree by `scripts/ptrim_gen.py`);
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

Without clock edges the clock detector trips some 50 to 100 us after rdy, or after the last edge,
and the logic goes to done at once, without a clock: code 32, loop closed, VREF released. The
macro then stays at code 32 until the next power-up or re-arm. The OTA's offset at code 32 is
under 1 mV at every corner, so VREF lies within 0.33 % of its calibrated value there.

## Production trim

Six static pins, ptrim5 to ptrim0 (vdd logic, from the PMIC's fuses), select a tap of R1: the
OTA's in+ senses tap 63 - code of a section of 63 segments at B's end of R1, so that I_P =
dVSG / R(tap to C) and each code up raises VREF by 0.08 to 0.10 % (equal steps of conductance).
Code 32 is the nominal, 0.600 V at tt. At test the part powers up at code 32, VREF is read after
done, and the code nearest 0.600 V by the model's step at the test's conditions is programmed,
with no iteration; the part then calibrates its OTA at every power-up as before. `cal` runs this
procedure within each run (the code as ptrim_code, VREF after it as vref_trimmed_v), and the
project's row trim_accuracy holds every sample at every corner within 0.1 % of 0.600 V. The
`trim` bench runs the whole section and tree at every corner (range, step, monotonicity, and the
macro benches' reduced view against the whole tree); the section's layout has its own
configuration (`signoff/ptrim_res.toml`), and the tree is not drawn yet (pending).

## Results

Run: `bash .ci/run` on a clean clone of commit 4ff76a6 with an empty HOME (2026-12-23, the *CI
run*): every row of signoff/drovane.toml passed (27 of 27) and the planted faults were caught (4
of 4, and the LVS fault of ota_inpair); SIGNOFF PASS for drovane, vref_pair and ota_inpair,
SIGNOFF OPEN for vref_res; 950 s of wall time and 60 CPU-minutes, on an 8-core machine with four
simulations at once. The CI run of e5d6306 (the same benches, with the supply
detector that 786b0bb replaced) passed in 1906 s and 123 CPU-minutes on another 8-core machine, and the CI run of c55bcdd with eight simulations at once in 1825 s and 190
CPU-minutes (for its first eleven minutes a `signoff sim` of `cal` at tt ran beside it). Earlier CI
runs (ee8b0c8, c747da9) passed with SIGNOFF PASS for drovane in 478 and 487 CPU-minutes. The three
drawn blocks are extracted in every bench; the other cells are schematics with junction areas
and marked wire loads. Nominal runs per corner; "30 samples" are signoff's fixed-seed mismatch
runs. Figures from each run's log.

| row (limit) | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|
| VREF after calibration, nominal (about 0.6 V) | 0.5963 V | 0.5980 V | 0.5931 V | - |
| code reached by the search, nominal | 32 | 33 | 32 | - |
| offset before calibration, nominal (printed) | -0.63 mV | +0.08 mV | -0.78 mV | - |
| residual offset, nominal; worst of 30 samples (at most 1 mV, every sample) | 0.577 mV; 0.596 | 0.182 mV; 0.681 | 0.941 mV; 0.945 | yes |
| VREF spread, 30 samples at tt (sigma/mean at most 0.833 %) | 0.470 % | - | - | yes |
| settle from the source at 1.6 V, done and VREF within 1 % (at most 250 us, nominal); samples, printed | 199.4 us; 196.9 to 200.1 | 207.9 us; 206.9 to 257.5 | 192.9 us; 192.3 to 193.7 | yes at nominal; 1 sample at ss_cold over, pending |
| supply current after done, clock stopped (at most 4 uA at tt; the project's budget at most 1.8 uA at tt) | 1.671 uA | 1.457 uA | 2.088 uA | yes |
| VREF's peak before done (project's row, at most 110 %, every sample) | 6.3 % | 3.8 % | 9.2 % | yes |
| brown-out to 0.8 V: recalibrates, residual, peak from the dip (project's rows); VREF from done's fall to the second done (printed: the dip's decay at done's fall, then under 6.2 % at tt, waveform read) | 1, 0.577 mV, 99.99 %; 37.9 % | 1, 0.184 mV, 99.98 %; 21.6 % | 1, 0.941 mV, 100.00 %; 49.5 % | yes |
| supply rejection at 1 kHz, closed loop, mid-scale (project's row, at least 40 dB) | 66.0 dB | 59.4 dB | 75.4 dB | yes |
| least supply rejection, 1 Hz to 10 MHz (project's row, at least 20 dB), and its frequency | 33.8 dB, 35 kHz | 30.0 dB, 28 kHz | 34.0 dB, 224 kHz | yes |
| clock held low from power-up, cal_en 0 and 1: VREF against its calibrated nominal (project's row, at most 2 %); peak (at most 110 %); detector trip after rdy (printed) | 0.000 %; 100.0 %; 72.8 us | 0.33 %; 100.0 %; 90.7 us | 0.001 %; 100.1 %; 55.2 us | yes |
| clock stopped high in the search: VREF against its calibrated nominal (at most 2 %); peak (at most 110 %) | 0.000 %; 100.0 % | 0.33 %; 100.0 % | 0.001 %; 100.1 % | yes |
| TC, box 0 to 70 C, code from 27 C held (at most 200; stretch 100 ppm/C) | 91.2 | 116.4 | 68.8 | yes; stretch no at ss_cold |
| line sensitivity 1.6 to 1.98 V, mid-scale code (at most 3 %/V) | 0.004 %/V | 0.007 %/V | 0.028 %/V | yes |
| loop phase margin (at least 45 deg) | 58.5 deg | 63.4 deg | 53.8 deg | yes |
| loop gain margin, DC gain (positive: negative feedback) | 23.8 dB, 79.7 dB | 22.9 dB, 79.0 dB | 25.4 dB, 76.1 dB | - |
| start-up, 10 us and 1 ms ramps, 10 samples each (1 every sample) | 1 | 1 | 1 | yes |
| start from the false state of the plan's second review (project's row) | 1 | 1 | 1 | yes |
| output noise at 1 kHz (stretch: at most 1 uV/rtHz) | 1.35 | 1.37 | 1.38 | stretch no |
| model VREF against the transistors, worst over 0 to 70 C (at most 1.5 mV) | 0.044 mV | 0.072 mV | 0.037 mV | yes |
| logic bench, failed checks of 2,109,834 (at most 0) | 0 | - | - | yes |
| reset test, unknown outputs over 751 samples (at most 0) | 0 | - | - | yes |
| flow: routing violations; worst setup and hold slack over ss 100 C 1.60 V and ff -40 C 1.95 V with a 5 % derate | 0; 596.78 ns, 0.169 ns | - | - | yes |

Every `cal` run (93) printed core_ok = 1 and all its figures after done; the search reached 9,
9 and 7 distinct codes over the samples at tt, ss_cold and ff_hot. The planted faults: the
output-side Miller plate switch on the wrong phase fails the loop's phase margin (-65.9 to -59.4
deg), the start-up's sense device with its drain on C moves VREF 23.5 to 25.4 mV away from the
model, the search that ends one bit early fails the logic bench (96,885 failed checks), and the
input quad's lower row wired like its upper row fails LVS, and the clock detector's ramp
capacitor drawn a tenth of its width fails the peak row with the clock held low (252 to 312 %),
figures of the CI run. `tc`
powers up the analog copy at each temperature with the calibrated code held; `line` reads VREF
after rests long enough for it to settle after the supply's ramp (waveforms read at tt).

In one of the 30 ss_cold samples (7) VREF settled 257.5 us after the source passed 1.6 V. In
the earlier draws three such samples showed the start-up re-arming once during the power-up,
after the loop's first overshoot on vg, and the logic starting again (note "The start-up re-armed
during power-up in three ss_cold samples"); this sample's waveform was not read. The settle row
is judged at the nominal run, which meets it; the samples' figure is on the pending list. The
trim DAC's unit groups are now one instance each (note "The benches saved every device current"),
so every sample draws other mismatch than in the earlier CI runs.

The sample `signoff sim signoff/drovane.toml cal --corner tt --samples 2 --seed 7` of the
earlier review (sample 70001) runs whole on this circuit: code 30, residual 0.214 mV, settle
197.6 us (sample 70002: code 33, 0.121 mV; run on 786b0bb, the circuit of the CI run,
2026-12-23). signoff takes 0 or 2 or more samples, so `--samples 1` is refused.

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

![vref_pair](docs/plots/vref_pair_layout.png) ![vref_res](docs/plots/vref_res_layout.png) ![ota_inpair](docs/plots/ota_inpair_layout.png) ![ptrim_res](docs/plots/ptrim_res_layout.png)

Records too long for CI (datasheet, section 7.4), the commands of `make cal-1ms`, `make -j3
cal-3ms` and `make cal-400k` on the circuit of commit 786b0bb (2026-12-23): every corner
calibrates on a 1 ms and a 3 ms supply ramp (residual at most 0.576 mV, tt on 1 ms), and a
400 kHz clock at ss_cold ends on code 33 with 0.184 mV. The supply detector fails safe: while its
comparator lacks headroom or the core is not up it reports a bad supply (note "On a 3 ms ramp at
ss_cold the search ran at 1.3 V"). Slower ramps were not run.

The model's records (`make records`, 2026-12-22, on the design of 2aed585, not repeated since)
are in the datasheet, section 7. Over 10,000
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
    make -j3 cal-3ms    # the same on a 3 ms ramp, a corner a job
    make cal-400k # the calibration with a 400 kHz clock at ss_cold
    make model-params   # the model bench at each corner; writes model/params/CORNER.json
    make records  # the model's records: mismatch over 100 samples a corner, yield over 10,000
                  # draws, TC over mismatch, the production trim over the same draws, silicon
                  # TC, noise budget (build/records/records.md)
    make trim-records   # the production trim on a draw of its own (cal, 10 samples a corner,
                  # seed 21), TC at codes 0, 16, 48 and 63, start-up at codes 0 and 63
    python3 scripts/ptrim_gen.py  # writes the trim's cells and the model's table of the section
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

CI (`.ci/run`) installs what it uses and runs `make check`, and prints its wall time and its CPU
time (user plus system of every process it ran). `make check` runs at most four simulations at
once (`SIGNOFF_JOBS`, the machine's cores if fewer). In the CI run above, on an 8-core machine:
950 s of wall time and 3,629 s of CPU (60 CPU-minutes), against an aim of 150
CPU-minutes so that the check fits 120 minutes on a 2-core machine: met. The same work less the
supply detector's change took 1906 s and 7,432 s (123 CPU-minutes) in the CI run of e5d6306 on
another 8-core machine, and with eight simulations at once the CI run of c55bcdd
printed 190 CPU-minutes (1825 s, with a `signoff sim` of `cal` beside it for eleven minutes; the
runs of 62ecb6c and e6f4d75, without it, 181 and 167), since on that machine one `cal` run took
32 s of CPU alone, 36 s with two at once, 54 s with four and 74 s with eight (note "CI took 478
CPU-minutes against its aim of 150"). A run on a 2-core machine was not made.

## Documents

`docs/datasheet.md`: the datasheet (pins, conditions, electrical characteristics, calibration
timing, curves, the model's records, layouts). `doc/design_review.rst`: the review table (each finding of the plan's reviews and of the first
cut's review, its failing case, fix, test, result and run). `docs/notes/`: one note a design
failure met, with its cause and fix, and the notes "Search against the best code", "VREF spread
by block" and "Crossings of the corners".
