# The clock detector tripped during the start-up's current surge

Seen: `signoff sim signoff/drovane.toml clock_low --corner tt --at cal_en=0,1` with 12 x 12 um
ramp capacitors: tout rose 4.5 us after rdy (17.8 us against 13.3 us), done followed, and VREF,
released while the core still carried several times its current, peaked at 1.43 V, 241 % of its
final 0.596 V.

Cause: at rdy the start-up has pulled vg to about 2 mV, so the detector's current unit, a copy of
the core current, carries some 80 nA (rlo fell 1.07 V in 4.2 us) until the loop brings vg back
over some 20 us. The ramp reached its threshold before the loop had settled.

Fix: 21 x 21 um capacitors. The same command then gave a trip 51 us after rdy and a peak of 100 %
of the final VREF; with the clock stopped after 120 us (no surge) the trip came 56 us after the
last edge.
