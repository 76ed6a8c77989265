# The trim DAC's reference was stuck near vdd through the search

Seen: whole-macro `cal` at ss_cold (2026-12-21): the search ran the code up to 63, while V(B) -
V(A) at each trial code was a fraction of what the DC operating points give (code 62: +1.2 mV
closed loop against +19.6 mV at DC), and pb, the gate of all the DAC's units, sat at 1.58 to 1.60
V on a 1.8 V supply at tt: the units were off, and the code did almost nothing.

Cause: pb carries the gates of every unit, whose sources are at vdd, so the supply ramp takes pb
up with it; then only the reference sink (3.7 nA in the first cut) pulls it down, and with 118
units of 40 um2 (tens of pF) the slew and the final time constant (C / gm at a few nA) were
hundreds of microseconds.

Fix: the reference diode has 43 units instead of 10, fed 4.3 times the current (3 series sink
devices instead of 13), and the units are 0.5/5 um instead of 2/20 um (the same W/L, so the same
Iu; an eighth of the gate area). Then `cal` at ss_cold followed its code (ended at 34, residual
0.80 mV). The price is matching: sigma(Vth) of a unit grows from 0.93 to 3.7 mV (2.5 um2), about
10 % of Iu in weak inversion, so the DAC's DNL at the major carry is of the order of 0.8 step
(1 sigma, an estimate from the unit sigma, not simulated over mismatch) against some 0.2 before;
the spread work that followed took it up (the trim's DNL budget is 0.2 mV; note "The trim DAC's step changed twentyfold over corners"). Nominal, the
ota_dac block bench at tt gives a 0.72 mV average step, 45.5 mV of range and 0.06 step of DNL.
