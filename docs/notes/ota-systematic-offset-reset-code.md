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

Fix: XM2 of 10/4 um, near XML's density. The offset at the reset code became -0.60 mV at tt
and -0.30 mV at ff_hot (`cal`, offset_precal_mv, nominal), VREF at code 32 within 0.3 % of the
calibrated value, and the loop's phase margin 55.7, 61.2 and 50.5 deg at tt, ss_cold and
ff_hot (`loop`, nominal), supply rejection at least 58 dB at 1 kHz and 28.6 dB over the band
(`psrr`, nominal).
