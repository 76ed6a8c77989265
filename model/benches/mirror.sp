Drovane model: core mirror ratios against current, drain voltage and temperature
* ----------------------------------------------------------------------------------------------
* mirror.sp  MP1, MP2, MP3 and MPb over gate voltage and temperature
* ----------------------------------------------------------------------------------------------
* Four copies on one gate net, with A and B together at va +- 0.15 V and VREF at vr +- 0.05 V, so the
* model can read each ratio at the drain voltages it solves for. done high: VREF released.
* The gate is swept from 1.5 to 1.0 V below vdd.
Vdd  vdd  0 {vdd}
Vg   vg   vdd -1.25
Vib  ib   0 0.45
Xm1 vg a1 b1 r1 ib vdd vdd 0 vref_mirror
Xm2 vg a2 b2 r2 ib vdd vdd 0 vref_mirror
Xm3 vg a3 b3 r3 ib vdd vdd 0 vref_mirror
Xm4 vg a4 b4 r4 ib vdd vdd 0 vref_mirror
Va1 a1 0 {va - 0.15}
Vb1 b1 0 {va - 0.15}
Vr1 r1 0 {vr - 0.05}
Va2 a2 0 {va + 0.15}
Vb2 b2 0 {va + 0.15}
Vr2 r2 0 {vr - 0.05}
Va3 a3 0 {va - 0.15}
Vb3 b3 0 {va - 0.15}
Vr3 r3 0 {vr + 0.05}
Va4 a4 0 {va + 0.15}
Vb4 b4 0 {va + 0.15}
Vr4 r4 0 {vr + 0.05}
.control
dc vg -1.5 -1.0 2m temp 0 70 10
wrdata mirror.txt v(vg) i(va1) i(vb1) i(vr1) i(va2) i(vb2) i(vr2) i(va3) i(vb3) i(vr3) i(va4) i(vb4) i(vr4) i(vib)
.endc
.end
