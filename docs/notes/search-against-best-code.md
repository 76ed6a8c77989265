# Search against the best code

Seen: in the first cut's sign-off run the search ended on six codes only and left up to 2.86 mV
(design review, R1 and R2). The search was then measured against the best code of each sample:
the block bench `sweep` powers the analog macro up at every code from 22 to 42 in the same
mismatch sample and reads the closed-loop offset V(B) - V(A), and `cal` runs the search.

Cause: four faults together, each with its own note. The OTA's bias filter was still settling
when the search ran (ota-bias-filter-offset-drift), the switched half-step leg put charge on the
integrating node that changed with the corner (halfstep-leg-charge), a REFRESH of two clocks left
the loop unsettled for the next decision (refresh-settling-decision-point), and the trim DAC's
units were too small at the major carry (0.8 step of DNL). The comparator also lost large
decisions at the end of its strobe (comparator-latch-precharge), and the bench's integration
stepped across its decisions (cal-bench-integration-method).

Fix: as in those notes, with NMOS trim units of 0.5/20 um on a reference diode of the same units
(trimdac-reference-binning). At the major carry (31 to 32) the step now varies over the samples
by 0.30, 0.32 and 0.38 step (sigma) at tt, ss_cold and ff_hot, against 0.8 before; the mean step
is 0.80, 0.70 and 0.95 mV, so the trim covers at least 22 mV either way.

The tables below were written by `scripts/search_table.py` from the verification runs of
2026-12-22: `signoff sim` of `cal` and of the block bench `sweep` on the 30 samples of each
corner that the sign-off run draws, with the three drawn blocks extracted. "Neighbour" is the
next code to the best one. The per-decision listing that the script also prints is left out;
the last table counts, by bit, the decisions within 2 mV of zero that disagree with the half
step. Three sweep runs have a step outside 0.1 to 2.5 mV (a false operating point of the powered-up
macro at one code): ss_cold nominal at codes 26 and 27, tt sample 14 at 32 and 33, and tt sample
2 at 33 (1.78 mV). Each lies away from the code where that sample's search ended (33, 36, 31).


## tt

26 samples on the best code and 5 on its neighbour; worst residual 0.684 mV.

| run | code | residual (mV) | best code | its offset (mV) | search |
|---|---|---|---|---|---|
| tt | 33 | 0.055 | 33 | 0.049 | best |
| tt_sample_1 | 32 | 0.169 | 32 | 0.160 | best |
| tt_sample_10 | 35 | 0.269 | 35 | 0.266 | best |
| tt_sample_11 | 37 | 0.247 | 37 | 0.252 | best |
| tt_sample_12 | 31 | 0.073 | 31 | 0.073 | best |
| tt_sample_13 | 33 | 0.130 | 33 | 0.137 | best |
| tt_sample_14 | 36 | 0.125 | 36 | 0.133 | best |
| tt_sample_15 | 34 | 0.462 | 35 | 0.346 | neighbour |
| tt_sample_16 | 31 | 0.155 | 31 | 0.155 | best |
| tt_sample_17 | 32 | 0.277 | 32 | 0.289 | best |
| tt_sample_18 | 32 | 0.008 | 32 | 0.002 | best |
| tt_sample_19 | 33 | 0.130 | 33 | 0.123 | best |
| tt_sample_2 | 31 | 0.123 | 31 | 0.124 | best |
| tt_sample_20 | 32 | 0.359 | 32 | 0.350 | best |
| tt_sample_21 | 33 | 0.556 | 34 | 0.253 | neighbour |
| tt_sample_22 | 33 | 0.080 | 33 | 0.087 | best |
| tt_sample_23 | 32 | 0.001 | 32 | 0.009 | best |
| tt_sample_24 | 33 | 0.483 | 34 | 0.300 | neighbour |
| tt_sample_25 | 35 | 0.085 | 35 | 0.081 | best |
| tt_sample_26 | 30 | 0.155 | 30 | 0.158 | best |
| tt_sample_27 | 32 | 0.010 | 32 | 0.000 | best |
| tt_sample_28 | 35 | 0.050 | 35 | 0.054 | best |
| tt_sample_29 | 34 | 0.019 | 34 | 0.013 | best |
| tt_sample_3 | 30 | 0.353 | 30 | 0.352 | best |
| tt_sample_30 | 31 | 0.293 | 31 | 0.294 | best |
| tt_sample_4 | 36 | 0.074 | 36 | 0.083 | best |
| tt_sample_5 | 27 | 0.684 | 28 | 0.159 | neighbour |
| tt_sample_6 | 33 | 0.490 | 34 | 0.207 | neighbour |
| tt_sample_7 | 31 | 0.312 | 31 | 0.313 | best |
| tt_sample_8 | 35 | 0.017 | 35 | 0.021 | best |
| tt_sample_9 | 34 | 0.242 | 34 | 0.250 | best |

