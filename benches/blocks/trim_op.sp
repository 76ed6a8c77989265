Drovane trim check: closed-loop V(B) - V(A) at codes 0, 32 and 63 (operating points)
* ----------------------------------------------------------------------------------------------
* trim_op.sp  Closed-loop offset at the trim code's ends and mid-scale
* ----------------------------------------------------------------------------------------------
* The analog macro with its logic pins as midscale leaves them but for the code, which follows
* the parameter code; alterparam and reset step it through 32, 0 and 63.
.include ../fixture.spice
.include ../../cells/drovane.spice
.param code = 32
Xfix src vdd vref 0 fixture
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone drovane_analog
Bt5    t5      0 V = v(vdd) * floor({code} / 32)
Bt4    t4      0 V = v(vdd) * (floor({code} / 16) - 2 * floor({code} / 32))
Bt3    t3      0 V = v(vdd) * (floor({code} / 8) - 2 * floor({code} / 16))
Bt2    t2      0 V = v(vdd) * (floor({code} / 4) - 2 * floor({code} / 8))
Bt1    t1      0 V = v(vdd) * (floor({code} / 2) - 2 * floor({code} / 4))
Bt0    t0      0 V = v(vdd) * ({code} - 2 * floor({code} / 2))
Bcls   cls     0 V = v(vdd)
Vcph   cph     0 0
Bcrst  crst    0 V = v(vdd)
Vcck   cmp_clk 0 0
Vcen   cmp_en  0 0
Vfast  fast    0 0
Badone adone   0 V = v(vdd)
.nodeset v(vg)={vdd - 1.25} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.88 v(vref)=0.6
.control
op
let d32 = (v(b) - v(a)) * 1000
echo "ba_code32_mv = $&d32"
alterparam code = 0
reset
op
let d0 = (v(b) - v(a)) * 1000
echo "ba_code0_mv = $&d0"
alterparam code = 63
reset
op
let d63 = (v(b) - v(a)) * 1000
echo "ba_code63_mv = $&d63"
echo "vref63 = $&v(vref)"
.endc
.end
