# An unsettled REFRESH biased the next decision

Seen: with REFRESH two clocks long, the decision point at code 32 (block bench `decision`,
offsets stepped by 0.05 mV a cycle) wandered: at tt the comparator kept the bit up to 0.05 mV,
cleared it, kept it again up to 0.5 mV and only then cleared it for good; at ss_cold it cleared
from 0.7 mV, one step above zero. With REFRESH four clocks long, the same bench cleared from
-0.2 to 0 mV at all three corners (half-step tap removed for the comparison).

Cause: a COMPARE leaves the OTA output at a rail, and the reconnection disturbs vg and the core.
With the loop closed for 3 us, V(B) - V(A) at the end of REFRESH was still several mV off its
settled value, and the input step at the next cph edge, through the load mirror's lag on nL,
adds charge on nO that depends on the trial before.

Fix: REFRESH four clocks and COMPARE four (strobes in clocks 3 and 4). A bit takes 16 us, the
search 96 us, and done comes about 190 us after the supply reaches 1.6 V, inside the 250 us limit.
