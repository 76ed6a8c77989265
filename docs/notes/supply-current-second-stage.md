# The supply current was half again its budget

Seen: the psrr bench's operating point at tt (2026-12-22) drew 2.41 uA from the supply, of which
the OTA's second stage 1.19 uA and the start-up 129 nA; `cal` after done gives 2.42 uA (design
review, "Review of the signed-off design").

Cause: the second stage's load XMN2 was 52/4 um on the 6/4 um bias diode, a ratio of 8.7 where the
bias cell documents 26/4 um. The start-up's six PMOS units each carried 21.5 nA, not the 8 nA
that their W/L against the mirror suggested, and the sense device MD2 passed two of them, 42 nA,
to vdd.

Fix: the start-up's units at 0.5/160 um, eight 20 um devices in series (10.6 nA each, 64 nA in
all at tt), which keeps the thresholds as ratios of copies of the core current. With XMN2 at its
documented 26/4 um and these units' gates on vg, the phase margin fell to 51.9, 54.8 and 51.4 deg
at tt, ss_cold and ff_hot with the 52 um nulling resistor. The resistor at 86 um (634 kohm at tt,
zero near 50 kHz) leaves room for XMN2 at 22/4 um (0.49 uA at tt): `loop` gives 61.9, 65.8 and
59.8 deg with at least 23 dB of gain margin, and `cal` at tt 1.67 uA after done.
