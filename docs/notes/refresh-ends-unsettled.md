# REFRESH ends on a loop that has not settled

Seen: a scratch copy of `cal` that also prints V(B) - V(A) over the last 1 us of each REFRESH,
with the trial code held in it, run by `signoff sim` at tt over the sign-off run's 30 samples and
the nominal run with the three drawn blocks extracted (2026-12-22), set against the settled
offset at the same code from the code sweep of the verification runs in the same samples (error
in mV, least to greatest, and mean):

| REFRESH before the trial of | runs | error against the settled offset |
|---|---|---|
| bit 5 (code 32, end of WAIT) | 31 | +0.12 to +0.14, +0.13 |
| bit 3 (code 40 or 24) | 31 | -20.1 to +11.8 |
| bit 2 | 31 | -8.4 to +3.6, +0.10 |
| bit 1 | 31 | -5.3 to +2.7, -1.3 |
| bit 0 | 31 | -3.7 to +2.1, -1.5 |

The block bench `decision`, which holds code 32 and steps an offset of 0.05 mV a cycle in series
with in-, shows the same: V(B) - V(A) at the end of REFRESH falls by 1.9 mV after the first
COMPARE at tt and then climbs by about 0.17 mV a cycle, 2.5 mV past the staircase over 36 cycles
(drift_mv).

Cause: each COMPARE drives the OTA's output towards a rail with vg held, and the loop takes
longer than REFRESH's 7 us to recover: after a reconnection the block bench `ota_step` settles
in 35 to 39 us at tt.

Effect on the search: small, since a decision does not read V(B) - V(A). COMPARE joins both of
the OTA's inputs to A (in- through the half-step tap), so the comparator sees the OTA's own
offset with the trial code, through the output's move from the start of COMPARE. The unsettled
loop enters through the OTA's operating point at that start (nO and oout), which sets its gain
in COMPARE. `scripts/search_table.py` on the verification runs puts the point that splits the
decisions within 2 mV of zero at 0.40, 0.63 and 0.68 step of the settled offsets at tt, ss_cold
and ff_hot (4, 0 and 3 decisions on the wrong side of it), and the search ends on the best code
of the sweep or its neighbour in all 93 runs. The block bench's own decision point at code 32
reads -0.28 step at tt (first flip; the flips settle from -0.03 step), lower than the search's;
that difference was not analysed.

Fix: none in this step. A REFRESH of eight clocks would add 48 us to the search and put the
worst settle time near 250 us (201.5 us in the CI run). The residual row is met at every corner;
the design review's table carries R1's and R2's figures as measured here.
