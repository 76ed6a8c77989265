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

Fix: the mirror's diode on the d side and the output on the A side, with a second inverter, and
out held at vss while the cell is off: a starved mirror or a core not yet up now gives pgood = 0.
The same analog run: pgood first rises at vdd 1.521, 1.451 and 1.344 V at ss_cold, tt and ff_hot
on the 3 ms ramp (V(A) within 3 mV of d there, the trips the cell's header gives), never while d
lies more than 5 mV below V(A), and 40, 20 and 16 us after the start of the 10 us ramp. The
calibration records on this cell are in the datasheet, section 7.4.
