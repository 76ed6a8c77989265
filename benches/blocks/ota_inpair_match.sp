Drovane OTA input pair: input offset at 41 nA a side
* ---------------------------------------------------------------------------------------------
* ota_inpair_match.sp: input offset of the OTA input pair
* ---------------------------------------------------------------------------------------------
* The tail is an 82 nA sink in place of the OTA's tail device, so the pair's sources find their
* own level (about 0.43 V at tt). The offset is the in+ minus in- voltage at equal drain currents.

.param vcm     = 1.0
.param vdrain  = 1.2
.param itail   = 82n

* Inputs and drains
Vinm   inm  0    {vcm}
Vdiff  inp  inm  0
Vdp    dp   0    {vdrain}
Vdm    dm   0    {vdrain}

* Tail
Itail  ns   0    {itail}

Xpair  inp inm dp dm ns 0 ota_inpair

.control
dc Vdiff -6m 6m 0.02m
let balance = i(Vdp) - i(Vdm)
meas dc offset_v  when balance = 0
meas dc tail_v    find v(ns) when balance = 0
meas dc drain_a   find i(Vdp) when balance = 0
let offset_mv = offset_v * 1000
let drain_na = -drain_a * 1e9
print offset_mv
print tail_v
print drain_na
.endc
.end
