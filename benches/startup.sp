Drovane startup: the self-biased core and bias start and VREF settles, supply ramp of {tramp}
* ----------------------------------------------------------------------------------------------
* startup.sp  Power-up of the core and VREF
* ----------------------------------------------------------------------------------------------
* Analog only, trim at mid-scale (as the logic leaves it with cal_en low). The same circuit runs
* twice, keeping its mismatch (alterparam and reset): first with a forced start (a 2 uA sink on
* vg until the supply has ramped, which makes the core conduct whatever the start-up does), then
* with a natural start from zero. started = 1 when the natural start ends within 1 % of the
* forced one with the core conducting (the drop across R1 over 60 mV), else 0; t_start_us counts
* from the source reaching 1.6 V to VREF within 1 % of its final value. On a rising supply VREF
* rides high (about 27 mV at tt on the 1 ms ramp; the OTA drives the Miller capacitor at the
* ramp's slope), so it settles only after the ramp ends. VREF is released from the start here and
* peaks near 1.7 V at tt before the loop takes over; in the macro the logic holds it until done.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.param force = 1
.param t16 = {tramp * min(1, 1.6 / vdd)}
* values for the control section
.csparam tend = {tramp + 300u}
.csparam t16c = {tramp * min(1, 1.6 / vdd)}
.csparam tmx = {tramp > 100u ? 1u : 0.2u}
Xfix src vdd vref 0 fixture tr={tramp}
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ d5 d4 d3 d2 d1 d0 tp drovane_analog
* production trim: code pcode on the static pins at the supply's level (32 unless a run sets it)
.param pcode = 32
Vpc pc 0 {pcode}
Bd5 d5 0 V = v(vdd) * (floor((v(pc) + 0.5) / 32) - 2 * floor((v(pc) + 0.5) / 64))
Bd4 d4 0 V = v(vdd) * (floor((v(pc) + 0.5) / 16) - 2 * floor((v(pc) + 0.5) / 32))
Bd3 d3 0 V = v(vdd) * (floor((v(pc) + 0.5) / 8) - 2 * floor((v(pc) + 0.5) / 16))
Bd2 d2 0 V = v(vdd) * (floor((v(pc) + 0.5) / 4) - 2 * floor((v(pc) + 0.5) / 8))
Bd1 d1 0 V = v(vdd) * (floor((v(pc) + 0.5) / 2) - 2 * floor((v(pc) + 0.5) / 4))
Bd0 d0 0 V = v(vdd) * (floor(v(pc) + 0.5) - 2 * floor((v(pc) + 0.5) / 2))
.include midscale.spice
* The forced sink grows with the pin from 0.5 to 1.5 V: a full 2 uA from a supply of a few mV
* drove vg below ground and took the simulator down to nanosecond steps for hundreds of us. It
* ends on a 1 us ramp whose corners are time points.
Vfg fgate 0 pwl(0 1 {tramp + 20u} 1 {tramp + 21u} 0)
Bforce vg 0 I = {force} * 2u * v(fgate) * max(0, min(1, v(vdd) - 0.5))
.save v(vref) v(b) v(xdut.xcore.c) v(vdd) v(vg) v(rdy)
.control
* The step is bounded at 0.2 us on the 10 us ramp: with a bound of 2 us the forced reference run
* ended dead in one sample at ss_cold and one at tt (note "The benches saved every device
* current"). On the 1 ms ramp it is bounded at 1 us, where the 30 samples gave the figures of a
* 0.2 us bound (note "CI took 478 CPU-minutes against its aim of 150").
tran 0.2u $&tend 0 $&tmx uic
let t1 = tend - 10u
meas tran vf_forced avg v(vref) from = t1 to = tend
alterparam force = 0
reset
tran 0.2u $&tend 0 $&tmx uic
let t1 = tend - 10u
meas tran vf avg v(vref) from = t1 to = tend
let dbc = v(b) - v(xdut.xcore.c)
meas tran bc avg dbc from = t1 to = tend
let vff = tran1.vf_forced
let started = 0
if bc > 0.06
  if abs(vf - vff) < 0.01 * vff
    let started = 1
  end
end
echo "started = $&started"
echo "vref_forced_v = $&vff"
echo "vref_natural_v = $&vf"
if started > 0
  let hi = vf * 1.01
  let lo = vf * 0.99
  let t_hi = 0
  let t_lo = 0
  meas tran t_hi when v(vref) = hi cross = last
  meas tran t_lo when v(vref) = lo cross = last
  let t_s = t_hi
  if t_lo > t_s
    let t_s = t_lo
  end
  let t_start_us = (t_s - t16c) * 1e6
  echo "t_start_us = $&t_start_us"
end
.endc
.end
