# The start-up re-armed during power-up in three ss_cold samples

Seen: in the CI run of ee8b0c8, ss_cold samples 7, 10 and 12 of `cal` reached done 48 to 56 us
(24 to 28 clocks) later than the others and settled 256 to 264 us after the source passed 1.6 V,
against the settle row's 250 us, which signoff judges at the nominal runs (207.8 us at ss_cold).
Every tt and ff_hot sample settled within 200.0 and 193.4 us. The circuit is the one that R9 and
R10 of the design review left; the review of the signed-off design had seen the same kind of
re-arm once at tt with the Miller replica referred to vdd.

Read: sample 10 rerun from its own deck with signoff's ngspice start-up lines, which gave the CI
run's code 34, settle 263.78 us and done at 239.03 us. rdy rose at 25.0 us; the loop then drove
vg from 0.08 to 0.39 V by 60 us, the core's current fell, and V(A) and V(B) sank from 1.06 V to
0.82 and 0.81 V by 70 us (1.043 V once settled). At 70.1 us the start-up read a dead core and
released rdy; it re-armed, rdy rose again at 81.9 us, the logic started again from reset, and
the second power-up settled normally (V(A) 1.043 V from 130 us). The supply detector played no
part: d lay above V(A) from 38 us on, apart from the re-arm.

Cause, as far as read: after the start-up's release the loop overshoots on vg at ss_cold, far
enough in some draws of mismatch that the core's current drops below the start-up's sense
threshold. Not analysed further: whether the overshoot comes from the fast bias of the first 24
clocks, from the Miller replica, or from the halved start-up units.

Not fixed: the row over the samples is on the pending list (settle_samples). A fix has to keep
the core above the start-up's threshold while the loop first settles, for example by a settle
time or hysteresis in the start-up's release, and be run over all 90 samples.
