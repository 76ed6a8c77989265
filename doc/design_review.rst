=====================
Drovane design review
=====================

The plan was reviewed before any circuit was drawn (findings DR1 to DR11), twice more on two
cases of its start-up and search, again on the first cut over corners and mismatch (R1 to R8),
on the signed-off design (R9 to R12) and on the plan's work after the specification (P1). Each
finding is listed below with its failing case, its severity, the fix or the reason for none, the
test or run that covers it, and the result with the run that made it.

Runs named in the table:

- *CI run of 2aed585*: ``bash .ci/run`` on a clean clone, commit 2aed585, 2026-12-22, which runs
  ``signoff run`` on every configuration in ``signoff/``: the signed-off design before R9 to R12.
- *CI run of ee8b0c8*: the same on commit ee8b0c8, 2026-12-23, the design with R9 to R12 and P1
  mended: every row passed; SIGNOFF FAIL for drovane only because the planted detector slip's
  patch no longer applied (remade in 088fdfd).
- *CI run of e5d6306*: the same on commit e5d6306, 2026-12-23, with the supply detector of
  ee8b0c8: SIGNOFF PASS for drovane; 1906 s and 123 CPU-minutes on another 8-core machine.
- *CI run of 4ff76a6*: the same on commit 4ff76a6, 2026-12-23, the design of R9 to R12 and P1
  before the production trim (the supply detector of 786b0bb): SIGNOFF PASS for drovane, every
  row passed and the four faults caught; 950 s and 60 CPU-minutes.
- *CI run of 303243d*: the same on commit 303243d, 2026-12-23, with the production trim:
  SIGNOFF PASS for drovane, 33 of 33 rows and the five faults; 1273 s and 76 CPU-minutes; its
  clock_low and clock_stop compared VREF with the calibrated nominal of the design before the trim.
- *CI run*: the same on commit a70884d, 2026-12-23, the final design (the production trim, P2 and
  P3): SIGNOFF PASS for drovane (33 of 33 rows, five faults caught), ptrim_res, vref_pair and
  ota_inpair; 1292 s and 77 CPU-minutes; the CI run of f4aaa18 printed the same figures. Its
  figures are the figures in the README.
- *CI run of 9822e00*: the same on commit 9822e00, 2026-12-23, with a supply detector that was
  then taken out again: SIGNOFF FAIL on one ff_hot sample of the residual row (1.056 mV).
- *Design runs*: ``signoff sim signoff/drovane.toml BENCH --corner CORNER`` of the commit named,
  nominal unless samples are given, 2026-12-23.
- *Verification runs*: ``signoff sim`` of ``cal`` and of the block bench ``sweep`` on the 30
  samples of each corner that the sign-off run draws, with the three drawn blocks extracted,
  2026-12-22. The per-sample tables are in the note "Search against the best code".
- *Block bench*: ``make block BENCH=... CORNER=...`` of ``benches/blocks/blocks.toml``, nominal,
  2026-12-22.
- *Records run*: ``make records``, 2026-12-22: the model bench at the three corners, nominal and
  over 100 fixed-seed samples each, and the model's records from them (datasheet, section 7).
- *Plots run*: ``make plots``, 2026-12-22, whose curves are in the datasheet (section 6).

