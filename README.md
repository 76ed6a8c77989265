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
and the logic goes to done at once, without a clock: code 32, loop closed, VREF released. The macro
then stays at code 32 until the next power-up or re-arm. In the nominal runs VREF then lies within
0.46 % of its calibrated value (ff_hot, CI run). In a part it moves by about 2.6 times the OTA's
offset at code 32, which spans -7.67 to +2.65 mV over the sign-off samples of the CI run.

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

Run: `bash .ci/run` on a clean clone of commit a70884d with an empty HOME (2026-12-23, the *CI
run*): every row of signoff/drovane.toml passed (33 of 33, with the production trim's six) and
the planted faults were caught (5 of 5, and the LVS fault of ota_inpair); SIGNOFF PASS for
drovane, vref_pair, ota_inpair and ptrim_res, SIGNOFF OPEN for vref_res; 1292 s of wall time and
77 CPU-minutes, on an 8-core machine with four simulations at once. The CI run of f4aaa18 (the
same circuit and benches before the model's production procedure was made one function) printed
the same figures, in 1231 s and 73 CPU-minutes. The CI run of 303243d, the
same but for the nominal VREF that clock_low and clock_stop compare with (the design before the
trim's), gave the same figures but for those two benches' VREF error. The CI run of 4ff76a6, the
design before the trim, passed in 950 s and 60 CPU-minutes, and the CI run of e5d6306 in 1906 s
and 123 CPU-minutes on another 8-core machine. The four drawn blocks are extracted in every
bench that runs them (the trim's section in the trim bench; the macro benches run the trim's
reduced view); the other cells are schematics with junction areas and marked wire loads. Nominal
runs per corner; "30 samples" are signoff's fixed-seed mismatch runs. Figures from each run's
log.

| row (limit) | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|
| VREF after calibration, nominal (about 0.6 V) | 0.6000 V | 0.6013 V | 0.6004 V | - |
| code reached by the search, nominal | 32 | 33 | 33 | - |
| offset before calibration, nominal (printed) | -0.53 mV | -0.05 mV | -0.78 mV | - |
| residual offset, nominal; worst of 30 samples (at most 1 mV, every sample) | 0.581 mV; 0.662 | 0.180 mV; 0.489 | 0.008 mV; 0.867 | yes |
| VREF spread, 30 samples at tt (sigma/mean at most 0.833 %) | 0.521 % | - | - | yes |
| settle from the source at 1.6 V, done and VREF within 1 % (at most 250 us, nominal); samples, printed | 199.1 us; 196.5 to 199.8 | 207.4 us; 204.8 to 210.1 | 192.6 us; 192.0 to 193.4 | yes, every sample too |
| supply current after done, clock stopped (at most 4 uA at tt; the project's budget at most 1.8 uA at tt) | 1.762 uA | 1.535 uA | 2.227 uA | yes |
| VREF's peak before done (project's row, at most 110 %, every sample) | 6.3 % | 3.8 % | 9.1 % | yes |
| brown-out to 0.8 V: recalibrates, residual, peak from the dip (project's rows); VREF from done's fall to the second done (printed: the dip's decay at done's fall, then under 6.2 % at tt, waveform read) | 1, 0.580 mV, 100.00 %; 38.9 % | 1, 0.182 mV, 99.98 %; 22.1 % | 1, 0.008 mV, 100.00 %; 52.6 % | yes |
| supply rejection at 1 kHz, closed loop, mid-scale (project's row, at least 40 dB); trim's reduced view (ideal tap); the tap tree lowers the macro's rejection | 64.7 dB | 58.8 dB | 73.8 dB | yes |
| least supply rejection, 1 Hz to 10 MHz (project's row, at least 20 dB), and its frequency; trim's reduced view (ideal tap); the tap tree lowers the macro's rejection | 33.6 dB, 355 kHz | 30.0 dB, 28 kHz | 33.5 dB, 282 kHz | yes |
| clock held low from power-up, cal_en 0 and 1: VREF against its calibrated nominal (project's row, at most 2 %); peak (at most 110 %); detector trip after rdy (printed) | 0.000 %; 100.0 %; 70.7 us | 0.33 %; 100.0 %; 88.0 us | 0.46 %; 100.0 %; 53.5 us | yes |
| clock stopped high in the search: VREF against its calibrated nominal (at most 2 %); peak (at most 110 %) | 0.000 %; 100.0 % | 0.33 %; 100.0 % | 0.46 %; 100.0 % | yes |
| TC, box 0 to 70 C, code from 27 C held (at most 200; stretch 100 ppm/C) | 73.8 | 97.5 | 82.4 | yes, stretch too |
| line sensitivity 1.6 to 1.98 V, mid-scale code (at most 3 %/V); trim's reduced view (ideal tap); the tap tree lowers the macro's rejection | 0.003 %/V | 0.008 %/V | 0.025 %/V | yes |
| loop phase margin (at least 45 deg); trim's reduced view (ideal tap); the tap tree lowers it | 62.3 deg | 67.4 deg | 57.3 deg | yes |
| loop gain margin, DC gain (positive: negative feedback) | 22.6 dB, 79.4 dB | 21.7 dB, 78.7 dB | 24.5 dB, 76.3 dB | - |
| start-up, 10 us and 1 ms ramps, 10 samples each (1 every sample) | 1 | 1 | 1 | yes |
| production trim, whole section and tree: VREF at code 0 and 63 against code 32 (project's rows, at most -2.5 % and at least +2.5 %); largest step (at most 0.1 %); monotonic | -2.83, +2.73 %; 0.0888 %; 1 | -2.60, +2.50 %; 0.0816 %; 1 | -3.19, +3.08 %; 0.0999 %; 1 | yes |
| production trim: the reduced view's tap against the whole tree (project's row, at most 20 uV) | 0.81 uV | 3.40 uV | 0.29 uV | yes |
| production trim in `cal`: VREF after the trim against 0.600 V, nominal; worst of 30 samples (project's row, at most 0.1 %); codes programmed | 0.001 %; 0.042 %; 15 to 40 | 0.026 %; 0.039 %; 15 to 42 | 0.040 %; 0.054 %; 25 to 42 | yes |
| start from the false state of the plan's second review (project's row) | 1 | 1 | 1 | yes |
| output noise at 1 kHz (stretch: at most 1 uV/rtHz) | 1.32 | 1.34 | 1.35 | stretch no |
| model VREF against the transistors, worst over 0 to 70 C (at most 1.5 mV) | 0.086 mV | 0.061 mV | 0.086 mV | yes |
| logic bench, failed checks of 2,109,834 (at most 0) | 0 | - | - | yes |
| reset test, unknown outputs over 751 samples (at most 0) | 0 | - | - | yes |
| flow: routing violations; worst setup and hold slack over ss 100 C 1.60 V and ff -40 C 1.95 V with a 5 % derate | 0; 596.78 ns, 0.169 ns | - | - | yes |

Every `cal` run (93) printed core_ok = 1 and all its figures after done; the search reached 7,
9 and 7 distinct codes over the samples at tt, ss_cold and ff_hot. The planted faults: the
output-side Miller plate switch on the wrong phase fails the loop's phase margin (-64.5 to -57.4
deg), the start-up's sense device with its drain on C moves VREF 23.4 to 25.2 mV away from the
model, the search that ends one bit early fails the logic bench (97,002 failed checks), the tap
tree's code bits reversed fail the trim's monotonicity at every corner, and the
input quad's lower row wired like its upper row fails LVS, and the clock detector's ramp
capacitor drawn a tenth of its width fails the peak row with the clock held low (250 to 308 %),
figures of the CI run. `tc`
powers up the analog copy at each temperature with the calibrated code held; `line` reads VREF
after rests long enough for it to settle after the supply's ramp (waveforms read at tt).

Every sample of every corner settled within 210.1 us (ss_cold sample 27). In the CI run of
4ff76a6, before the trim, one ss_cold sample (7) settled in 257.5 us, where the start-up re-armed
once during the power-up after the loop's first overshoot (note "The start-up re-armed during
power-up in three ss_cold samples"); with the trim's extra devices every sample draws other
mismatch, so this run does not show whether that case is gone or only not drawn.

The sample `signoff sim signoff/drovane.toml cal --corner tt --samples 2 --seed 7` of the
earlier review (sample 70001) ran whole on the circuit before the trim: code 30, residual 0.214
mV, settle 197.6 us (sample 70002: code 33, 0.121 mV; run on 786b0bb, 2026-12-23). On the trimmed circuit (commit
303243d, 2026-12-23) sample 70001 ends on code 34 with 0.563 mV, settles in 199.1 us, and its
production trim programs code 30, 0.013 % from 0.600 V (sample 70002: code 32, 0.088 mV). signoff takes 0 or 2 or more samples, so `--samples 1` is refused.

The search reaches the best code of a sweep of every code in the same sample, or its neighbour,
in every sample at every corner (note "Search against the best code"). The power-up and search at
tt, as `make plots` draws it (`docs/plots/cal_tt.png`, from `signoff sim` of the same bench):

![power-up and calibration at tt](docs/plots/cal_tt.png)

The drawn blocks, each signed off on its own (DRC in KLayout and Magic, LVS, extraction and one
row on the block alone):

| block | area | row on the block | figure | configuration |
|---|---|---|---|---|
| vref_pair | 6,487 um2 | sigma of dVSG, 30 samples at tt, at most 0.5 mV | 0.451 mV, met | signoff/vref_pair.toml |
| vref_res | 23,706 um2 | sigma/mean of the network's VREF, 30 samples at tt, at most 0.1 % | 0.170 %, unmet, pending (out of reach within the area budget; 0.130 % over 300 samples) | signoff/vref_res.toml |
| ota_inpair | 906 um2 | sigma of the pair's offset, 30 samples at tt, at most 0.8 mV | 0.754 mV, met | signoff/ota_inpair.toml |
| ptrim_res | 1,285 um2 | a segment's share of the section against its design share, at most 0.2 % | 0.017 %, met | signoff/ptrim_res.toml |

Together the four take 32,383 um2, 8 % over the architecture's budget of 0.03 mm2 for the pair,
the resistors and the OTA's input pair; the trim's tap tree is not drawn yet. The resistor row is out of reach inside that budget with
one unit for every ratio: the attempts that meet it on the schematic take 1.4 and 1.6 times the
array's area (note "Core resistor mismatch misses its 0.1 % allotment").

![vref_pair](docs/plots/vref_pair_layout.png) ![vref_res](docs/plots/vref_res_layout.png) ![ota_inpair](docs/plots/ota_inpair_layout.png) ![ptrim_res](docs/plots/ptrim_res_layout.png)

Records too long for CI (datasheet, section 7.4), the commands of `make cal-1ms`, `make -j3
cal-3ms` and `make cal-400k` on the circuit of commit 786b0bb (2026-12-23): every corner
calibrates on a 1 ms and a 3 ms supply ramp (residual at most 0.576 mV, tt on 1 ms), and a
400 kHz clock at ss_cold ends on code 33 with 0.184 mV. The supply detector fails safe: while its
comparator lacks headroom or the core is not up it reports a bad supply (note "On a 3 ms ramp at
ss_cold the search ran at 1.3 V"). Slower ramps were not run.

The model's records of the trimmed design (`make records RECORD_SAMPLES=30`, on commit 303243d,
2026-12-23; datasheet, section 7.5): over 10,000 draws a corner from the mismatch fitted over 30
samples, the production trim leaves VREF within 0.065 % of 0.600 V in every draw (sigma 0.024 to
0.029 %, from 0.52 to 0.53 % untrimmed); with the trimmed code held TC is at most 147.5, 211.7 and
153.7 ppm/C at tt, ss_cold and ff_hot, 2 draws in 10,000 over 200 at ss_cold (pending); a trimmed
part lies within 1.44 % of 0.600 V over 0 to 70 C. The silicon TC estimate with the kit card's
resistor coefficients is 117.0, 87.7 and 152.2 ppm/C at tt, ss_cold and ff_hot (73.8, 97.5 and
82.4 as simulated, CI run). `make trim-records` (same commit): cal on a draw of its own (10
samples a corner, seed 21) programs codes 22 to 42 and leaves every sample within 0.046 % of
0.600 V; TC at codes 0 to 63 is at most 154.7 ppm/C (ss_cold, code 0); the start-up starts at
codes 0 and 63 at every corner on both ramps. The earlier records of sections 7.1 to 7.3 are of
the design of 2aed585.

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
1292 s of wall time and 4,625 s of CPU (77 CPU-minutes), against an aim of 150 CPU-minutes
so that the check fits 120 minutes on a 2-core machine: met. The production trim adds its trim
bench (the whole section and tree, 64 operating points a corner), its planted slip on the same
bench, and 60 us to each `cal` run; the macro benches run its reduced view, and a nominal `cal`
at tt takes 25 s of CPU alone, as before the trim. The CI run of 303243d took 1273 s and 76
CPU-minutes; the design before the trim took 950 s and 60 CPU-minutes (CI run of 4ff76a6), and
1906 s and 123 CPU-minutes on another 8-core machine (CI run of e5d6306), where one `cal` run
took 32 s of CPU alone and 54 s with four at once (note "CI took 478 CPU-minutes against its aim
of 150"). A run on a 2-core machine was not made.

## Documents

`docs/datasheet.md`: the datasheet (pins, conditions, electrical characteristics, calibration
timing, curves, the model's records, layouts). `doc/design_review.rst`: the review table (each finding of the plan's reviews and of the first
cut's review, its failing case, fix, test, result and run). `docs/notes/`: one note a design
failure met, with its cause and fix, and the notes "Search against the best code", "VREF spread
by block" and "Crossings of the corners".
