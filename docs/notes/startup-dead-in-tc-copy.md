# The core stayed dead in the tc bench's copy at code 0, 20 C

Seen: in a first run of `signoff sim signoff/drovane.toml tc --corner tt --at pcode=0` (the
production code held on both instances, a run of the trim's records) the analog copy ended its
250 us power-up at 20 C, and at no other temperature, with the core dead (V(B) - V(C) -0.2 mV,
VREF 3 uV), vg at 1.54 V, st high and rdy low. The waveform, printed at 1, 5, 10, 20, 40, 80, 150
and 249 us: 1 us into the ramp, with the supply at 0.20 V, A was at 0.70 V and VREF at 0.49 V
(the copy does not start from rest: ngspice starts each `tran ... uic` of the temperature loop
from the node voltages that the run before left on its capacitors); the core came up by 20 us,
collapsed by 40 us, and MN_st, with st high, did not pull vg down within the run.

That run's pins were wrong: the deck set the six code pins with bit formulas evaluated when the
deck is read (floor() of the parameter pcode inside braces), and in the whole deck these gave
0.89, 1.78, 3.55 and 7.1 times the supply on pins that should have been at 0 (an operating point
of the same deck printed them); a five-line deck gives the right bits. The pins now take their
bits from a source at pcode through B-sources with floor() evaluated in the run, as the trim
bench does, and print the right levels.

With the pins mended the same command finds every point at every temperature at codes 0, 16, 48
and 63 at all three corners (`signoff sim signoff/drovane.toml tc --at pcode=0,16,48,63`), and
the start-up from rest starts and settles at codes 0 and 63 at every corner on the 10 us and 1 ms
ramps (`signoff sim signoff/drovane.toml startup --samples 0 --at tramp=10u,1m --at
pcode=0,63`, 12 runs, started = 1 in each).

Open: what held vg up against MN_st in that state was not found; the state was seen only with
the wrong pin levels. It stays on the pending list as startup_precharged until a brown-out from
such a state is run.
