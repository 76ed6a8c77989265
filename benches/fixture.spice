* ----------------------------------------------------------------------------------------------
* fixture.spice  Drovane bench fixture: supply source and VREF load
* ----------------------------------------------------------------------------------------------
* The source ramps from 0 to v1 in tr and feeds the macro's vdd pin through 1 kohm, so the pin
* sits 1 kohm x Idd below it; times count from the source reaching 1.6 V. After the ramp it
* moves from v1 at t2 to v3 at t3 and from v3 at t4 to v5 at t5 (line and brown-out benches).
* VREF carries the LDO error amplifier's input device, pfet_01v8 10/1 um biased at 0.5 uA from
* the amplifier's own supply, and 2 pF.
.subckt fixture src vdd vref vss tr=10u v1={vdd} t2=1 t3=2 v3={vdd} t4=3 t5=4 v5={vdd}

* source
Vsrc src  vss dc {v1} pwl(0 0 {tr} {v1} {t2} {v1} {t3} {v3} {t4} {v3} {t5} {v5})
Rsrc src  vdd 1k

* LDO error amplifier input and VREF load
Vea  eav  vss {vdd}
Iea  eav  eas 0.5u
XMea vss  vref eas eas sky130_fd_pr__pfet_01v8 w=10 l=1
Cl   vref vss 2p
.ends fixture
