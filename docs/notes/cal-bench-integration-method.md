# The cal bench stepped across comparator decisions

Seen: `cal` at tt ended at code 34 with the default integration and at code 33, the sweep's best,
with `method=gear`. In the trapezoidal run the comparator held q = 1 through a strobe where its
inputs were 20 mV the other way.

Cause: the same as in the comparator's block bench (note "comparator: the bench's default integration stepped across the decision"): the
StrongARM decides in about a nanosecond after a 20 ns edge, and the trapezoidal rule with the
default truncation control stepped across the decision and rang on the metastable point.

Fix: `.options method=gear` in `cal` and `brownout`. A run at tt then took 47 s instead of 27 s.
