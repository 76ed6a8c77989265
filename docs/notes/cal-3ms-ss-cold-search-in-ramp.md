# On a 3 ms ramp at ss_cold the search runs before the loop regulates

Seen: `make -j3 cal-3ms`, ss_cold: done at 2.537 ms with the source at 1.35 V, code 31 and
1.45 mV of residual; the offset read just before the loop first opened was 49.9 mV, against
-0.45 mV on the 10 us ramp. tt and ff_hot on the same ramp calibrated (code 33 and 0.052 mV,
code 34 and 0.178 mV), with done at 1.33 and 1.29 V of source.

Cause: the same run on the design before the logic drivers and the clock detector (B-source
drivers, no detector) gave the same code, residual and done time, so neither the drivers nor the
detector cut or moved it. Supply-good compares vdd x 11/16 with V(A). The search ended with the
source at 1.35 V, some 100 us after pgood was read, so pgood rose near 1.3 V rather than about
1.5 V; with the loop 50 mV out of balance there, V(A) was most likely still below its working
VSG. The waveforms of V(A) and pgood on this ramp were not read.

Not fixed: the trip needs a reference that does not sag with the unregulated loop, or a check
that the loop regulates before the search. The slowest ramp that calibrates at every corner is
therefore between 1 ms (calibrated, make cal-1ms) and 3 ms.
