# done read high at 0.6 V of supply on a slow ramp

Seen: `make cal-1ms`, ff_hot: done crossed 0.8 V at 303 us, with the source at 0.6 V, so `cal`
printed t_done_us = -505 and took VREF's peak over a window that ended there. The waveform: done
rose to 0.87 V with vdd at 0.61 V for some 5 ns, then fell back; the calibration itself ran
later and ended on code 34 with 0.178 mV.

Cause: the logic first reads its inputs when vdd passes the input bridge's 0.6 V threshold.
Until then every output bridge stands at 0 V, and at that instant done's bridge steps to the
corner's 1.98 V in 1 ns. The step couples through the gate capacitance of the L = 8 um driver
into done, which the driver holds only weakly at 0.6 V of supply. VREF's hold switch sees the
pulse for some 5 ns at 0.6 V, with the core off.

Fix: `cal` counts done from the source passing 1.2 V, where the logic has long read its inputs
and no calibration has ended in any run (the earliest done came at 1.29 V of source, on a 3 ms
ramp at ff_hot). The kick itself
is left: it needs a bridge whose level follows the logic's own supply as it ramps.