Severity is *high* where a specification row fails, *medium* where a row passes with no margin
or a figure moves with the corner, *low* otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 24 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result (run)
   * - DR1
     - The loop's sign: B on the OTA's inverting input gives positive feedback; the core runs to zero or full current.
     - high
     - B drives in+, A drives in-; in COMPARE in+ moves to A. One sign chain is written in the top cell and the logic.
     - ``loop`` prints loop_sign and pm_deg at every corner.
     - loop_sign = +1 and pm_deg 64.1, 66.6, 63.3 deg at tt, ss_cold, ff_hot (CI run of 2aed585).
   * - DR2
     - The search read an integrator: with Cc across it the open-loop OTA integrates, and earlier trials stay in its output.
     - high
     - COMPARE floats Cc on both plates; each bit has its own REFRESH with the loop closed.
     - ``cal`` residual_abs_mv over 30 samples at every corner.
     - Worst residual 0.684, 0.608, 0.748 mV at tt, ss_cold, ff_hot, limit 1 mV (CI run of 2aed585). An earlier draft of this table gave the nominal residuals as the 30-sample rows' figures; those rows then gave 2.86, 1.19 and 2.43 mV.
   * - DR3
     - No headroom for a PMOS-input OTA at 1.6 V, and a voltage-mode sum near 1.2 V.
     - high
     - Current-mode sum; NMOS-input OTA with the trim in its load; AC-coupled comparator at its own common mode.
     - ``cal``, ``loop`` and ``line`` at ss_cold; ``loop`` prints the tail node.
     - All run at ss_cold; tail_v 0.43 V at tt (CI run of 2aed585).
   * - DR4
     - Body effect: a source-fed pfet with its well at vdd moves VSG with vdd by some 40 %/V.
     - high
     - P1 and P2 each in the well of its own source; no third pfet in the sum.
     - ``line`` at every corner.
     - sens_pct_per_v 0.014, 0.009, 0.058 %/V at tt, ss_cold, ff_hot, limit 3 %/V (CI run of 2aed585).
   * - DR5
     - Core pair and mirrors too small: 1.5 to 2 % sigma of VREF against 0.83 %.
     - high
     - Pair of 10/8 um units (P1 2, P2 16); mirror devices 12/60 um; the pair's own row.
     - ``vref_spread`` over 30 samples at tt; the pair's row ``pair_offset``; the model's calibration-yield Monte Carlo.
     - sigma/mean 0.358 % (CI run of 2aed585); pair_offset 0.451 mV, limit 0.5 mV (CI run of 2aed585). Model, 10,000 draws from the mismatch fitted over 100 samples: 0.50 % at tt, 3 sigma 1.51 % against 2.5 %; the transistors over those 100 samples, offset taken out, 0.45 % (records run).
   * - DR6
     - ngspice drops the TC of res_xhigh_po, some 150 ppm/C in a voltage-mode core.
     - medium
     - Current-mode sum, in which the resistors' TC cancels but for ln(I_P); rows judged as the kit simulates.
     - The model's silicon-TC estimate, with the kit card's body coefficients (tc1 -2470, -2620, -2320 ppm/C at tt, ss_cold, ff_hot; tc2 2.7e-6).
     - Box TC with the code from 27 C held, as simulated against with the card: 86.5 against 95.8 ppm/C at tt, 119.1 against 70.2 at ss_cold, 88.5 against 121.5 at ff_hot (records run). Under 200 ppm/C both ways; the datasheet gives both.
   * - DR7
     - Leaving calibration: a railed OTA output reconnected to the held vg kills the core or overshoots VREF.
     - high
     - Every REFRESH and the final one reconnect with the Miller branch back and the comparator reset first; VREF is held at vss until done.
     - ``cal`` prints core_ok after done at every corner and sample.
     - core_ok = 1 in every run (93 runs, CI run of 2aed585).
   * - DR8
     - Supply ramps: a settle time from a pin that never reaches 1.6 V, failed measures that keep old values, a search at 1.3 V on a 1 ms ramp.
     - high
     - Times from the source reaching 1.6 V; guarded measures; the supply detector holds WAIT.
     - ``settle`` at every corner; ``make cal-1ms``.
     - t_settle_us worst 201.5 us, limit 250 us (CI run of 2aed585); 1 ms ramp: residual 0.052, 0.040, 0.766 mV at tt, ss_cold, ff_hot, the search held until the pin reached about 1.5 V (make cal-1ms).
   * - DR9
     - The noise budget missed the mirrors: some 1.04 uV/rtHz before flicker.
     - medium
     - Budget from .noise; each res_xhigh_po body's 4kT/R injected in the bench.
     - ``noise`` (stretch row); the model's noise fit and its budget by source at 1 kHz.
     - vn_1k_uv 1.35, 1.37, 1.38 uV/rtHz, stretch limit 1 uV/rtHz, unmet and listed (CI run of 2aed585). Budget at tt (records run), share of the noise power: OTA input pair 42 %, MP1 and MP2 23 %, OTA load and second stage 9 %, MP3 8 %, trim DAC 6 %, R1 5 %, core pair 4 %, R3a and R3b 2 %, R4 2 %. The fit, flicker plus white up to 10 kHz, lies within 0.7 % of .noise at every corner.
   * - DR10
     - CI time: 93 mixed-signal runs of 400 us come to 26 to 40 minutes.
     - medium
     - ``cal`` 300 us, 20 ns bridges, analog-only ``startup``.
     - CI's wall time, in the README.
     - 1505 s (25 min) (CI run of 2aed585), under the 30-minute aim.
   * - DR11
     - dVSG is far from PTAT at some sizes.
     - medium
     - The core's block bench maps dVSG(T); the core runs at L = 8 um, where it rises most.
     - ``core_char`` block bench; ``tc`` at every corner.
     - tc_ppm 86.6, 120.0, 88.6 ppm/C at tt, ss_cold, ff_hot, limit 200 (CI run of 2aed585).
   * - Case 1
     - Start-up released at a current that the resistors alone carry, P1 and P2 off.
     - high
     - Release on the drop across R1 (P2 conducting); dead-core pull-up; the project's row.
     - ``startup_false_state`` at every corner.
     - escaped = 1 at tt, ss_cold, ff_hot (CI run of 2aed585).
   * - Case 2
     - The search leaves up to a full step.
     - high
     - A half step below the trial in COMPARE, now the tap in P1's branch (R2).
     - ``cal`` residual; block bench ``decision``.
     - See R2 and DR2.
   * - R1
     - The search ended on six codes; trials read the motion of the trial before.
     - high
     - REFRESH four clocks; the bias filter bypassed in WAIT; the comparator's latch gated against its precharge; gear in ``cal``.
     - In each sample the code against the best one of a code sweep in the same sample; decisions by bit.
     - The search reached the best code of a code sweep in the same sample, or its neighbour, in all 93 runs: 26, 29 and 25 best at tt, ss_cold, ff_hot; 5, 1 and 9 of the decisions within 2 mV of zero disagree with the half step (verification runs). The loop is not settled at the end of REFRESH: before the trials of bits 1 and 0, V(B) - V(A) lies -5.3 to +2.7 mV from the settled offset at the same code (scratch ``cal`` at tt over the 31 runs; note "REFRESH ends on a loop that has not settled"). Not mended: a longer REFRESH puts settle near 250 us.
   * - R2
     - The decision point moved with the corner, and WAIT ended on an unsettled loop.
     - high
     - No switched half-step leg: a PTAT tap in P1's branch that in- sees in COMPARE; filter bypass in WAIT.
     - The search's decisions against a code sweep in the same sample (``scripts/search_table.py``), at every corner over 30 samples; the offset at code 32 at the end of WAIT against the settled one; block bench ``decision`` at code 32.
     - Unmet at two corners: the decisions split at 0.40, 0.63 and 0.68 step at tt, ss_cold, ff_hot (4, 0 and 3 on the wrong side; verification runs), against 0.5 plus or minus 0.1; the end of WAIT lies +0.12 to +0.14 mV from the settled offset at code 32 (scratch ``cal`` at tt, 31 runs), against 0.1 mV. The block bench at code 32 flips first at -0.28 step at tt, below the search's point, a difference not analysed; its loop drifts by about 0.17 mV a cycle (note "REFRESH ends on a loop that has not settled"). The residual row is met at every corner.
   * - R3
     - The DAC's worst carry is where the search lands: 0.8 step of DNL.
     - high
     - NMOS units of 0.5/20 um (about 3 % each), their reference diode of the same units, fed from the tail's own devices.
     - The code sweep's steps over 30 samples at every corner.
     - Major carry 31 to 32: sigma 0.30, 0.32, 0.38 step at tt, ss_cold, ff_hot, against 0.8; mean step 0.80, 0.70, 0.95 mV, range at least 22 mV either way (verification runs).
   * - R4
     - Spread with no margin once the offset is fixed: 0.7 to 0.85 %.
     - high
     - The mirror, the largest term, from 320 to 720 um2 a device; the breakdown in the note "VREF spread by block".
     - ``vref_spread`` at tt.
     - sigma/mean 0.358 %, limit 0.833 % (CI run of 2aed585); breakdown in the note
   * - R5
     - VREF overshot to 1.7 V at power-up.
     - high
     - VREF held at vss until done; the project's rows on its peak, at power-up and after a brown-out.
     - ``powerup_peak`` over 30 samples at every corner; ``brownout_peak``.
     - peak before done at most 9.1 % over 93 runs; after the brown-out at most 100.3 % from the dip, and VREF at most 8.3 % while held after the re-arm (CI run of 2aed585).
   * - R6
     - A slow ramp calibrated at low supply; supply-good needs its own detector.
     - high
     - supply_good: vdd x 11/16 against V(A), on only while the comparator is; WAIT waits for it.
     - ``make cal-1ms``.
     - 1 ms ramp: the search starts at about 1.5 V; residual 0.052, 0.040, 0.766 mV at tt, ss_cold, ff_hot (``signoff sim`` with --at tramp=1m, 2026-12-22)
   * - R7
     - Supply ripple reaches VREF almost unrejected above 1 kHz.
     - medium
     - None in this step: the specification has no row for it.
     - ``benches/psrr.sp``, supply rejection against frequency at every corner, in the datasheet.
     - VREF over the supply source -20.2, -18.5, -21.6 dB at 1 kHz at tt, ss_cold, ff_hot, and gain above 0 dB near 25 to 32 kHz, at most +5.3 dB (plots run). Open: no specification row; the datasheet states it.
   * - R8
     - No wire loads on the schematics, and three cells without junction areas.
     - medium
     - Junction areas on every device; marked wire loads on A, B, C, vg, vref, nO, nL, tn and the comparator's inputs; the drawn blocks' come from extraction.
     - ``loop``, ``cal`` and ``startup`` at every corner with them.
     - pm_deg 64.1, 66.6, 63.3 deg; startup = 1 in every sample (CI run of 2aed585).
   * - R9
     - Supply ripple near 30 kHz reached VREF amplified: the Miller plate's replica (5 pF) on nL was referred to vss, so vg stood still while vdd moved and MP3's gm x R4 carried the ripple (+5.0, +5.4, +4.7 dB near 25 to 32 kHz, -20.2 dB at 1 kHz at tt).
     - high
     - The replica referred to vdd, which nL follows; two of the dead-core pull-up's eight gates moved from A to B, so that the supply's coupling reaches both OTA inputs nearly equally; the nulling resistor re-sized (86 um, zero near 50 kHz).
     - ``psrr`` at every corner with the project's rows ``psrr_1k`` (at least 40 dB at 1 kHz) and ``psrr_band`` (at least 20 dB from 1 Hz to 10 MHz); ``startup`` and ``cal``'s settle at every corner and sample.
     - psrr_1k 64.7, 58.8 and 73.8 dB and psrr_band (least over the band) 33.6 dB at 355 kHz, 30.0 dB at 28 kHz and 33.5 dB at 282 kHz at tt, ss_cold and ff_hot; start-up 1 in every sample; settle 199.1, 207.4 and 192.6 us at the nominal runs, every sample within 210.1 us (CI run). Before the trim one ss_cold sample settled in 257.5 us (CI run of 4ff76a6) and three in up to 263.8 us (CI run of ee8b0c8).
   * - R10
     - Half of the 2.42 uA went to an OTA output stage twice its documented size (XMN2 52/4 um, 1.18 uA), and the start-up took 128 nA against the 48 nA of its comment.
     - medium
     - XMN2 22/4 um (0.49 uA at tt); XM2 20/4 um, nearer the load diode's current density with the gate area of the 40/2 um device kept, which takes the OTA's systematic offset at the reset code under 1 mV (note "VREF at the reset code missed its calibrated value by 2.4 % at ff_hot"); the start-up's current units 0.5/160 um, halving its current with the same ratios (MD2's drain stays at vdd, since every other node it could feed carries a current that sets VREF); comments as measured.
     - ``cal``'s idd_ua with the project's row ``iq_budget`` (at most 1.8 uA at tt); ``loop`` at every corner.
     - idd_ua 1.762 uA at tt (1.535 and 2.227 uA at ss_cold and ff_hot; the trimmed core's R3 and R4 carry 5 % more), iq_budget met; pm_deg 62.3, 67.4 and 57.3 deg (CI run).
   * - R11
     - VREF was never released without clock edges, even with cal_en low: the reset's release and WAIT need the clock.
     - high
     - A missing-clock detector (``clock_detector``: two ramps of a copy of the core current, reset by the clock's two levels, on from rdy to done) whose trip sets a latch in the logic asynchronously: done, code 32, loop closed, until rdy falls. The clk pin reaches the logic and the detector's two reset switches only.
     - ``clock_low`` (clock held low from power-up, cal_en low and high) and ``clock_stop`` (clock stopped high within the search) at every corner, with the project's rows on VREF within 2 % of its calibrated nominal and its peak at most 110 %; the logic bench's and reset test's clock-lost cases; the planted slip on the detector's ramp capacitor.
     - clock_low: VREF within 0.000, 0.33 and 0.46 % of its calibrated nominal at tt, ss_cold and ff_hot with cal_en 0 and 1 alike, peak at most 100.04 %, the detector tripping 70.7, 88.0 and 53.5 us after rdy; clock_stop: 0.000, 0.33 and 0.46 %, peak at most 100.03 %; logic bench 0 failed checks of 2,109,834, reset test 0 unknown outputs over 751 samples; the planted slip fails clock_low_peak, 250 to 308 % (CI run).
   * - R12
     - The logic's outputs were B-sources V = v(vdd) x (bridge output); at tt sample 70001 the solver found a solution at vdd = 8.8 V as done rose, and the run printed no figures.
     - high
     - The output bridge drives only the gates of one kit inverter per output (0.42/8 and 1/8 um, from the macro's vdd and vss); each analog input passes one kit inverter to a bridge of fixed thresholds. No source follows v(vdd) (note "The logic's supply-scaled drivers admitted a solution at 8.8 V").
     - ``signoff sim signoff/drovane.toml cal --corner tt --samples 2 --seed 7`` (sample 70001 of R12; ``--samples 1`` is refused by signoff, which takes 0 or 2 or more); ``cal`` over its 30 samples at every corner, each printing its figures.
     - Sample 70001 runs whole: code 30, residual 0.214 mV, settle 197.6 us; sample 70002 code 33, 0.121 mV (design run of 786b0bb, 2026-12-23). Every one of the 93 ``cal`` runs printed all its figures, core_ok = 1 (CI run). On the trimmed circuit sample 70001 ends on code 34, 0.563 mV, settle 199.1 us (design run of 303243d, 2026-12-23).
   * - P1
     - A timer from rdy would cut a calibration on a slow ramp short, since the logic waits for supply-good with its clock running (done 224 us after rdy on a 1 ms ramp at tt).
     - high
     - The detector is reset by every clock level, so a running clock never trips it, however long the wait; its trip lies at 53 to 96 us against a half period of 1.25 us at 400 kHz.
     - ``make cal-400k`` (400 kHz at ss_cold), ``make cal-1ms`` and ``make -j3 cal-3ms`` at every corner, recorded.
     - Met. On the circuit of 786b0bb, whose supply detector fails safe (its comparator's output on the A side, the divider switched at its top): 1 ms ramps at tt, ss_cold, ff_hot codes 32, 33, 33 with 0.576, 0.185, 0.001 mV; 3 ms ramps codes 33, 33, 33 with 0.218, 0.185, 0.001 mV; 400 kHz at ss_cold code 33, 0.184 mV (design runs of 786b0bb, 2026-12-23). The detector of the CI run of ee8b0c8 read good while its comparator lacked headroom: 3 ms at ss_cold then ended on code 48 with 10.76 mV (note "On a 3 ms ramp at ss_cold the search ran at 1.3 V"). On 786b0bb every ff_hot sample of ``cal`` kept its code and its residual within 1 uV of the CI run of e5d6306, whose detector was the older one. On the trimmed design (f4aaa18): 1 ms and 3 ms ramps end on code 33 at every corner, at most 0.214 mV; 400 kHz at ss_cold code 33, 0.182 mV (design runs, 2026-12-23).
   * - P2
     - The tapped R1 and its tree would triple the CPU time of a macro run (``cal`` at tt 46.9 s as landed, 136.7 s with 63 segments and the 126-gate tree), CI some 270 to 355 CPU-minutes against 150.
     - high
     - The section (cell ptrim_res, drawn) and the tree (cell ptrim_tap) run whole only in the trim bench; the macro benches include the trim's reduced view (the section as one kit resistor of its resistance, the tap as V(t0) + V(B, t0) F(code) from the segments' lengths), which reads the static code from the pins, so that cal's tester can program a code within the run. The trim bench measures the reduced view's tap against the whole tree's output at every code and corner (row trim_view, at most 20 uV).
     - ``trim`` at every corner (rows trim_monotonic, trim_range_low, trim_range_high, trim_step, trim_view); CI's CPU time printed by ``.ci/run``.
     - trim_view 0.81, 3.40 and 0.29 uV at tt, ss_cold and ff_hot; ``cal`` at tt 25 s of CPU alone, as before the trim (design runs of the trim's first cut, 2026-12-23); CI: 1292 s and 77 CPU-minutes on an 8-core machine, four simulations at once (CI run).
   * - P3
     - The tap moves the operating point and the residual's node: with code 32 at tt VREF was 0.95 % high, B sits mV above the tap, and a residual read as V(B) - V(A) is wrong by that much; a trim moves TC by some 20 ppm/C per 1 %.
     - high
     - The residual is read at the OTA's in+ (tp) in ``cal`` and ``brownout``; the offset piece centres code 32 on 0.600 V at tt (``cal`` 0.60001 V); the segments take equal steps of conductance (equal segments would give steps 22 % apart from end to end), sized so that the span at ss_cold and the step at ff_hot both hold, since the PTAT share of VREF, and with it every step, grows 23 % from ss_cold to ff_hot; R3 of 58 units puts TC at code 32 under 100 ppm/C at every corner.
     - ``trim`` at every corner; ``cal``'s residual and the production row trim_accuracy over the 30 samples a corner; ``tc`` at code 32 (rows tc and tc_stretch) and ``make trim-records`` (TC at codes 0, 16, 48 and 63, start-up at codes 0 and 63).
     - Range -2.83 / +2.73, -2.60 / +2.50 and -3.19 / +3.08 %, steps 0.0878 to 0.0888, 0.0805 to 0.0816 and 0.0990 to 0.0999 % at tt, ss_cold and ff_hot, monotonic (design runs; the span at ss_cold and the step at ff_hot meet their limits by 0.2 % and 0.06 % of the limit); B 6.2 mV above the tap at tt; TC at code 32 73.8, 97.5, 82.4 ppm/C; at codes 0 to 63 at most 154.7 ppm/C (ss_cold, code 0) and 143.7 (ff_hot, code 63), under 200 (design runs of ``make trim-records``' tc command, 2026-12-23); CI: the same range, step and monotonicity at every corner; residual at tp at most 0.662, 0.489 and 0.867 mV; VREF after the trim within 0.042, 0.039 and 0.054 % of 0.600 V over the nominal run and 30 samples a corner, codes 15 to 42; TC 73.8, 97.5 and 82.4 ppm/C (CI run).
   * - D1
     - README and datasheet stated clock-less VREF, phase margin, line sensitivity and supply rejection beyond their conditions.
     - low
     - Conditions stated: nominal runs and offset span; trim's reduced view (ideal tap).
     - None; documents only.
     - Words only; no circuit or figure changed.
