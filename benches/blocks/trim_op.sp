Drovane trim check: closed-loop V(B) - V(A) at codes 0, 32 and 63 (operating points)
.include ../fixture.spice
.include ../../cells/drovane.spice
Xfix src vdd vref 0 fixture
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone drovane_analog
.include ../midscale.spice
.nodeset v(vg)={vdd - 1.25} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.88 v(vref)=0.6
.control
op
let d32 = (v(b) - v(a)) * 1000
echo "ba_code32_mv = $&d32"
alter @vt5[dc] = 0
op
let d0 = (v(b) - v(a)) * 1000
echo "ba_code0_mv = $&d0"
alter @vt5[dc] = $&v(vdd)
alter @vt4[dc] = $&v(vdd)
alter @vt3[dc] = $&v(vdd)
alter @vt2[dc] = $&v(vdd)
alter @vt1[dc] = $&v(vdd)
alter @vt0[dc] = $&v(vdd)
op
let d63 = (v(b) - v(a)) * 1000
echo "ba_code63_mv = $&d63"
echo "vref63 = $&v(vref)"
.endc
.end
