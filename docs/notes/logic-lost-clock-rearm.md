# logic: a re-arm without a clock left VREF held at vss

**Failure.** The clock-lost state `lost` was a flop clocked by the rise of tout and cleared
while rst_n is low. The logic bench's case "tout high at release" holds the clock still, raises
tout while rst_n is low and then releases rst_n, at power-up and again at a re-arm. After each
release done stayed 0 and fast 1: the outputs kept the reset state, and VREF would stay held at
vss with no clock to end WAIT. Run: `make -s logic-bench` on the logic as the clock-lost input
landed (commit e03e03e) with the new cases, checks = 2109834, failures = 1186, all in the two
"tout high at release" cases. The Icarus reset test, with tout raised during a re-arm, stopped
on "tout high at reset, done 0, code 32".

**Cause.** The detector's output falls only on a clock edge, so without a clock tout stays high
through a reset. A flop sees no rise of tout as rst_n rises, and lost stays cleared. The same
holds at power-up if the detector trips before the start-up raises rst_n.

**Fix.** lost is now a latch set by the level of tout and cleared while rst_n is low
(`cal_setlatch`, mapped by the flow to sky130_fd_sc_hd__dlrtp with its data tied high, since
Yosys builds the same latch with rst_n on the data pin, which races the gate as rst_n rises).
Same bench after the fix: checks = 2109834, failures = 0; reset test samples = 751,
unknown_outputs = 0.
