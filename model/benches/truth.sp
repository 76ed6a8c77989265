Drovane model: the transistors' VREF over temperature at mid-scale code
* ----------------------------------------------------------------------------------------------
* truth.sp  Whole analog macro, code 32, 0 to 70 C
* ----------------------------------------------------------------------------------------------
* The analog macro in the benches' fixture with the logic pins as cal_en low leaves them, node
* guesses as in the loop bench, one operating point a temperature. A point counts only with the
* core conducting (V(B) - V(C) over 60 mV), VREF within 0.1 to 1.2 V and the start-up released:
* its hysteresis gives a second solution with rdy low, some 0.1 mV off in VREF. Where the
* operating point misses that state, a 250 us power-up from rest stands in.
Xfix src vdd vref 0 fixture
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ vdd 0 0 0 0 0 tp drovane_analog
.param dno = {vdd < 1.7 ? 0.64 : (vdd > 1.9 ? 0.38 : 0.52)}
.param dnl = {vdd < 1.7 ? 0.65 : (vdd > 1.9 ? 0.41 : 0.55)}
.param dvg = {vdd < 1.7 ? 1.27 : (vdd > 1.9 ? 1.19 : 1.25)}
.nodeset v(vg)={vdd - dvg} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.9 v(vref)=0.6
+ v(xdut.no)={vdd - dno} v(xdut.xota.nl)={vdd - dnl} v(rdy)={vdd}
.control
foreach tk 0 10 20 27 30 40 50 60 70
  option temp = $tk
  op
  let vbc = v(b) - v(xdut.xcore.c)
  let vab = v(b) - v(a)
  let rdyhigh = v(rdy) / v(vdd)
  set how = op
  * an operating point that missed the conducting state: a power-up from rest instead, as tc
  if vbc < 0.06 or rdyhigh < 0.9
    destroy all
    tran 0.5u 250u uic
    let vbcw = v(b) - v(xdut.xcore.c)
    let vabw = v(b) - v(a)
    let rdyw = v(rdy) / v(vdd)
    meas tran vr avg v(vref) from = 240u to = 250u
    meas tran va avg v(a) from = 240u to = 250u
    meas tran vab avg vabw from = 240u to = 250u
    meas tran vbc avg vbcw from = 240u to = 250u
    meas tran vgg avg v(vg) from = 240u to = 250u
    meas tran rdyhigh avg rdyw from = 240u to = 250u
    set how = tran
    echo "truth $tk $&vr $&va $&vab $&vbc $&vgg $&rdyhigh"
  else
    echo "truth $tk $&v(vref) $&v(a) $&vab $&vbc $&v(vg) $&rdyhigh"
  end
  echo "truth_by $tk $how"
  destroy all
end
.endc
.end
