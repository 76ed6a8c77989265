# VREF at the reset code missed its calibrated value by 2.4 % at ff_hot

Seen: `signoff sim signoff/drovane.toml clock_low --corner ff_hot --at cal_en=0,1` after the OTA's
second-stage load went from 52/4 to 22/4 um: the detector released VREF at code 32 as designed,
but VREF settled at 0.5823 V, 2.37 % under the calibrated 0.5965 V, against the 2 % of the
clock-less rows. `cal` at ff_hot printed an offset before calibration of -4.5 mV (-1.2 mV at
tt), which the search removed, so only the release without a clock showed it.

Cause: a systematic offset of the OTA. The second-stage device XM2 (40/2 um lvt) ran at a tenth of
the current density of the load diode XML (3/15 um), so at balance nO sat some 0.15 V above nL.
The first stage's gain divides that to millivolts, more at ff_hot, and VREF carries the offset
times about three.

First fix: XM2 of 10/4 um, at the load diode's density. The offset at the reset code became
-0.60 mV at tt and -0.30 mV at ff_hot, but the search got worse: the CI run of a5015ab ended tt
sample 21 (offset +2.66 mV before the search) on code 27 with 1.195 mV of residual, over the
1 mV limit, and several ff_hot samples between 0.7 and 0.96 mV. The smaller gate halved the
gate area on nO, where each COMPARE integrates the trial's current; the link was not analysed
further.

Fix: XM2 of 20/4 um, the gate area of the 40/2 um device at four times its density. `cal`
(30 samples and nominal, default seeds): offset at the reset code -0.63 mV at tt and -0.79 mV at
ff_hot, worst residual 0.722 mV at tt and 0.859 mV at ff_hot, with tt sample 21 on code 29 at
0.030 mV. `loop`: phase margin 58.0, 63.1 and 53.5 deg at tt, ss_cold and ff_hot. The search
still decides about one step high at ff_hot: the nominal run there stays at code 32 with an
offset of -0.79 mV and ends at 0.94 mV of residual. That decision point is not analysed yet.
