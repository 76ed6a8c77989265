# The benches saved every device current

Seen: CI took 478 and 487 CPU-minutes (note "CI took 478 CPU-minutes against its aim of 150").
A profile (`perf record`) of the first 60 us of the nominal `cal` deck at tt, its logic replaced
by fixed levels, put 15 to 17 % of the run in libc's strcmp, called from ngspice's output routine
at every accepted time point; `display` after a 2 us run listed 1,741 vectors of the form
`@c.xdut.xan.xcmp.cw_inn[i]`, one for each device current.

Cause: `.options savecurrents=0` in cal, brownout, clock_low, clock_stop and the comparator's
decision bench was meant to turn the device currents off, but ngspice takes the option's name
alone and turns them on: the same deck with `.options method=gear` and no savecurrents listed
none. Each of those vectors is looked up by name at every time point. Two more causes, found on
the same decks:
- ngspice sets trtol = 1 for the whole circuit where XSPICE devices are in it ("Reducing trtol to
  1 for xspice 'A' devices" in every log); `set xtrtol=7` keeps its default of 7.
- A pulse source held at 0 V (tc's temperature runs) still places a time point at each of its
  corners: one every microsecond, some 330 time points every 25 us of a run that had settled.
- The benches of the analog part alone (startup, line, startup_false) bound their step at the
  print step, 0.2 us: 6,517 time points for one 1 ms start-up deck at tt, 701 with a bound of
  2 us, the same figures (VREF 0.591126 and 0.591128 V; start time within 0.2 us).

Fix, each counted on the decks of `signoff sim` rerun by hand with their own .spiceinit on this
8-core machine, 2026-12-23 (nominal `cal` at tt: 173 s of CPU before):
- savecurrents dropped from the five benches: 121 s, the same figures to the last digit;
- `set xtrtol=7` in the configuration's spice init: 72 s; 6,672 time points against 11,967, the
  same code, residual within 0.03 uV, offset before calibration within 4 uV, settle within 0.03 us;
- the trim DAC's 103 unit devices as seven instances with mult = m = N (and the start-up's tail of
  five units as one): the kit divides a device's Vth draw by sqrt(mult), so a group spreads as N
  separate units would; 40 seeds of one 0.5/20 um nfet with mult = m = 40 against 40 separate
  units gave a current spread of 0.57 % and 0.65 % (the same within the estimate's own 11 %),
  the same mean. 333 instances in the deck against 429: 55 s.
- the clock stopped low after done in cal, brownout and tc (the control section pauses the run
  where done rises, ends the pulse train with the pulse under way, and resumes): 47 s, the same
  figures; the edges after done cost some 16 time points each with nothing to act on.
- tc's temperature runs with the held clock's first edge a second away and a step bound of 2 us:
  21 s a temperature instead of 60, VREF within 0.4 uV.
- line and startup_false with a step bound of 2 us; startup too at first. In the first CI run with it (commit
  62ecb6c, 2026-12-23) the forced run of ss_cold sample 6 of startup (10 us ramp), the bench's
  reference, ended dead, VREF at 2 uV, so the sample printed started = 0; its natural run started
  (0.597647 V). The forced sink had ended on a comparison of time inside a 2 us step; vg rose
  to 1.56 V within that step and the run stayed there, with the OTA's first-stage output at
  -0.91 V (read from the run's final point; not analysed further). The same deck with a 0.2 us
  bound started. The sink now ends on a 1 us ramp of a PWL source, whose corners are time points:
  that deck then started (t_start_us 92.5), and `signoff sim ... startup --corner ss_cold` started
  every sample. startup_false's sink ends the same way. In the next CI run (commit e6f4d75,
  167 CPU-minutes, wall 1335 s) the forced run of tt sample 8 (10 us ramp) ended dead again, VREF
  at 5 uV, its natural run at 0.600878 V, so startup keeps the bound of 0.2 us (all 20 samples at
  tt started with it, `signoff sim`); startup_false keeps 2 us, which started at every corner in
  both CI runs.
- clock_low and clock_stop with a step bound of 1 us: 33 s and 35 s at tt against 60 s and 52 s,
  the same figures.

Tried and not taken: the trapezoidal rule (14 % fewer iterations; the note "The cal bench stepped
across comparator decisions" keeps gear); a smooth clock without corners (37 % fewer accepted time
points but 12 % more iterations); a step bound of 1 us in cal (4 % fewer iterations); tc's
temperatures as a DC sweep from the 27 C point (the operating points needed gmin and source
stepping, took two minutes, and two sweeps from 27 C disagreed by 100 uV); four runs at once
instead of eight (`signoff sim -j 4`, cal at tt: 1,949 s of CPU against 2,349, but 510 s of wall
time against 318).

Because the unit groups draw fewer random numbers, every sample of every bench now draws other
mismatch than before this change: the figures over samples are of new draws, not a rerun of the
old ones.

One figure moved beyond the tolerances: tc's calibrating instance at ss_cold now reaches code 33,
the code that `cal` reaches there, where the CI runs before these changes read code 32 in tc;
its box TC at ss_cold is 116.4 ppm/C against 127.0 (CI run of 62ecb6c against that of c747da9).
Why the earlier tc run ended one code lower was not analysed.
