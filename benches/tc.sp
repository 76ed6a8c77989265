Drovane tc: calibrate at 27 C with the logic, hold the code on an analog-only copy, 0 to 70 C
* ----------------------------------------------------------------------------------------------
* tc.sp  VREF over 0 to 70 C with the calibrated code held
* ----------------------------------------------------------------------------------------------
* The first instance (the macro with its logic) powers up and calibrates at 27 C at the corner's
* supply; the code it reaches is read off its trim nets and set on a second, analog-only instance
* (its own fixture). At 0 to 70 C in steps of 10 C (and 27 C) the copy powers up from rest for
* 250 us with that code, and VREF is its mean over the last 10 us. A point counts only with a
* conducting core (the drop across R1 over 60 mV) and VREF between 0.1 and 1.2 V; the figure is
* printed only when every point counts. Without mismatch the two instances are the same circuit,
* so the code fits the copy. One logic instance only: d_cosim keeps state across a reset and
* between instances (note "logic: d_cosim outputs stuck low after an ngspice `reset`").
* tc_ppm = (max - min) / (VREF(27 C) x 70 K), the box method.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
Vclk clk 0 pulse(0 {vdd} 1u 20n 20n 0.98u 2u)
.csparam vddc = {vdd}
Xfix src vdd vref 0 fixture
Xcal vdd 0 clk src c5 c4 c3 c2 c1 c0 vref done drovane
Xfix2 src2 vdd2 vref2 0 fixture
Xdut vdd2 0 vref2 vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ d5 d4 d3 d2 d1 d0 tp drovane_analog
* production trim: code pcode on both instances' static pins at their supply's level (32 unless
* a run sets it, as the trim's records do)
.param pcode = 32
Vpc pc 0 {pcode}
Bc5 c5 0 V = v(vdd) * (floor((v(pc) + 0.5) / 32) - 2 * floor((v(pc) + 0.5) / 64))
Bc4 c4 0 V = v(vdd) * (floor((v(pc) + 0.5) / 16) - 2 * floor((v(pc) + 0.5) / 32))
Bc3 c3 0 V = v(vdd) * (floor((v(pc) + 0.5) / 8) - 2 * floor((v(pc) + 0.5) / 16))
Bc2 c2 0 V = v(vdd) * (floor((v(pc) + 0.5) / 4) - 2 * floor((v(pc) + 0.5) / 8))
Bc1 c1 0 V = v(vdd) * (floor((v(pc) + 0.5) / 2) - 2 * floor((v(pc) + 0.5) / 4))
Bc0 c0 0 V = v(vdd) * (floor(v(pc) + 0.5) - 2 * floor((v(pc) + 0.5) / 2))
Bd5 d5 0 V = v(vdd2) * (floor((v(pc) + 0.5) / 32) - 2 * floor((v(pc) + 0.5) / 64))
Bd4 d4 0 V = v(vdd2) * (floor((v(pc) + 0.5) / 16) - 2 * floor((v(pc) + 0.5) / 32))
Bd3 d3 0 V = v(vdd2) * (floor((v(pc) + 0.5) / 8) - 2 * floor((v(pc) + 0.5) / 16))
Bd2 d2 0 V = v(vdd2) * (floor((v(pc) + 0.5) / 4) - 2 * floor((v(pc) + 0.5) / 8))
Bd1 d1 0 V = v(vdd2) * (floor((v(pc) + 0.5) / 2) - 2 * floor((v(pc) + 0.5) / 4))
Bd0 d0 0 V = v(vdd2) * (floor(v(pc) + 0.5) - 2 * floor((v(pc) + 0.5) / 2))
* the analog copy's logic pins; the code pins are set to the calibrated code below
Vt5    t5      0 {vdd}
Vt4    t4      0 0
Vt3    t3      0 0
Vt2    t2      0 0
Vt1    t1      0 0
Vt0    t0      0 0
Vcls   cls     0 {vdd}
Vcph   cph     0 0
Vcrst  crst    0 0
Vcck   cmp_clk 0 0
Vcen   cmp_en  0 0
Vfast  fast    0 0
Vadone adone   0 {vdd}
* node guesses for the analog copy's operating points, as in the loop bench
.param dno = {vdd < 1.7 ? 0.64 : (vdd > 1.9 ? 0.38 : 0.52)}
.param dnl = {vdd < 1.7 ? 0.65 : (vdd > 1.9 ? 0.41 : 0.55)}
.param dvg = {vdd < 1.7 ? 1.27 : (vdd > 1.9 ? 1.19 : 1.25)}
.nodeset v(vg)={vdd - dvg} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.9 v(vref2)=0.6
+ v(xdut.no)={vdd - dno} v(xdut.xota.nl)={vdd - dnl}
.options method=gear
.save v(done) v(xcal.t5) v(xcal.t4) v(xcal.t3) v(xcal.t2) v(xcal.t1) v(xcal.t0) v(vdd)
+ v(b) v(xdut.xcore.c) v(vref2)
.control
option temp = 27
* the calibrating instance's clock stops low after done, as in cal (pulse k rises at 1 + 2 k us)
stop when v(done) gt 0.8 when time gt 10u
tran 250n 300u uic
let t_s = time[length(time) - 1]
if t_s < 299u
  let npl = floor((t_s - 1u) / 2u) + 1
  alter @vclk[pulse] = [ 0 $&vddc 1u 20n 20n 0.98u 2u $&npl ]
  delete all
  resume
end
let t_done = -1
meas tran t_done when v(done) = 0.8 rise = 1
if t_done > 0
  meas tran vdd_end avg v(vdd) from = 290u to = 300u
  let code = 0
  foreach b 5 4 3 2 1 0
    meas tran tb avg v(xcal.t$b) from = 290u to = 300u
    if tb > vdd_end / 2
      let code = code + 2^$b
      let vbit = vdd_end
    else
      let vbit = 0
    end
    alter @vt$b[dc] = $&vbit
  end
  echo "code = $&code"
  * Each temperature is a power-up of the analog copy from rest, 250 us long, with the code
  * held: its operating points alone did not converge at 0 C at tt and ran away at ss_cold. Results
  * are kept in shell variables, since each run opens a new plot. A point where the core does not
  * conduct or VREF lies outside 0.1 to 1.2 V voids the figure. The clock is held low in these
  * runs: the calibrating instance is idle there, and its clock edges alone would cost most of
  * each run's time; its first edge is set a second away, since a pulse held at 0 V still
  * places a time point at each of its corners. The step is bounded at 2 us, as in startup.
  alter @vclk[pulse] = [ 0 0 1 20n 20n 1 2 ]
  set ok = 1
  set vmax = 0
  set vmin = 10
  set v27 = 0
  foreach tk 0 10 20 27 30 40 50 60 70
    set got = 0
    option temp = $tk
    tran 0.5u 250u 0 2u uic
    let dbc = v(b) - v(xdut.xcore.c)
    meas tran bcx avg dbc from = 240u to = 250u
    meas tran vr avg v(vref2) from = 240u to = 250u
    if bcx > 0.06
      if vr > 0.1
        if vr < 1.2
          set got = 1
          set vnow = "$&vr"
        end
      end
    end
    if $got = 0
      set ok = 0
      echo "no valid point at $tk C"
    else
      if $vnow > $vmax
        set vmax = $vnow
      end
      if $vnow < $vmin
        set vmin = $vnow
      end
      if $tk = 27
        set v27 = $vnow
      end
      echo "vref_at_$tk = $vnow"
    end
  end
  if $ok > 0
    let tc_ppm = ($vmax - $vmin) / ($v27 * 70) * 1e6
    echo "tc_ppm = $&tc_ppm"
    echo "vref27_v = $v27"
  end
end
.endc
.end
