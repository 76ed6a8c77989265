Drovane startup_false: the macro leaves the false state of the plan's second review (case 1)
* ----------------------------------------------------------------------------------------------
* startup_false.sp  Escape from the false state
* ----------------------------------------------------------------------------------------------
* Analog only, trim at mid-scale, supply already at {vdd}. The run starts where the plan's
* second review found a stable false state: the resistors carry the whole branch current at
* about 45 % of nominal (A = B = C = 0.53 V, VREF = 0.27 V), P1 and P2 off, rdy high and the
* start-up released (st low). The start-up senses the drop across R1, which is zero there, so it
* must re-arm and bring the core to its operating point. A second run of the same circuit from a
* forced start gives the reference value. escaped = 1 when VREF ends within 1 % of it with the
* core conducting (the drop across R1 over 60 mV), else 0.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.param force = 0
Xfix src vdd vref 0 fixture tr=1n
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ vdd 0 0 0 0 0 tp drovane_analog
.include midscale.spice
* the forced sink ends on a 1 us ramp whose corners are time points, as in startup
Vfg fgate 0 pwl(0 1 20u 1 21u 0)
Bforce vg 0 I = {force} * 2u * v(fgate)
.ic v(a)=0.53 v(b)=0.53 v(xdut.xcore.c)=0.53 v(vref)=0.27 v(vg)={vdd - 1.05}
+ v(xdut.xcore.st)=0 v(rdy)={vdd} v(vdd)={vdd} v(src)={vdd}
.save v(vref) v(b) v(xdut.xcore.c) v(xdut.xcore.st)
.control
* The step is bounded at 2 us (ngspice bounds it at the print step, 0.2 us, by default): the
* truncation control sets the steps of every edge; 0.2 us took several times the time points for
* the same figures (note "The benches saved every device current").
tran 0.2u 250u 0 2u uic
meas tran vf avg v(vref) from = 240u to = 250u
meas tran st_max max v(xdut.xcore.st) from = 0 to = 100u
let dbc = v(b) - v(xdut.xcore.c)
meas tran bc avg dbc from = 240u to = 250u
alterparam force = 1
reset
tran 0.2u 250u 0 2u uic
meas tran vf_forced avg v(vref) from = 240u to = 250u
let vnat = tran1.vf
let bcn = tran1.bc
let escaped = 0
if bcn > 0.06
  if abs(vnat - vf_forced) < 0.01 * vf_forced
    let escaped = 1
  end
end
echo "escaped = $&escaped"
echo "vref_from_false_v = $&vnat"
echo "vref_forced_v = $&vf_forced"
.endc
.end
