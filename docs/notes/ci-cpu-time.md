# CI took 478 CPU-minutes against its aim of 150

Seen: the CI run of ee8b0c8 (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-23, on
this 8-core machine) printed a wall time of 3928 s and a CPU time of 28,684 s (478 CPU-minutes),
against the 150 CPU-minutes that would let the check fit 120 minutes on a 2-core machine. Its
spec step alone took 3829 s of wall time. The runs' own times (from each run folder's deck to its
log), summed by bench: cal 93 runs, 329 min; tc 3 runs, 66 min; startup 60 runs, 65 min;
brownout 3 runs, 18 min; the other benches 16 min together.

Cause: `cal` is 93 runs of the whole macro with its logic (30 samples at each of three corners
and the three nominal runs, the specification's locked sample counts), some 212 s each with eight
running at once. One deck (tt sample 1 of that run), rerun with ngspice -b on one thread but without
signoff's init line `set ngbehavior=hsa` (so with other draws of mismatch), took 123 s of CPU on the idle machine and 157 to 179 s with eight other runs beside it:
12,023 time points (9,924 accepted), 41,823 Newton iterations, 2,449 equations, 68 of its 114 s
in loading the devices (444 kit transistors). 72 % of the accepted points lie within 50 ns
of a clock edge: each edge the logic acts on switches kit gates, the comparator and the phase
switches, and ngspice steps through that at 0.1 ns and less. The note "Transistor drivers
doubled the simulation time of a macro run" counted 57 s for the same kind of deck on the machine
of that work, so this machine runs it about half as fast, and eight at once slow each run again.

Attempts, each counted on that deck (figures of the run: code, VREF, residual, settle, current).
The first three were rerun without signoff's init line `set ngbehavior=hsa`, so their draws of
mismatch differ from the CI run's sample; each is compared with the same deck unchanged:

1. `.options trtol=20` (7 by default): the same 12,023 points and 41,823 iterations, since
   ngspice sets trtol to 1 in a circuit with XSPICE devices (see 4).
2. The logic's output bridge with 5 ns and 20 ns edges instead of 1 ns: 11,751 and 11,326 points,
   42,067 and 41,492 iterations; the same code and VREF, residual within 2 nV.
3. `.options reltol=3e-3` (1e-3 by default): 8,874 points and 32,243 iterations, 23 % fewer;
   the same code and VREF, residual within 0.03 uV, offset before calibration within 3 uV. The
   clock stopped by done in the bench (a source gated by v(done)) took 5 % more off.
4. `set xtrtol=7` in the run's init: with any XSPICE device in the circuit ngspice lowers trtol
   from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every
   log), and this control variable keeps 7. On tt sample 1 of the CI run, rerun with signoff's
   own init (ngbehavior hsa, one thread): 6,798 points and 26,213 iterations against 11,897 and
   41,572, 129 s of CPU against 181 s; the same code, residual within 7 nV, offset before
   calibration within 4 uV, settle within 0.02 us.

None of these comes near a third of the time, which the row needs with the locked 93 runs, so
none was taken into the benches: a looser solver tolerance in every sign-off run of the
calibration would buy under a quarter, and the time-step control of the fourth, the largest gain
(29 %), changes every mixed-signal bench and the records, so it waits for a full run that
compares both settings over the samples. `tc` with its calibrating instance held at 0 V in its
nine temperature runs, where only the analog copy counts, printed the same figures at tt (91.2044
ppm/C) and took 23 min with seven other runs beside it, against 22 min in the CI run: not taken.
The row stays on the pending list with its figure. Meeting it needs fewer clock edges per
run (a faster clock in the bench than the 500 kHz of the specification is not the part's case)
or a cheaper macro model for the mismatch runs, checked against the transistors; neither is
built.

The CI run of 9822e00 (the same benches, with a supply detector since taken out), which had seven
record runs of `cal` beside it for its first hour, printed 5067 s of wall time and 30,135 s of
CPU (502 CPU-minutes).

Later (2026-12-23): a profile found the benches saving every device current, and four more
causes; with them fixed the CI run of 62ecb6c printed 181 CPU-minutes (note "The benches saved
every device current"). The row stays on the pending list with that figure.

Later still (2026-12-23, third session): met. The CI run of c55bcdd printed 190 CPU-minutes and
1825 s (eight simulations at once; for its first eleven minutes a `signoff sim` of `cal` at tt
with its 30 samples ran beside it). Two more causes, measured on this machine:

- Eight at once cost each run more than twice its CPU time alone. The nominal `cal` deck at tt
  (ngspice -b with signoff's init, one thread, the same deck copied n times and run at once) took
  32 s of user time alone, 35 and 38 s with two at once, 51 to 57 s with four and 63 to 81 s with
  eight: eight at once spend 1.4 times the CPU of four for 1.5 times their pace. `make check`
  now passes `-j $(SIGNOFF_JOBS)` to `signoff run`, four or the machine's cores if fewer; a 2-core
  machine runs two, at about 1.1 times the CPU of one alone.
- startup's 1 ms ramp ran 1.3 ms under the 0.2 us bound that the 10 us ramp needs (some 6,500
  time points a run, two runs a sample; 74 % of startup's run time in the CI run of c55bcdd).
  It is now bounded at 1 us on that ramp: the 30 samples at the three corners gave the same
  forced and natural VREF within 2 uV and t_start_us within 0.5 us of the CI run's. A 2 us bound
  moved one ff_hot sample's t_start_us from -139.7 to -105.6 us, and was not taken.

The CI run of e5d6306 with both: 1906 s of wall time and 7,432 s of CPU (123 CPU-minutes), every
figure of `cal` as in the run of c55bcdd. The row left the pending list.

Tried and not taken in this session: `.options bypass=1` (the nominal cal deck at tt: 30 s
against 32 s, but the offset before calibration moved from -0.63 to +0.38 mV and the residual
from 0.578 to 0.632 mV); the logic's inverter and d_cosim delays at 1 ps, so that their
breakpoints merge (5,842 and 6,103 time points against 5,820: no gain); tc with the calibrating
instance and the analog copy in two phases of one deck (`.if` on a parameter, then alterparam
and reset): with `.if` in the deck ngspice evaluates the kit's parameters in file order and
stops on "Undefined parameter [rrdl]", so tc still carries both instances in every run.

The CI run of 4ff76a6 (the same benches, with the supply detector of 786b0bb) took 950 s and 60
CPU-minutes on another 8-core machine, where one nominal `cal` run at tt took 25 s of CPU alone
(32 s on the machine of the runs above).
