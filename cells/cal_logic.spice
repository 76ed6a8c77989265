* ----------------------------------------------------------------------------------------------
* cal_logic.spice  Drovane calibration logic in ngspice through d_cosim
* ----------------------------------------------------------------------------------------------
* The Verilator model build/cal_cosim.so (Makefile.logic) between the analog nets; $ROOT is the
* project's root. Each input is judged against half of v(vdd): a B-source divides it by v(vdd),
* floored at 0.2 V, and the bridge reads 1 above 0.55 and 0 below 0.45; between the two the
* two-state model keeps the last level, a hysteresis of 10 % of vdd for slow edges such as rdy.
* Outputs leave the bridge at 0 or 1 V with 20 ns edges and are scaled to the supply by
* B-sources that return their current to vss, so the logic draws nothing from the analog vdd.
* 1 kohm and 5 fF set each output's impedance. The vectors' bits go MSB first:
*   din  = {tout, pgood, cmp, cal_en, rst_n, clk}
*   dout = {fast, done, cmp_en, cmp_clk, crst, cph, cls, trim[5:0]}
.subckt cal_logic clk rst_n cal_en cmp pgood tout t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en
+ done fast vdd vss

* ---- inputs: normalise to vdd, then to digital
Bn_clk  n_clk  0 V = v(clk,vss)    / max(v(vdd,vss), 0.2)
Bn_rst  n_rst  0 V = v(rst_n,vss)  / max(v(vdd,vss), 0.2)
Bn_cal  n_cal  0 V = v(cal_en,vss) / max(v(vdd,vss), 0.2)
Bn_cmp  n_cmp  0 V = v(cmp,vss)    / max(v(vdd,vss), 0.2)
Bn_pg   n_pg   0 V = v(pgood,vss)  / max(v(vdd,vss), 0.2)
Bn_to   n_to   0 V = v(tout,vss)   / max(v(vdd,vss), 0.2)
Ci_clk  clk    vss 1f
Ci_rst  rst_n  vss 1f
Ci_cal  cal_en vss 1f
Ci_cmp  cmp    vss 1f
Ci_pg   pgood  vss 1f
Ci_to   tout   vss 1f
Aadc [n_to n_pg n_cmp n_cal n_rst n_clk] [d_to d_pg d_cmp d_cal d_rst d_clk] cal_logic_in
.model cal_logic_in adc_bridge in_low=0.45 in_high=0.55 rise_delay=1n fall_delay=1n

* ---- the logic: din = [din_5 .. din_0], dout = [dout_12 .. dout_0]
Alogic [d_to d_pg d_cmp d_cal d_rst d_clk]
+ [d_fast d_done d_cmpen d_cmpclk d_crst d_cph d_cls d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] cal_logic_rtl
.model cal_logic_rtl d_cosim simulation="$ROOT/build/cal_cosim.so" delay=1n

* ---- outputs: 0/1 V with 20 ns edges, scaled to the supply
Adac [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cls d_cph d_crst d_cmpclk d_cmpen d_done d_fast]
+ [a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_cls a_cph a_crst a_cmpclk a_cmpen a_done a_fast]
+ cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20n t_fall=20n

Bo_t5    o_t5    vss V = v(vdd,vss) * v(a_t5)
Bo_t4    o_t4    vss V = v(vdd,vss) * v(a_t4)
Bo_t3    o_t3    vss V = v(vdd,vss) * v(a_t3)
Bo_t2    o_t2    vss V = v(vdd,vss) * v(a_t2)
Bo_t1    o_t1    vss V = v(vdd,vss) * v(a_t1)
Bo_t0    o_t0    vss V = v(vdd,vss) * v(a_t0)
Bo_cls   o_cls   vss V = v(vdd,vss) * v(a_cls)
Bo_cph   o_cph   vss V = v(vdd,vss) * v(a_cph)
Bo_crst  o_crst  vss V = v(vdd,vss) * v(a_crst)
Bo_cclk  o_cclk  vss V = v(vdd,vss) * v(a_cmpclk)
Bo_cen   o_cen   vss V = v(vdd,vss) * v(a_cmpen)
Bo_done  o_done  vss V = v(vdd,vss) * v(a_done)
Bo_fast  o_fast  vss V = v(vdd,vss) * v(a_fast)

Ro_t5    o_t5    t5      1k
Ro_t4    o_t4    t4      1k
Ro_t3    o_t3    t3      1k
Ro_t2    o_t2    t2      1k
Ro_t1    o_t1    t1      1k
Ro_t0    o_t0    t0      1k
Ro_cls   o_cls   cls     1k
Ro_cph   o_cph   cph     1k
Ro_crst  o_crst  crst    1k
Ro_cclk  o_cclk  cmp_clk 1k
Ro_cen   o_cen   cmp_en  1k
Ro_done  o_done  done    1k
Ro_fast  o_fast  fast    1k
Co_t5    t5      vss 5f
Co_t4    t4      vss 5f
Co_t3    t3      vss 5f
Co_t2    t2      vss 5f
Co_t1    t1      vss 5f
Co_t0    t0      vss 5f
Co_cls   cls     vss 5f
Co_cph   cph     vss 5f
Co_crst  crst    vss 5f
Co_cclk  cmp_clk vss 5f
Co_cen   cmp_en  vss 5f
Co_done  done    vss 5f
Co_fast  fast    vss 5f

.ends cal_logic
