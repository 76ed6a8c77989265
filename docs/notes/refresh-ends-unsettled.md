# REFRESH ends on a loop that has not settled

Seen: a scratch copy of `cal` that also prints V(B) - V(A) over the last 1 us of each REFRESH
and the trial code held in it, run by `signoff sim` at tt over the sign-off run's 30 samples and
the nominal run with the three drawn blocks extracted (2026-12-22), set against the settled
offset at the same code from the code sweep of the verification runs in the same samples:

| REFRESH before the trial of | runs | error against the settled offset (mV) |
|---|---|---|
| bit 5 (end of WAIT, code 32) | 31 | +0.12 to +0.14, mean +0.13 |
| bit 3 (code 40 or 24) | 31 | up to +11.8 and -20.1 |
| bit 2 | 31 | -8.4 to +3.6 |
| bit 1 | 31 | -5.3 to +2.7, mean -1.3 |
| bit 0 | 31 | -3.7 to +2.1, mean -1.5 |

The block bench `decision` shows the same at one code: its staircase of 0.05 mV a cycle at code
32 reads V(B) - V(A) 1.9 mV lower after the first COMPARE at tt, and from there it climbs by
about 0.17 mV a cycle, well past the staircase (drift_mv in the bench's printout). Its thr_step
therefore does not read the search's decision point.

Cause: each COMPARE drives the OTA's output towards a rail with vg held, and the loop takes
longer than REFRESH's 7 us to recover: after a reconnection the block bench `ota_step` settles
in 35 to 39 us at tt.

Effect on the search: the decisions still split close to the half step of the settled offsets.
`scripts/search_table.py` on the verification runs puts the point that splits the decisions
within 2 mV of zero at 0.40, 0.63 and 0.68 step at tt, ss_cold and ff_hot (4, 0 and 3 decisions
on the wrong side of it), and the search ends on the best code of the sweep or its neighbour in
all 93 runs. Why COMPARE follows the settled offset rather than the state left by REFRESH was not
analysed. The end of WAIT lies 0.13 mV from the settled offset at code 32, against the 0.1 mV of
design review R2.

Fix: none in this step. REFRESH of eight clocks would add 48 us to the search and put the worst
settle time near 250 us (201.5 us in the CI run). The residual row is met at every corner; the
design review's table carries R1's and R2's figures as measured here.
