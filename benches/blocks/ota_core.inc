* Shared fixture of the OTA block benches with the real core (vref_core: pair, resistors,
* mirror with MPb, start-up). vref is loaded as in every bench: the LDO error amplifier's input
* device and 2 pF (the project's fixture subcircuit, here with a settled supply).
Vdd vdd 0 {vdd}
Vea  eav 0 {vdd}
Iea  eav eas 0.5u
XMea 0 vref eas eas sky130_fd_pr__pfet_01v8 w=10 l=1
Cl   vref 0 2p
Xcore vg a ap b vref ib rdy nO vdd vdd 0 vref_core
* comparator coupling capacitor on the OTA output (wire-load of the bench)
Coout oout 0 150f
.include ../../cells/vref_core.spice
* Initial guesses at the corner's operating point (a self-biased core also has a zero-current
* solution, and a state with the start-up pulling vg against a saturated OTA: without these some
* trim codes landed there in ota_dac; one code at ss_cold still does): tt, ss_cold, ff_hot
* values from the closed-loop operating point of this bench.
.nodeset v(vg)={vdd < 1.7 ? 0.33 : (vdd > 1.9 ? 0.79 : 0.56)} v(a)={vdd < 1.7 ? 1.04 : (vdd > 1.9 ? 0.92 : 0.99)} v(b)={vdd < 1.7 ? 1.04 : (vdd > 1.9 ? 0.92 : 0.99)} v(vref)=0.6
