# Supply ripple near the loop's crossover reached VREF amplified

Seen: `psrr` at tt, mid-scale code, closed loop (2026-12-22): VREF over the source -20.2 dB at
1 kHz and +5.0 dB at 28 kHz; the design review ("Review of the signed-off design") gives the same
shape at ss_cold and ff_hot.

Cause, first: calsw's replica of the Miller plate (XCR1 to XCR4, 5 pF) went from nL to vss. Its
ripple current, drawn through the load diode and copied into nO by the mirror, cancelled the Miller
capacitor's, so the OTA output, and vg with it, stood still while vdd moved, and MP3's gm x R4
carried the ripple to VREF. With the replica referred to vdd (and XMN2 at 26/4 um), `psrr` gave
51.5, 53.7 and 49.0 dB of rejection at 1 kHz at tt, ss_cold and ff_hot, but only 25.8, 24.6 and
21.0 dB near 30 to 35 kHz.

Cause, second: a deck that held the mirrors' VSG fixed (vg following vdd through a large capacitor,
the OTA output free) at ff_hot showed the OTA's inputs apart by -32 dB of the ripple at 31.6 kHz,
rising at 20 dB a decade, with A moving 12 dB more than B. A carried the gates of the start-up's
dead-core pull-up, eight 0.5/20 um pfets whose 80 um2 of gate sit over the n-well at vdd. With them
removed the inputs were apart by -48 dB. B's impedance at 30 kHz is some 3.5 times A's (one 0.5/20
um gate on B moved B 10 dB more than the same gate moved A).

Fix: the replica referred to vdd (calsw), and two of the pull-up's eight gates moved from A to B,
which the loop holds equal to A, so that the ripple reaches both inputs nearly equal; the function
of the pull-up is unchanged. In the state above, one, two or three gates on B gave 26.8, 34.6
and 26.4 dB at ff_hot. With the rest of this step (second stage and nulling resistor) `psrr` gives 66.0, 60.7 and
57.5 dB at 1 kHz and at least 33.8, 31.4 and 33.7 dB over 1 Hz to 10 MHz at tt, ss_cold and ff_hot;
the least now sits near 30 kHz at ss_cold and at 250 to 350 kHz at tt and ff_hot, where VREF's own
coupling to vdd (MP3's drain and VREF's wire load against the 2 pF load) sets it.
