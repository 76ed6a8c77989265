# The OTA input pair's offset row passes on the draw, not on margin

Seen: the input_offset row of the ota_inpair configuration (sigma of the pair's input offset over
30 mismatch samples at tt, at most 0.8 mV) gives 0.754 mV on the extracted layout in
`signoff run signoff/ota_inpair.toml`, and 0.962 mV on the schematic with
`signoff sim signoff/ota_inpair.toml match --corner tt --schematic --samples 30`.

Cause: 30 samples estimate sigma to about 13 % (one standard error), and the two netlists draw
different numbers (the layout has four halves and twelve dummies where the schematic has two
devices). With 300 samples the two agree: 0.765 mV on the schematic and 0.785 mV on the extracted
layout. The kit's mismatch model gives more than the 0.73 mV that its Vth constant alone predicts
for 42 um2 a device, so the pair sits 2 to 4 % under the limit and the row's verdict rests on the
draw. The figure is the same at ss_cold and ff_hot within 0.001 mV.

Fix: none made, because the pair's size is set by the OTA (trim step, input capacitance, common
mode range). A schematic run at W/L = 8/7 um gives 0.655 mV with 300 samples, 0.825 mV with the 30
samples of the sign-off seed. Scaled by area, about 60 um2 a device (sigma near 0.66 mV) would
keep the 30-sample figure under 0.8 mV in about 19 draws of 20. That size is an estimate and was
not run.
