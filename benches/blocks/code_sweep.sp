Drovane code sweep: closed-loop offset against the trim code in one mismatch sample
* ----------------------------------------------------------------------------------------------
* code_sweep.sp  Closed-loop offset at each trim code, one sample
* ----------------------------------------------------------------------------------------------
* The analog macro powers up at each code from 22 to 42 in turn, with the mismatch of the run
* kept across alterparam and reset, and V(B) - V(A) is read after 250 us. The code with the
* smallest offset is the one that the search should reach in the same sample.
.include ../fixture.spice
.include ../../cells/drovane.spice
.param code = 32
Xfix src vdd vref 0 fixture tr=10u
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ drovane_analog

* code from the parameter; loop closed, comparator off, VREF released
Vt5 t5 0 {vdd * floor(code / 32)}
Vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
Vcls  cls     0 {vdd}
Vcph  cph     0 0
Vcrst crst    0 {vdd}
Vcck  cmp_clk 0 0
Vcen  cmp_en  0 0
Vfast fast    0 0
Vdone adone   0 {vdd}

.save v(a) v(b)
.control
set bmin = 1e9
set best = -1
foreach c 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42
  alterparam code = $c
  reset
  tran 0.5u 250u uic
  let dba = v(b) - v(a)
  meas tran ba avg dba from = 240u to = 250u
  let ba_mv = ba * 1000
  let aba = abs(ba_mv)
  echo "sweep code $c offset_mv $&ba_mv"
  if aba < $bmin
    set bmin = "$&aba"
    set best = $c
  end
end
echo "best_code = $best"
echo "best_abs_mv = $bmin"
.endc
.end
