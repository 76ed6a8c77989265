# Sharp driver edges moved the search at ff_hot by one code

Seen: `signoff sim signoff/drovane.toml cal --corner ff_hot --samples 4 --seed 11` with minimum
output inverters (edges of some 0.4 ns): the nominal run ended on code 35 with 1.12 mV of
residual. Before the strobes of the last trial (code 35) the OTA output stood 207 and 12 mV above
the held vg, so the bit was kept; with the former drivers (20 ns ramps) it stood 105 and 254 mV
below, and the search ended on code 34.

Cause: the calsw and comparator switches were sized with 20 ns ramps on their gates. The same
nominal run with only the output inverters lengthened to L = 8 um gave the former decisions at
every strobe (-173 and -315 mV at code 35), so the edge rate of the switch controls, not the
logic, moved the last decision.

Fix: output inverters of 0.42/8 um (nfet) and 1/8 um (pfet). The command above then gave code 34
and 0.178 mV nominal, and 0.25 to 0.70 mV over its four samples.