| bit | decisions within 2 mV | against the half step |
|---|---|---|
| 5 | 22 | 0 |
| 4 | 0 | 0 |
| 3 | 0 | 0 |
| 2 | 16 | 1 |
| 1 | 31 | 3 |
| 0 | 31 | 1 |


## ss_cold

29 samples on the best code and 2 on its neighbour; worst residual 0.608 mV.

| run | code | residual (mV) | best code | its offset (mV) | search |
|---|---|---|---|---|---|
| ss_cold | 33 | 0.050 | 33 | 0.011 | best |
| ss_cold_sample_1 | 32 | 0.050 | 32 | 0.002 | best |
| ss_cold_sample_10 | 36 | 0.270 | 36 | 0.314 | best |
| ss_cold_sample_11 | 37 | 0.222 | 37 | 0.190 | best |
| ss_cold_sample_12 | 31 | 0.188 | 31 | 0.209 | best |
| ss_cold_sample_13 | 33 | 0.167 | 33 | 0.209 | best |
| ss_cold_sample_14 | 36 | 0.196 | 36 | 0.158 | best |
| ss_cold_sample_15 | 35 | 0.128 | 35 | 0.164 | best |
| ss_cold_sample_16 | 31 | 0.079 | 31 | 0.099 | best |
| ss_cold_sample_17 | 31 | 0.608 | 32 | 0.479 | neighbour |
| ss_cold_sample_18 | 32 | 0.119 | 32 | 0.169 | best |
| ss_cold_sample_19 | 33 | 0.166 | 33 | 0.125 | best |
| ss_cold_sample_2 | 31 | 0.399 | 30 | 0.237 | neighbour |
| ss_cold_sample_20 | 32 | 0.243 | 32 | 0.197 | best |
| ss_cold_sample_21 | 34 | 0.155 | 34 | 0.194 | best |
| ss_cold_sample_22 | 33 | 0.091 | 33 | 0.131 | best |
| ss_cold_sample_23 | 32 | 0.082 | 32 | 0.134 | best |
| ss_cold_sample_24 | 34 | 0.177 | 34 | 0.220 | best |
| ss_cold_sample_25 | 36 | 0.176 | 36 | 0.220 | best |
| ss_cold_sample_26 | 29 | 0.166 | 29 | 0.141 | best |
| ss_cold_sample_27 | 32 | 0.122 | 32 | 0.173 | best |
| ss_cold_sample_28 | 35 | 0.221 | 35 | 0.189 | best |
| ss_cold_sample_29 | 34 | 0.167 | 34 | 0.130 | best |
| ss_cold_sample_3 | 30 | 0.060 | 30 | 0.086 | best |
| ss_cold_sample_30 | 30 | 0.204 | 30 | 0.179 | best |
| ss_cold_sample_4 | 36 | 0.337 | 36 | 0.296 | best |
| ss_cold_sample_5 | 27 | 0.018 | 27 | 0.043 | best |
| ss_cold_sample_6 | 34 | 0.107 | 34 | 0.148 | best |
| ss_cold_sample_7 | 30 | 0.129 | 30 | 0.105 | best |
| ss_cold_sample_8 | 35 | 0.204 | 35 | 0.172 | best |
| ss_cold_sample_9 | 34 | 0.172 | 34 | 0.214 | best |

