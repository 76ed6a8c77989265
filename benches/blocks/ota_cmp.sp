Drovane OTA block bench: COMPARE gain (Miller branch floated, output unloaded but for 150 fF)
* ----------------------------------------------------------------------------------------------
* ota_cmp.sp  OTA gain in COMPARE
* ----------------------------------------------------------------------------------------------
* The leaf cells are wired as in ota_cal with cph = 1 and cls = 0, except that the input pair's
* gates are driven from the bench: in- = V(A) and in+ = V(A) + vt, where vt holds the output at the
* held vg at DC (a feedback through a 1 GOhm / 1 F low-pass, open above a nanohertz) plus the test
* signal: AC for the gain, and a 0.1 mV step for the output's move in 1 and 2 us. The calibration
* switches' input pins are left on their own nodes (their switches are in the ota_step bench).
* vg is held by a source at the closed-loop value of the corner (as the mirror gates hold it).
.include ota_core.inc
.param vgh = {vdd < 1.7 ? 0.3295 : (vdd > 1.9 ? 0.7853 : 0.5594)}
Vvg vg 0 {vgh}
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vcls cls 0 0
Vcph cph 0 {vdd}
Via vdd vdda 0
Rfb oout fbl 1g
Cfb fbl 0 1
Vst st 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u 0.1m)
Binp inp 0 V = v(a) - (v(fbl) - {vgh}) + v(st)
Binm inm 0 V = v(a)
Xbias ib 0 bias
Xpair inp inm nO nL ns 0 ota_inpair
Xota nL nO ns oout ccp ccn ib 0 vdda 0 ota
Xdac nL nO t5 t4 t3 t2 t1 t0 ib vdda vdda 0 trimdac
Xsw a a b inpx inmx oout vg nO nL ccp ccn cls cph vdda 0 calsw
.control
op
echo "oout_op_v = $&v(oout)"
ac dec 10 1 10meg
let g = db(v(oout))
let g0 = g[0]
let gl = 10^(g0/20)
echo "offset_cmp_gain = $&gl"
echo "offset_cmp_gain_db = $&g0"
let g3 = g0 - 3
meas ac f3db when g=g3 fall=1
meas ac fu_cmp when g=0 fall=1
tran 5n 4u
meas tran o0 find v(oout) at=0.99u
meas tran o1 find v(oout) at=2u
meas tran o2 find v(oout) at=3u
let m1 = (o1 - o0)*1000
let m2 = (o2 - o0)*1000
echo "move_1us_mv = $&m1"
echo "move_2us_mv = $&m2"
let ge1 = m1/0.1
let ge2 = m2/0.1
echo "gain_1us = $&ge1"
echo "gain_2us = $&ge2"
.endc
.end
