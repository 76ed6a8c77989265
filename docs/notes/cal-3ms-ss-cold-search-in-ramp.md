# On a 3 ms ramp at ss_cold the search ran at 1.3 V

Seen: `make -j3 cal-3ms`, ss_cold: done at 2.537 ms with the source at 1.35 V, code 31 and
1.45 mV of residual, the offset read just before the loop first opened 49.9 mV (-0.45 mV on the
10 us ramp); tt and ff_hot on the same ramp calibrated. On the design of ee8b0c8 the same run
ended on code 48 with 10.76 mV of residual, the offset before the search 63.0 mV, done at
2.553 ms. The same run on the design before the logic drivers and the clock detector gave the
same code and done time as the first, so neither of them moved it.

Cause: supply-good said "good" while its comparator had no headroom. It compared d = vdd x 11/16
with V(A) on an NMOS pair with a PMOS mirror whose output was on the d side: out, pulled down by
the d device and up by the mirror, gave pgood = 1 when low. At ss_cold the mirror's 2/4 um
pfet_01v8 diode needs some 0.9 V, so below about 1.36 V of vdd it carried almost nothing and the
d device pulled out low whatever the inputs. Read on the analog part with the loop closed at
code 32 and the detector enabled from rdy, on the 3 ms ramp at ss_cold: rdy at vdd 1.27 V, V(A)
1.05 V against d = 0.88 V, yet out at 0.30 V and pgood high until vdd reached 1.36 V. The logic
read pgood 32 clocks after rdy, near 1.31 V, and searched while the loop could not regulate.

Fix tried: the mirror's diode on the d side and the output on the A side, with a second
inverter, and out held at vss while the cell is off, so that a starved mirror or a core not yet
up gives pgood = 0. On the analog part pgood then first rose at vdd 1.521, 1.451 and 1.344 V at
ss_cold, tt and ff_hot on the 3 ms ramp (V(A) within 3 mV of d there), never while d lay more
than 5 mV below V(A).

That version drew 14.0 uA after done at tt (8.5 and 18.2 uA at ss_cold and ff_hot; `cal` prints
idd_ua), against 1.67 uA: with the cell off, the divider's switch at its bottom let d rise to
vdd, XP conducted, and the mirror's diode fed vdd through XP and XM into out, which the hold
device pulled to vss. Seen in a seed-7 run and the first samples of a CI run, which was stopped.
With the divider switched at its top by a pfet instead (commit 9822e00) the analog part with the
cell off drew 1.666 uA at tt, and every corner calibrated on 1 ms and 3 ms ramps (residuals
0.576, 0.185 and 0.001 mV on 1 ms, 0.218, 0.185 and 0.001 mV on 3 ms at tt, ss_cold and ff_hot)
and with a 400 kHz clock at ss_cold (0.184 mV). But its CI run (2026-12-23) ended ff_hot sample 9
of `cal` at 1.056 mV of residual, over the 1 mV row, where the signed-off cell's CI run had every
ff_hot sample within 0.859 mV: the search at ff_hot decides close to a step boundary (the nominal
run there ends at 0.94 mV), and the changed cell moved that sample across it.

Not fixed: the cell is back in its signed-off form (commit c747da9), and the 3 ms ramp at ss_cold
is on the pending list. Taking the fail-safe cell needs the ff_hot search's decision margin
understood first; the slowest ramp that calibrates at every corner is not known beyond the
specification's 1 ms.

Taken (2026-12-23, later): the fail-safe cell of 9822e00 is back in the design (commit 786b0bb).
Since then the trim DAC's unit groups became one instance each, which drew new mismatch for every
sample. On that circuit `signoff sim ... cal --corner ff_hot` gave every one of the 30 samples
the code of the CI run of e5d6306 (the signed-off cell) and a residual within 1 uV of it (worst
0.9447 mV, sample 13, against 0.9442), so the cell does not move the search there; it was not
found out why it moved sample 9 of the earlier draws. At tt every sample kept its residual within
1 uV and its code but one (sample 18: code 36 and 0.249 mV against 35 and 0.484 mV), while VREF
moved by up to 1.9 mV a sample with the same code (sigma/mean 0.470 % against 0.453 %): the cell
changes the draws of other devices' mismatch, which was not traced. ss_cold: worst residual
0.681 mV; sample 7 settles in 257.5 us, as before (settle_samples on the pending list).

The records of `make cal-1ms`, `make -j3 cal-3ms` and `make cal-400k` on 786b0bb (datasheet,
section 7.4): every corner calibrates on both ramps (residual at most 0.576 mV) and the 400 kHz
clock at ss_cold with 0.184 mV. brownout, clock_low and clock_stop met their rows at the three
corners with figures as in the CI run of e5d6306, and the seed-7 sample of the review's R12 ran
whole (code 30, 0.214 mV).

One more thing read on these runs: on the 1 ms and 3 ms ramps the search at ff_hot ends on code 33
with 1 uV of residual, where on the 10 us ramp the nominal run ends on code 32 with 0.94 mV. The
block bench `decision` no longer measures the decision point on this circuit (it printed a drift
of 1.9 to 4.6 mV over its cycles and a step of 0.29 mV at ss_cold), so the ff_hot margin is not
understood yet.
