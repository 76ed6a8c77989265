# The comparator lost large decisions at the end of the strobe

Seen: in the decision block bench at ff_hot, with the OTA output railed 1.15 V above vg, q went
to 1 during both strobes and fell to 0 before the logic sampled it, a clock later.

Cause: when the strobe ended, the precharge pulled om back up, which turned on the cross-coupled
NMOS on the op side while its source node x2 was still low. op dipped, ro pulsed and reset the
SR latch. A large input leaves x2 lowest, so the largest decisions were the ones lost.

Fix: the latch's set and reset inputs are gated by clkr, a copy of the strobe through fast gates
only. It falls before the slow clki starts the precharge, so the dip is ignored. After the fix the
same bench held q over all 36 cycles at ff_hot.
