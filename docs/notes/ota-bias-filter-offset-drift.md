# The OTA's offset drifted through WAIT and the search

Seen: `cal` at tt (schematic, nominal) reached code 32 with 0.54 mV left, where a sweep of the
code in the same circuit (block bench `sweep`) found code 33 with 0.17 mV. V(B) - V(A) at code
32 drifted from +0.72 mV at 70 us to +0.30 mV when the search began (79 us) and settled at
-0.54 mV after done, a move of 0.85 mV. An analog-only power-up at code 32 showed the same drift
with a time constant of about 30 us, tracking nbf, the gate of the second stage's load.

Cause: the 10 Mohm and 3.4 pF filter on nbf (time constant 34 us) was still settling from the
power-up when the search ran, and the offset that the search trimmed was not the offset left
after done. With the filter's resistor replaced by 1 kohm in a scratch copy, the same power-up
settled at -0.54 mV by 80 us.

Fix: a switch across the filter's resistor, closed while the logic's `fast` output is high (the
first 24 clocks of WAIT). The filter then starts from nb's settled level, and the search sees
the offset that holds after done. In sample 1 at tt the offset at the end of WAIT was then
within 0.02 mV of the one after done (scratch run of `cal`, 2026-12-22).
