# Drovane: 0.6 V weak-inversion MOS voltage reference for SKY130

## 1. Description

Drovane is a voltage reference of about 0.6 V for the SKY130 PMIC family. It feeds the error
amplifiers of the LDO and buck regulators, and it takes the place of a bipolar bandgap where a
supply current of a few microamperes and a small area matter. Two pfet_01v8 devices in weak
inversion at unequal current density give a gate-source difference across a res_xhigh_po
resistor (the PTAT term), and the gate-source voltage of the smaller one gives the CTAT term. A
current-mode sum sets

    VREF = R4 (dVSG / R1(code) + VSG / R3),   R1(code) = R(tap to C)

so that the resistors' own temperature coefficient cancels except through the core current. R1
has a tapped section at its B end: six static pins ptrim[5:0] select the tap that the OTA holds
at A, a production trim that moves VREF by 0.08 to 0.10 % a code over -2.6 to +2.5 % at least,
programmed once at test (section 5).
The error amplifier (OTA) holds the two core branches at the same voltage, and its offset would
reach VREF times about 2.6. The macro therefore calibrates it by itself at every power-up: a 6-bit
successive-approximation search of a current-trim DAC in the OTA's first-stage load. The spread
that remains is set by the core pair, the resistors and the mirror devices, which are sized for
it.

The core pair, its resistors, the trim's tapped section and the OTA's input pair are drawn with dummies,
and their extracted netlists stand in every bench. The other cells are hand-written schematics
with junction areas and marked wire loads. The calibration logic is synthesisable SystemVerilog.

```
 vdd ──┬─────────────┬──────────────┬──────── MPb ─► bias (nb) ─► OTA tail, load, trim reference
       MP1           MP2            MP3        start-up copies (all gates at vg; MP 12/60 um)
       │A            │B             │vref ──► LDO EA input + 2 pF   (held at vss until done)
     ┌─┴──┐       ┌──┴──┐           R4 (20 units)
    tap   R3a   ptrim   R3b         │
     │ap  (58 u) │  │tp (58 u)     vss       P1, P2: pfet_01v8 10/8 um units, gate and drain
     P1    │     │ r1t  │                    at vss, each in the well of its own source
    (2 u) vss    R1     vss                  R: res_xhigh_po units of 100 kohm
     │          (9 u)                        ptrim: R1's tapped section, 63 segments of 1.36
    vss          │C                          to 1.64 kohm, and an offset piece; the tap tp
                 P2 (16 u) ─ vss             (index 63 - code) chosen by ptrim[5:0]
 tp ─► in+ ┐ in COMPARE: in+ ─► A, in- ─► ap (half a step below A)
 A  ─► in- ┴─ OTA with 6-bit trim DAC ─► oout ─┬─[cls]─► vg (held while open)
                                              └─► StrongARM comparator ─► q
 clk, cal_en, rdy, q, pgood, tout ─► cal_sar ─► trim[5:0], phases, comparator clock, done
 (tout: the missing-clock detector; pgood: the supply detector)
```

## 2. Pins

