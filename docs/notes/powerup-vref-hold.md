# VREF overshot at power-up and moved with every trial code

Seen: `cal` at tt, with the start-up pulling vg down, took VREF to 1.7 V for some 20 us; once that
was held off, each trial code of the search still moved VREF by up to 15 % (0.69 V at 123 us at
tt) before done.

Cause: the start-up pulls vg toward vss until the core conducts, which turns the mirror fully on,
and each trial code shifts V(B) - V(A) by up to 20 mV, which R4 / R1 carries to VREF.

Fix: an NMOS switch holds vref at vss until done (vref_mirror). VREF then rises once, with R4 and
the load's 2 pF, and its peak before done is the start-up's few tens of mV: 6.2 % of its final
value at tt, 3.8 % at ss_cold and 9.1 % at ff_hot (`cal`, nominal, scratch runs of 2026-12-22). The
same holds after a brown-out, which brings done low again.
