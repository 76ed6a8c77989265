# comparator: the SR latch flipped in one time step with no input

Seen: in `brownout` at tt (nominal, `signoff sim` of a scratch copy that writes the comparator's
nodes, 2026-12-22), q rose to vdd for 4.6 ns at 431.03 us, at the start of the second strobe of a
COMPARE, with the OTA output 310 mV below the held vg, and at the same point of the next bit (447.03
us) q dipped to half level for 1.6 ns. Both latch inputs (sg, rg), both strobe clocks (clki, clkr)
and enb stayed at 0 through the flip; qb fell from vdd to 0.05 V and q rose to 1.39 V within one
time step of 0.4 ns. The strobe that followed reset q, so the code was right.

Cause: the simulator, not the circuit. The same run with reltol = 1e-4 (instead of the default 1e-3)
shows no flip: q changes only at strobes and at done, the decisions are the same and the residual
reads 0.052 mV as before. With the looser tolerance, a step across the strobe's start
probably let Newton's iteration settle the bistable latch in its other state.

Fix: none in the circuit. Both flips came at the start of a strobe, before its own decision, which
sets or resets the latch through sg or rg whatever its state; the logic reads q at the end of
COMPARE, a clock later. The benches keep the default tolerance for CI's time.