The macro has twelve pins, in this order: vdd vss clk cal_en ptrim5 ptrim4 ptrim3 ptrim2 ptrim1
ptrim0 vref done.

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.6 to 1.98 V | analog and logic supply |
| vss | supply | 0 V | ground |
| clk | input | vdd logic | 400 to 500 kHz calibration clock; the macro gates it off after done and needs none to release VREF |
| cal_en | input | vdd logic | 1: calibrate at every power-up; 0: run at the mid-scale code |
| ptrim5 to ptrim0 | input | vdd logic, static | production trim code (from the PMIC's fuses): 32 the nominal, each code up raises VREF by 0.08 to 0.10 %; they drive gates only |
| vref | output | about 0.6 V | reference, source impedance R4 (2.0 Mohm): drives gates only |
| done | output | vdd logic | calibration finished, code held, VREF released |

## 3. Operating conditions

The rows of section 4 hold over these conditions. The corners combine them as listed.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.6 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| clock | 400 | 500 | 500 | kHz |
| supply ramp to 1.6 V | 10 us | | 1 ms | |
| load on vref | one pfet_01v8 gate (W/L 10/1 um, 0.5 uA) and 2 pF | | | |
| source impedance of the supply | | 1 | | kohm |

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.6 V | 0 C | high |
| ff_hot | fast | 1.98 V | 70 C | low |

## 4. Electrical characteristics

The table below gives the least, typical and greatest value of each figure. Typical is the
nominal run at tt. Least and greatest are taken over the nominal runs at the three corners and,
where the row is run over mismatch, the 30 fixed-seed samples at each corner. The source column
says whether a figure comes from the transistors (extracted: the three drawn blocks extracted,
the other cells schematics with junction areas and wire loads) or from the model. The runs are
named in section 9.

| parameter | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| VREF after calibration | nominal, three corners | 0.6000 | 0.6000 | 0.6013 | V | extracted | CI |
| VREF spread, sigma/mean | 30 samples at tt (limit 0.833) |  | 0.521 |  | % | extracted | CI |
| VREF spread, sigma/mean | 10,000 draws a corner, mismatch fitted over 30 samples | 0.516 | 0.516 | 0.533 | % | model | records (trim) |
| residual OTA offset after calibration, magnitude | nominal and 30 samples a corner (limit 1 mV) | 0.003 | 0.581 | 0.867 | mV | extracted | CI |
| OTA offset before calibration | nominal | -0.78 | -0.53 | -0.05 | mV | extracted | CI |
| OTA offset before calibration | 30 samples a corner | -7.67 |  | +2.65 | mV | extracted | CI |
| trim step, input-referred | nominal, at the corner's temperature | 0.72 | 0.82 | 0.97 | mV | model | records (trim) |
| temperature coefficient, box, 0 to 70 C | code from 27 C held, production code 32 (limit 200, stretch 100) | 73.8 | 73.8 | 97.5 | ppm/C | extracted | CI |
| temperature coefficient, silicon estimate | code from 27 C held, kit card's res_xhigh_po coefficients | 87.7 | 117.0 | 152.2 | ppm/C | model | records (trim) |
| line sensitivity, 1.6 to 1.98 V | mid-scale code (limit 3); trim's reduced view (ideal tap); the tap tree lowers the macro's rejection | 0.003 | 0.003 | 0.025 | %/V | extracted | CI |
| VREF within 1 % and done, from the supply source at 1.6 V | 10 us ramp, nominal (limit 250) | 192.6 | 199.1 | 207.4 | us | extracted | CI |
| VREF within 1 % and done, from the supply source at 1.6 V | 10 us ramp, 30 samples a corner | 192.0 |  | 210.1 | us | extracted | CI |
| supply current after done, clock stopped | nominal and 30 samples a corner (limit 4 at tt; the project's budget 1.8 at tt) | 1.51 | 1.76 | 2.28 | uA | extracted | CI |
| VREF's peak before done, against its final value | power-up, nominal and 30 samples a corner (limit 110) | 3.7 | 6.2 | 9.1 | % | extracted | CI |
| supply rejection, source through 1 kohm to VREF | 1 kHz, closed loop, mid-scale code (limit 40); trim's reduced view (ideal tap); the tap tree lowers the macro's rejection | 58.8 | 64.7 | 73.8 | dB | extracted | CI |
| supply rejection, least over 1 Hz to 10 MHz | at 28 kHz, 355 kHz and 282 kHz at ss_cold, tt, ff_hot (limit 20); trim's reduced view (ideal tap); the tap tree lowers the macro's rejection | 30.0 | 33.6 | 33.6 | dB | extracted | CI |
| VREF without a clock, against its calibrated nominal | clock held low from power-up or stopped high in the search, cal_en 0 and 1 (limit 2) | 0.000 | 0.000 | 0.46 | % | extracted | CI |
| VREF's peak without a clock, against its final value | same (limit 110) | 100.0 | 100.0 | 100.0 | % | extracted | CI |
| missing-clock trip after rdy | clock held low from power-up | 53.0 | 70.6 | 88.0 | us | extracted | CI |
| loop phase margin | VREF loaded (limit 45); trim's reduced view (ideal tap); the tap tree lowers it | 57.3 | 62.3 | 67.4 | deg | extracted | CI |
| loop gain margin | | 21.7 | 22.6 | 24.5 | dB | extracted | CI |
| loop gain at DC | | 76.3 | 79.4 | 79.4 | dB | extracted | CI |
| output noise density | 1 kHz (stretch 1) | 1.32 | 1.32 | 1.35 | uV/rtHz | extracted | CI |
| model VREF against the transistors, worst | 0 to 70 C, mid-scale code, nominal (limit 1.5) | 0.061 | 0.086 | 0.086 | mV | model and extracted | CI |
| start-up | 10 us and 1 ms ramps, 10 samples a corner | 1 | 1 | 1 | | extracted | CI |

The calibration logic is judged on its own.

| parameter | condition | value | unit | source | run |
|---|---|---|---|---|---|
| failed checks of the logic bench | Verilator, against the model's comparator at tt, 2,109,834 checks | 0 | | RTL and model | CI |
| unknown outputs after reset | Icarus, 751 samples | 0 | | RTL | CI |
| routing violations | OpenROAD, sky130_fd_sc_hd | 0 | | flow | CI |
| worst setup slack | ss 100 C 1.60 V and ff -40 C 1.95 V, 5 % derate | 596.78 | ns | flow | CI |
| worst hold slack | same | 0.169 | ns | flow | CI |
| standard cells | after synthesis, after routing | 131, 166 | | flow | CI |

## 5. Calibration sequence and timing

The start-up releases rdy once the core conducts, and the logic leaves reset two clocks later.
The sequence below follows, at 500 kHz.

| phase | clocks | time | what happens |
|---|---|---|---|
| WAIT | 32, then until pgood | 64 us | loop closed at mid-scale (code 32); the OTA's bias filter bypassed for the first 24 clocks; the supply detector must report a good supply |
| bit 5 to bit 0, each | 4 + 4 | 16 us | REFRESH: trial code, loop closed, comparator inputs reset. COMPARE: loop open with vg held, OTA inputs on A and the half-step tap, Miller capacitor floated, two strobes; the bit is kept when the OTA output rose |
| FINAL | 2 | 4 us | loop closed on the final code |
| DONE | | | done high, clock and comparator stopped, VREF released from vss |

From the release of reset to done takes 84 clocks (about 168 us). With cal_en low the macro
passes WAIT and goes to DONE at mid-scale after 34 clocks. The supply detector compares vdd x
11/16 with V(A), the core pair's VSG: once the core runs it reports a good supply from about
1.45 V at tt, 1.51 V at ss_cold and 1.34 V at ff_hot. It fails safe: while its own comparator
lacks headroom, or the core is not up, it reports a bad supply, so that a slow supply ramp holds
the search until the loop can regulate (3 ms ramps calibrate at every corner, section 7.4). A supply dip
that re-arms the start-up resets the logic, and the macro calibrates again. In the earlier draws, 3 of the 30
ss_cold samples re-armed the start-up once during the power-up itself, after the loop's first
overshoot, and the logic started again; in the CI run of 4ff76a6, before the production trim, one
ss_cold sample settled in 257.5 us, and in the CI run every sample settles within 210.1 us.

VREF never waits for the clock. A missing-clock detector, two ramps of a copy of the core current
that the clock's two levels reset, runs from rdy until done. When no clock edge has come for some
50 to 100 us it trips, and the logic goes to DONE at once, without a clock: code 32, loop closed,
comparator off, VREF released. This holds with the clock held low or high from power-up, with
cal_en low or high, and when the clock stops within the search. In the nominal runs VREF then lies
within 0.46 % of its calibrated value (ff_hot, CI run). In a part it moves by about 2.6 times the
OTA's offset at code 32, which spans -7.67 to +2.65 mV over the sign-off samples of the CI run. The
macro stays in DONE until the next power-up or re-arm of the start-up, even if the clock returns,
and the detector draws no current after done. A running clock of 400 to 500 kHz never trips it, and
the slowest supply ramp that calibrates is given in section 7.4.

The production trim is static: the code on ptrim[5:0] holds from power-up, and the offset
calibration runs on it as above (the search compares A with the half-step tap and does not see
the trim). The procedure at test: power up at code 32 and wait for done; read VREF; program

    code = 32 + round(ln(0.600 V / VREF) / ln(1 + s))

where s is the model's step at the test's conditions (0.0887 % a code at tt, 0.0815 % at
ss_cold, 0.0999 % at ff_hot: `model/drovane.py ptrim-steps`, in `benches/ptrim_steps.spice`),
with no second reading. `cal` runs this procedure at the end of each run, at the corner's own
conditions, and reads VREF 50 to 60 us after the code is applied; VREF moves to the new code in
some 35 us, with at most 0.04 % of overshoot, and the OTA's residual returns to its calibrated
value (tt sample 10 of the CI run, code 32 to 40, its waveform printed at 285 to 349 us). The trim also moves TC, by some 20
ppm/C per 1 % (section 7.5).

| parameter | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| VREF at code 32 | OTA at mid-scale, loop closed, nominal | 0.5976 | 0.6002 | 0.6002 | V | extracted | trim |
| range, code 0 against code 32 | nominal, three corners (limit -2.5) | -3.19 | -2.83 | -2.60 | % | extracted | trim |
| range, code 63 against code 32 | same (limit 2.5) | 2.50 | 2.73 | 3.08 | % | extracted | trim |
| step, one code | same (limit 0.1) | 0.0805 | 0.0878 | 0.0999 | % | extracted | trim |
| VREF after the production trim, against 0.600 V | nominal and 30 samples a corner (limit 0.1) | 0.001 | 0.001 | 0.054 | % | extracted | CI |
| code programmed | same | 15 | 32 | 42 | | extracted | CI |
| VREF after the production trim, sigma/mean | 10,000 draws a corner | 0.024 | 0.026 | 0.029 | % | model | records (trim) |
| TC at codes 0, 16, 48, 63 | nominal, code from 27 C held | 71.1 | | 154.7 | ppm/C | extracted | trim records |

![VREF against the production code](plots/trim.png)

## 6. Typical curves

The production trim's curve (section 5) comes from the trim run of this design. The supply rejection
curve comes from the psrr plot run of commit ee8b0c8, before the trim, whose OTA sees no tap tree,
as in the trim's reduced view (ideal tap); the tap tree lowers the macro's rejection. The other
curves come from the plots run of the earlier design of commit 2aed585; they were not redrawn for
the trimmed design: since then the OTA's second stage, the Miller replica, the start-up's current
units, the logic's drivers and, with the trim, R1, R3 and R4 have changed, so their figures differ
from section 4 by the amounts given there. The drawn blocks are extracted, nominal unless the plot
says otherwise. The model's curve comes from the nominal model benches of the records run, at
mid-scale code, with the silicon estimate dashed.

![VREF against temperature](plots/tc.png)

![VREF over the mismatch samples](plots/vref_spread_tt.png)

![Power-up and calibration at tt](plots/cal_tt.png)

![Output noise](plots/noise.png)

![Loop gain](plots/loop_gain.png)

![Supply rejection](plots/psrr.png)

![Model against the transistors](plots/model_vref.png)

## 7. Records

Runs too long for CI are make targets. Their results are given here, failures too. The model's
records of sections 7.1 to 7.3 were made on the earlier design of commit 2aed585; those of the
trimmed design are in section 7.5 and in the table of section 4 (records (trim)). Section 7.4 is
of the design before the trim (commit 786b0bb); its commands were repeated on the trimmed design
(commit f4aaa18, `make -j5 cal-3ms cal-400k cal-1ms`, 2026-12-23): 1 ms ramps codes 33, 33 and 33
with 0.214, 0.182 and 0.008 mV at tt, ss_cold and ff_hot, 3 ms ramps the same codes with 0.214,
0.182 and 0.008 mV, 400 kHz at ss_cold code 33 with 0.182 mV and settle 250.6 us; the production
trim in each run left VREF within 0.040 % of 0.600 V.

### 7.1 Calibration yield and spread

`make records` runs the model bench at each corner over 100 fixed-seed mismatch samples. Each
sample's block benches give one draw of each block's mismatch: the pair's VSG, the resistors, the
mirror ratios, the OTA's offset at mid-scale and the trim DAC's bit weights. Each block draws its
own devices, so a sample's blocks are not the devices of that sample's whole macro, and the model
is compared with the transistors at nominal only. The model then draws 10,000 parts from these
distributions (seed 1), runs the search with a comparator that decides at the half-step tap's
drop, and computes VREF with the residual left.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| sigma of VSG1, VSG2 (a pair copy) | 0.455, 0.160 | 0.457, 0.160 | 0.455, 0.160 | mV |
| sigma of R1, R4 | 0.155, 0.091 | 0.156, 0.091 | 0.155, 0.091 | % |
| sigma of MP2 / MP1, MP3 / MP1 | 0.296, 0.295 | 0.305, 0.308 | 0.280, 0.278 | % |
| sigma of the OTA's offset at mid-scale | 1.62 | 1.72 | 1.51 | mV |
| residual after calibration, worst of 10,000 | 0.997 | 0.790 | 1.091 | mV |
| residual, sigma | 0.242 | 0.214 | 0.278 | mV |
| parts within 1 mV | 100.00 | 100.00 | 99.99 | % |
| VREF sigma/mean after calibration, model | 0.502 | 0.506 | 0.497 | % |
| VREF sigma/mean, transistors over the same samples (mid-scale, offset taken out) | 0.446 | 0.464 | 0.421 | % |
| VREF sigma/mean, the 30 samples of the CI run of 2aed585 (calibrated by the macro); of this design's CI run 0.470 | 0.358 | | | % |
| residual worst, the 30 samples a corner of the CI run of 2aed585 (this design's CI run: 0.596, 0.681, 0.945) | 0.684 | 0.608 | 0.748 | mV |

The model's draws spread VREF by 0.50 %, 3 sigma 1.5 % against the limit of 2.5 %. The
transistors over the 100 samples give 0.45 %, and the 30 samples that the sign-off run draws lie
at the low end of that. The mirror is the largest term: MP2 against MP1 moves VREF by 1.53 times
their ratio error (note "VREF spread by block"). The model's search decides at the tap's drop
(0.58 step at tt), while the transistors' search decides at 0.40, 0.63 and 0.68 step (note
"Search against the best code"), so the model's residuals are those of an ideal comparator.

Of the 300 sample runs of the model bench, the noise analysis found no conducting operating point
in 2 samples at tt and 18 at ss_cold, the OTA bench stopped in one sample at ss_cold (a numerical
overflow) and the transistor run in 3 at ff_hot. The table uses every sample whose block benches
ran (100, 99 and 100) and every sample whose transistor run did (100, 99 and 97). The nominal runs,
which CI judges, ran whole at every corner.

### 7.2 Temperature coefficient over mismatch and in silicon

With the code found at 27 C held, the same 10,000 draws give the box TC below. The trim step grows
with temperature (by 27 % from 0 to 70 C at tt), so a part with a large raw offset drifts after
calibration.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| TC mean, sigma | 86.8, 13.9 | 119.0, 19.9 | 91.7, 8.6 | ppm/C |
| TC worst of 10,000 | 152.9 | 212.9 | 145.2 | ppm/C |
| parts over 200 ppm/C | 0.00 | 0.02 | 0.00 | % |
| parts over 100 ppm/C (stretch) | 17.8 | 84.0 | 16.2 | % |
| TC nominal, as simulated | 86.5 | 119.1 | 88.5 | ppm/C |
| TC nominal, with the card's res_xhigh_po coefficients | 95.8 | 70.2 | 121.5 | ppm/C |

ngspice drops the temperature coefficient of the res_xhigh_po body (design review DR6). The
silicon estimate multiplies every resistor by the kit card's body coefficients at the corner
(tc1 of -2470, -2620 and -2320 ppm/C at tt, ss_cold and ff_hot, tc2 of 2.7e-6, about 25 C).
They cancel in VREF's ratios but move the core current, and VREF through ln(I_P). Two parts in
10,000 exceed 200 ppm/C at ss_cold in the model, where the nominal run gives 120 ppm/C.

### 7.3 Noise budget

The model bench's .noise at 1 kHz, nominal, by source (share of the output noise power), with
each res_xhigh_po body's thermal noise injected by the bench:

| source | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA input pair | 41.9 | 38.7 | 46.3 |
| MP1 and MP2 | 22.9 | 25.1 | 19.7 |
| OTA load and second stage | 9.3 | 8.8 | 9.8 |
| MP3 | 7.6 | 8.6 | 6.2 |
| trim DAC | 6.0 | 5.3 | 7.1 |
| R1 body | 4.7 | 5.4 | 4.0 |
| core pair P1, P2 | 3.5 | 3.3 | 3.7 |
| R3a and R3b bodies | 1.9 | 2.2 | 1.6 |
| R4 body | 1.9 | 2.2 | 1.5 |
| total, uV/rtHz | 1.350 | 1.369 | 1.385 |

The model fits VREF's density from 1 Hz to 10 kHz as flicker plus white. At tt the white floor is
1.18 uV/rtHz and the flicker corner 263 Hz; the fit lies within 0.7 % of .noise at every corner.
Meeting the stretch row of 1 uV/rtHz needs a larger OTA input pair and mirror devices, or more
current.

### 7.4 Slow supply ramp and slow clock

`make cal-1ms`, `make -j3 cal-3ms` and `make cal-400k` power up and calibrate on a 1 ms and a
3 ms supply ramp at each corner and with a 400 kHz clock at ss_cold, nominal. Their commands were
run on the circuit of commit 786b0bb (`make -j5 cal-3ms cal-400k cal-1ms`, 2026-12-23). Times
count from the source reaching 1.6 V (ss_cold's supply is 1.6 V, so there the ramp's end):

| run | code | residual | done | settle |
|---|---|---|---|---|
| 1 ms ramp, tt | 32 | 0.576 mV | 26.1 us | 47.3 us |
| 1 ms ramp, ss_cold | 33 | 0.185 mV | 59.0 us | 83.9 us |
| 1 ms ramp, ff_hot | 33 | 0.001 mV | -19.1 us | -1.4 us |
| 3 ms ramp, tt | 33 | 0.218 mV | -137.6 us | -116.6 us |
| 3 ms ramp, ss_cold | 33 | 0.185 mV | -35.0 us | -10.2 us |
| 3 ms ramp, ff_hot | 33 | 0.001 mV | -275.2 us | -257.7 us |
| 400 kHz clock, ss_cold | 33 | 0.184 mV | 226.3 us | 251.0 us |

Every ramp calibrates within 1 mV at every corner, so the slowest ramp known to calibrate is 3 ms;
slower ramps were not run. The supply detector holds the search until its comparator, whose
mirror's diode sits on the divider's side, pulls its output up on the A side: a starved mirror or
a core not yet up reads as a bad supply (note "On a 3 ms ramp at ss_cold the search ran at
1.3 V"). On a slow ramp VREF is thus released only once the supply has passed the detector's
trip, so done can come before the source reaches 1.6 V, and the times above are negative there.
The 400 kHz clock stretches the 84 clocks of the calibration to 210 us, and settle to 251.0 us,
over the 250 us that the specification sets at its 500 kHz clock.

### 7.5 Production trim

The trim records run of `make records` (section 9) fits the mismatch over 30 samples a corner and
draws 10,000 parts a corner; each part calibrates at the corner's temperature, its VREF at code 32
gives the code by the model's step, and VREF is computed again with that code and, with both codes
held, over 0 to 70 C. The model's section is that of `model/ptrim.json` (scripts/ptrim_gen.py).

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| untrimmed VREF sigma/mean | 0.516 | 0.533 | 0.517 | % |
| codes programmed | 7 to 51 | 4 to 59 | 13 to 55 | |
| trimmed VREF mean | 0.59999 | 0.59999 | 0.59999 | V |
| trimmed VREF sigma/mean | 0.0257 | 0.0238 | 0.0291 | % |
| trimmed VREF, worst from 0.600 V | 0.060 | 0.065 | 0.064 | % |
| parts within 0.1 % of 0.600 V | 100.00 | 100.00 | 100.00 | % |
| TC with the trimmed code held, mean and worst | 79.7, 147.5 | 104.2, 211.7 | 90.9, 153.7 | ppm/C |
| parts over 200 ppm/C | 0.00 | 0.02 | 0.00 | % |
| VREF from 0.600 V over 0 to 70 C, worst; 99.73 % of parts within | 1.06; 0.89 | 1.44; 1.17 | 0.95; 0.79 | % |
| silicon TC estimate at code 33 from 27 C, card's coefficients | 117.0 | 87.7 | 152.2 | ppm/C |

Two parts in 10,000 at ss_cold exceed the 200 ppm/C that the architecture sets for every trimmed
part (pending). VREF over temperature is the trimmed value plus the box: over 0 to 70 C a
trimmed part lies within 1.44 % of 0.600 V at worst in the model; the line sensitivity over 1.6
to 1.98 V adds to this (section 4 gives it for the trim's reduced view). At transistor level (`make
trim-records`, nominal) TC at codes 0, 16, 48 and 63 is 126.2, 98.2, 78.7 and 100.4 ppm/C at
tt, 154.7, 123.5, 73.9 and 82.0 at ss_cold, and 95.9, 71.1, 107.1 and 143.7 at ff_hot (73.8,
97.5 and 82.4 at code 32): TC is least near code 48 at ss_cold and near code 16 at ff_hot, and R3
of 58 units balances the two at code 32.
In `make trim-records`, cal on a draw of its own (10 samples a corner, seed 21) programmed codes
22 to 42 and left every sample within 0.046 % of 0.600 V (worst ff_hot sample 210010). The start-up starts and settles
at codes 0 and 63 at every corner on the 10 us and 1 ms ramps. The model bench stopped in 1 of
30 samples at ss_cold and 2 at ff_hot, in its transistor-level operating points (the truth
deck), and those samples give no draw.

## 8. Layout

The matched blocks are drawn by Magic scripts from the kit's device generators (`layout/`), in
common centroid with dummies, and each is signed off on its own (DRC, LVS, extraction, one row on
the block). The rest of the macro is not drawn.

| block | contents | area | row on the block | figure |
|---|---|---|---|---|
| vref_pair | P1 2 units at the centre, P2 16 around, 24 dummies, wells at A and C | 6,487 um2 | sigma of dVSG at most 0.5 mV | 0.451 mV, met |
| vref_res | R1's bulk, R3a, R3b, R4 as 9, 58, 58 and 20 units of 1.41 x 67.7 um interleaved (pattern generated, centroids checked), dummies | 23,706 um2 | sigma/mean of the network's VREF at most 0.1 % | 0.170 %, unmet (0.130 % over 300 samples) |
| ptrim_res | R1's tapped section, 63 segments of 0.88 to 1.075 um and the offset piece of 9.15 um, one row with dummies, each tap a pin | 1,285 um2 | a segment's share of the section within 0.2 % of its design share | 0.017 %, met |
| ota_inpair | cross-coupled quad with dummies | 906 um2 | sigma of the pair's offset at most 0.8 mV | 0.754 mV, met |

Together they take 32,383 um2 against the architecture's budget of 0.03 mm2. The trim's tap
tree (ptrim_tap) is not drawn yet.

![vref_pair](plots/vref_pair_layout.png) ![vref_res](plots/vref_res_layout.png) ![ota_inpair](plots/ota_inpair_layout.png) ![ptrim_res](plots/ptrim_res_layout.png)

## 9. Runs

Every figure above names one of these runs.

| run | what was run | date |
|---|---|---|
| CI | `bash .ci/run` on a clean clone of commit a70884d, which runs `signoff run` on every configuration in `signoff/`: every row of drovane passed (33 of 33), faults 5 of 5 caught, SIGNOFF PASS for ptrim_res, vref_pair and ota_inpair, SIGNOFF OPEN for vref_res; 1292 s of wall time and 77 CPU-minutes, four simulations at once on an 8-core machine (the CI run of f4aaa18 printed the same figures) | 2026-12-23 |
| records | `make records` on the design of commit 2aed585: the model bench at the three corners, nominal and over 100 samples each, and `model/records.py report` | 2026-12-22 |
| plots | `make plots` on the design of commit 2aed585: the benches tc, cal, noise and loop through `signoff sim`, and the plots of this datasheet | 2026-12-22 |
| psrr plot | the psrr bench at the three corners through `signoff sim` on commit ee8b0c8, whose supply rejection is that of the CI run, and `scripts/plot_psrr.py` | 2026-12-23 |
| trim | the trim bench at the three corners through `signoff sim` by `scripts/plot_trim.py` (the trim plot), on the design of commit 303243d | 2026-12-23 |
| trim records | `make trim-records` on the design of commit 303243d: cal over 10 samples a corner (seed 21), tc at codes 0, 16, 48 and 63, startup at codes 0 and 63 | 2026-12-23 |
| records (trim) | `make records RECORD_SAMPLES=30 RECORD_JOBS=6` on the design of commit 303243d: the model bench at the three corners, nominal and over 30 samples each, and `model/records.py report` (section 7.5) | 2026-12-23 |
| cal-1ms, cal-3ms, cal-400k | the commands of `make cal-1ms`, `make -j3 cal-3ms` and `make cal-400k` through `signoff sim` on the circuit of commit 786b0bb (run as `make -j5 cal-3ms cal-400k cal-1ms`) | 2026-12-23 |

## 10. Rows not met

These rows are listed on the pending list, which CI prints.

| row | limit | best figure | reason |
|---|---|---|---|
| output noise at 1 kHz, stretch | 1 uV/rtHz | 1.32 uV/rtHz at tt (1.35 at ff_hot) | three recorded attempts (note "Output noise misses the 1 uV/rtHz stretch row"): about three quarters is thermal noise of the OTA's pair and load and of MP2 and MP3; the best attempt, 1.05 to 1.08 uV/rtHz, draws 1.808 uA against the 1.8 uA budget |
| resistor network matching, the architecture's allotment | 0.1 % | 0.170 % over the 30 samples (0.130 % over 300) | out of reach within the area budget after three attempts (note "Core resistor mismatch misses its 0.1 % allotment") |
| TC of every trimmed part, the architecture's aim | 200 ppm/C | 2 of 10,000 model draws at ss_cold over, worst 211.7 ppm/C (section 7.5) | a trim moves TC by some 20 ppm/C per 1 %; the untrimmed spread sends some parts to codes where the slow corner's TC is highest |
| tap tree drawn | a layout, DRC, LVS | not drawn | the tree is simulated from its schematic in the trim bench; its layout comes with the whole macro's |
| start-up from a charged state | | the tc bench's copy once stayed dead at code 0, 20 C, tt, in a run whose code pins the bench drove wrongly | not seen again with the pins mended; what held vg up is not known (note "The core stayed dead in the tc bench's copy at code 0, 20 C") |

The logic takes 166 standard cells after routing (131 after synthesis) against the
architecture's 150; this has no row of its own.
