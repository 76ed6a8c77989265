# The extracted resistor array simulates 50 times slower than its schematic

Seen: a 300 us transient of the resistor network alone (ideal ramps through 10 kohm into A, B and
C, 0.28 uA into VREF, 2 pF load, time step at most 0.1 us, one thread) took 0.19 s of analysis
with the schematic and 10.3 s with Magic's extraction, whose VREF was 0.18 mV higher (0.58819
against 0.58801 V), at tt, 2026-12-22.

Cause: the extraction carries every drawn unit, 153 res_xhigh_po units and 2 dummies, each a
behavioural body evaluated at every iteration (note "153 separate res_xhigh_po units made every
bench 13 times slower").

Fix: `scripts/merge_series_resistors.py` turns the extraction into one device a string of the
summed length, drops the shorted dummies, and splits each capacitor on a node inside a string
between the string's ends by the node's position. It keeps 360.8 of Magic's 514.5 fF. The same
transient then took 0.20 s and gave the schematic's VREF. signoff accepts the merged netlist
through the cell's `extracted` key (DRC, LVS and extraction pass, the capacitance test too), but
the configuration still uses Magic's own netlist until a make rule builds the merged one.
