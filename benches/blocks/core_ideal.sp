Drovane core with an ideal loop: VREF(T) against R3/R1, to choose the resistor ratio
* ----------------------------------------------------------------------------------------------
* core_ideal.sp  Core with an ideal loop over temperature
* ----------------------------------------------------------------------------------------------
* The pair is the chosen unit (10/8 um, P1 = 2 units, P2 = 16 units, separate instances); the
* mirror is ideal (three equal currents set by the node vg through a VCCS) and the loop an ideal
* amplifier, so only the pair and the resistor ratios set VREF(T). Resistors are ideal here, as
* ngspice simulates res_xhigh_po without its temperature coefficient anyway.
.param r1 = 1.0e6
.param k3 = 5.2
.param r4 = 1.8e6
Xp a c 0 vref_pair
* ideal mirror: I = 1u * v(vg), three equal copies
Gm1 0 a vg 0 1u
Gm2 0 b vg 0 1u
Gm3 0 vref vg 0 1u
R1 b c {r1}
R3a a 0 {k3*r1}
R3b b 0 {k3*r1}
R4 vref 0 {r4}
* ideal amplifier: vg rises when A rises over B (higher vg means more current in this ideal mirror)
Eamp vg 0 a b 1e4
.nodeset v(vg)=0.35 v(a)=1.0 v(b)=1.0 v(c)=0.88
.control
foreach kk 5.8 5.9 6.0 6.1 6.2 6.3
  alterparam k3 = $kk
  reset
  dc temp 0 70 5
  let vr = v(vref)
  let vmx = vecmax(vr)
  let vmn = vecmin(vr)
  let v27 = vr[5]
  let tcp = (vmx-vmn)/(v27*70)*1e6
  let ip = (v(b)-v(c))/1e6
  let ipn = ip[5]
  let ib = v(vg)*1u
  let ibn = ib[5]
  let va = v(a)
  let va0 = va[0]
  let va70 = va[14]
  echo "k3 $kk vref27 $&v27 tc_ppm $&tcp ip27 $&ipn ibranch27 $&ibn va0 $&va0 va70 $&va70"
end
echo "tc_ppm = $&tcp"
.endc
.end
