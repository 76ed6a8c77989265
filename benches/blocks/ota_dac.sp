Drovane OTA block bench: trim DAC transfer in closed loop around the real core
* ----------------------------------------------------------------------------------------------
* ota_dac.sp  Trim DAC transfer in closed loop
* ----------------------------------------------------------------------------------------------
* The leaf cells are wired as in ota_cal, except that the trim DAC's half-step input (cphd) is
* driven apart from the calibration switches, so that the half-step leg can be measured in closed
* loop. vin = V(B) - V(A) at each code is the input-referred trim (sign: a higher code needs a
* higher V(in+) - V(in-) to hold the output, so vin rises with the code).
.include ota_core.inc
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vcls cls 0 {vdd}
Vcph cph 0 0
Vcphd cphd 0 0
Via vdd vdda 0
Xbias ib 0 bias
Xpair inp inm nO nL ns 0 ota_inpair
Xota nL nO ns oout ccp ccn ib 0 vdda 0 ota
Xdac nL nO t5 t4 t3 t2 t1 t0 ib vdda vdda 0 trimdac
Xsw a a b inp inm oout vg nO nL ccp ccn cls cph vdda 0 calsw
* initial guesses for the OTA's own nodes (besides those of the core in ota_core.inc)
.nodeset v(oout)={vdd < 1.7 ? 0.33 : (vdd > 1.9 ? 0.79 : 0.56)} v(nO)={vdd - 0.3} v(nL)={vdd - 0.3}
.control
* one operating point a code; a point off the operating point (vref outside 0.45 to 0.75 V: the
* core's zero-current state, or the start-up fighting a saturated OTA) is counted in bad_points
* and the steps next to it are left out (raising gmin to retry moved good points by 0.2 mV)
op
let vdd_v = v(vdd)
let vr_v = v(vref)
set vdv = "$&vdd_v"
echo "vref_op_v = $&vr_v"
setplot const
let vd = $vdv
let vin = vector(64)
let okv = vector(64)
let bad = 0
let code = 0
while code < 64
  let x5 = vd*(floor(code/32))
  let x4 = vd*(floor(code/16) - 2*floor(code/32))
  let x3 = vd*(floor(code/8) - 2*floor(code/16))
  let x2 = vd*(floor(code/4) - 2*floor(code/8))
  let x1 = vd*(floor(code/2) - 2*floor(code/4))
  let x0 = vd*(code - 2*floor(code/2))
  alter vt5 dc = $&x5
  alter vt4 dc = $&x4
  alter vt3 dc = $&x3
  alter vt2 dc = $&x2
  alter vt1 dc = $&x1
  alter vt0 dc = $&x0
  op
  let tmp = 1000*(v(b) - v(a))
  let vrf = v(vref)
  set tv = "$&tmp"
  set vr = "$&vrf"
  destroy
  setplot const
  let vrc = $vr
  let good = 0
  if vrc > 0.45
    if vrc < 0.75
      let good = 1
    end
  end
  if good = 0
    let bad = bad + 1
    echo "code $&code stayed off the operating point: vref = $&vrc"
  end
  let vin[code] = $tv
  let okv[code] = good
  let code = code + 1
end
* half-step leg at code 32: cphd = 1 should move vin half a step toward a lower code
alter vt5 dc = $&vd
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vcphd dc = $&vd
op
let tmp = 1000*(v(b) - v(a))
set tv = "$&tmp"
setplot const
let vhalf = $tv
* the average step between the first and the last good code
let i0 = 0
while okv[i0] = 0
  let i0 = i0 + 1
end
let i1 = 63
while okv[i1] = 0
  let i1 = i1 - 1
end
let avg = (vin[i1] - vin[i0])/(i1 - i0)
let mask = okv[1,63]*okv[0,62]
* steps next to a point that stayed off are left out (set to the average step)
let steps = (vin[1,63] - vin[0,62])*mask + avg*(1 - mask)
let dnl = steps/avg - 1
let dnlmax = vecmax(abs(dnl))
let smin = vecmin(steps)
let smax = vecmax(steps)
let s3132 = vin[32] - vin[31]
let s3233 = vin[33] - vin[32]
* range from code 0 to 63, extrapolated by the average step where an end code stayed off
let rng = vin[i1] - vin[i0] + avg*(63 - i1 + i0)
let mono = 0
if smin > 0
  let mono = 1
end
let half = (vhalf - vin[32])/avg
let o32 = vin[32]
let v0 = vin[i0]
let v63 = vin[i1]
echo "bad_points = $&bad"
echo "offset32_mv = $&o32"
echo "step_31_32_mv = $&s3132"
echo "step_32_33_mv = $&s3233"
echo "step_mv = $&avg"
echo "step_min_mv = $&smin"
echo "step_max_mv = $&smax"
echo "range_mv = $&rng"
echo "dnl_max = $&dnlmax"
echo "monotonic = $&mono"
echo "half_step = $&half"
echo "first_good_code = $&i0"
echo "last_good_code = $&i1"
echo "vin_first_mv = $&v0"
echo "vin_last_mv = $&v63"
print vin
.endc
.end