| bit | decisions within 2 mV | against the half step |
|---|---|---|
| 5 | 22 | 0 |
| 4 | 0 | 0 |
| 3 | 1 | 0 |
| 2 | 19 | 0 |
| 1 | 31 | 0 |
| 0 | 31 | 1 |


## ff_hot

25 samples on the best code and 6 on its neighbour; worst residual 0.748 mV.

| run | code | residual (mV) | best code | its offset (mV) | search |
|---|---|---|---|---|---|
| ff_hot | 34 | 0.178 | 34 | 0.187 | best |
| ff_hot_sample_1 | 33 | 0.105 | 33 | 0.097 | best |
| ff_hot_sample_10 | 36 | 0.026 | 36 | 0.032 | best |
| ff_hot_sample_11 | 37 | 0.126 | 37 | 0.138 | best |
| ff_hot_sample_12 | 32 | 0.001 | 32 | 0.006 | best |
| ff_hot_sample_13 | 33 | 0.575 | 34 | 0.430 | neighbour |
| ff_hot_sample_14 | 37 | 0.748 | 36 | 0.104 | neighbour |
| ff_hot_sample_15 | 35 | 0.622 | 35 | 0.579 | best |
| ff_hot_sample_16 | 33 | 0.543 | 32 | 0.458 | neighbour |
| ff_hot_sample_17 | 33 | 0.374 | 33 | 0.381 | best |
| ff_hot_sample_18 | 33 | 0.062 | 33 | 0.046 | best |
| ff_hot_sample_19 | 34 | 0.205 | 34 | 0.192 | best |
| ff_hot_sample_2 | 32 | 0.191 | 32 | 0.194 | best |
| ff_hot_sample_20 | 34 | 0.300 | 34 | 0.327 | best |
| ff_hot_sample_21 | 34 | 0.322 | 34 | 0.316 | best |
| ff_hot_sample_22 | 34 | 0.258 | 34 | 0.266 | best |
| ff_hot_sample_23 | 33 | 0.299 | 33 | 0.276 | best |
| ff_hot_sample_24 | 35 | 0.583 | 34 | 0.269 | neighbour |
| ff_hot_sample_25 | 36 | 0.358 | 36 | 0.365 | best |
| ff_hot_sample_26 | 31 | 0.070 | 31 | 0.051 | best |
| ff_hot_sample_27 | 33 | 0.132 | 33 | 0.117 | best |
| ff_hot_sample_28 | 36 | 0.597 | 35 | 0.583 | neighbour |
| ff_hot_sample_29 | 35 | 0.335 | 35 | 0.350 | best |
| ff_hot_sample_3 | 32 | 0.495 | 32 | 0.500 | best |
| ff_hot_sample_30 | 32 | 0.590 | 32 | 0.594 | best |
| ff_hot_sample_4 | 36 | 0.187 | 36 | 0.173 | best |
| ff_hot_sample_5 | 30 | 0.160 | 30 | 0.186 | best |
| ff_hot_sample_6 | 35 | 0.418 | 35 | 0.444 | best |
| ff_hot_sample_7 | 32 | 0.095 | 32 | 0.098 | best |
| ff_hot_sample_8 | 35 | 0.408 | 35 | 0.392 | best |
| ff_hot_sample_9 | 35 | 0.607 | 34 | 0.326 | neighbour |

| bit | decisions within 2 mV | against the half step |
|---|---|---|
| 5 | 17 | 2 |
| 4 | 0 | 0 |
| 3 | 0 | 0 |
| 2 | 15 | 1 |
| 1 | 25 | 2 |
| 0 | 31 | 4 |
