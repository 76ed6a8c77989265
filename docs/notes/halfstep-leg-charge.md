# The switched half-step leg moved the decision point by corner

Seen: the decision point of COMPARE against a known input offset (block bench `decision`, code
32, nominal) sat at 0.79 step at tt with a half-step leg whose static value was 0.55 step, and
at -0.16 step with the leg disabled. At ff_hot each cph edge pulled nO down by some 100 mV, and
the output railed before the offset could turn it.

Cause: the leg steered a half unit from nL to nO at the cph edge. Its two switches were on
together for a moment, which joined nO to nL, and their channel charge and the drain node's swing
(0.14 V) landed on nO, the node that integrates the decision. The charge is of the order of the
2 fC that one step puts on nO in a COMPARE, and it changes with the corner.

Fix: no switch on nO or nL for the half step. A short res_xhigh_po (halfstep cell, 2.68 um) in
P1's branch puts a tap I_P x R below A, and in COMPARE the OTA's in- moves to the tap while in+
moves to A. I_P is PTAT like the step, and the tap is a fraction of R1's own resistor. The
switches that move in- are the matched dummies that the input switch already had. Without the
tap the search decided 0.05 to 0.25 step below zero, so the tap is 0.6 step (0.48 mV at tt),
which put the search's decisions at tt between 0.2 and 0.4 step (note "Search against the best
code").
