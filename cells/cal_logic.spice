* ----------------------------------------------------------------------------------------------
* cal_logic.spice  Drovane calibration logic in ngspice through d_cosim
* ----------------------------------------------------------------------------------------------
* The Verilator model build/cal_cosim.so (Makefile.logic) behind kit gates on the macro's vdd and
* vss; $ROOT is the project's root. The vectors' bits go MSB first:
*   din  = {tout, pgood, cmp, cal_en, rst_n, clk}
*   dout = {fast, done, cmp_en, cmp_clk, crst, cph, cls, trim[5:0]}
.subckt cal_logic clk rst_n cal_en cmp pgood tout t5 t4 t3 t2 t1 t0 cls cph crst
+ cmp_clk cmp_en done fast vdd vss

* analog inputs, one inverter each
* Each switches at about vdd / 2, and every input is inverted back in the logic's domain. L = 0.5
* um keeps their leakage after done under 1 nA at ff_hot. The clk pin needs no gate here: it
* reaches the logic's own input buffer and, in the analog part, only the clock detector's reset
* switches.
XPi_rst   n_rst    rst_n    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XNi_rst   n_rst    rst_n    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPi_cal   n_cal    cal_en   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XNi_cal   n_cal    cal_en   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPi_cmp   n_cmp    cmp      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XNi_cmp   n_cmp    cmp      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPi_pg    n_pg     pgood    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XNi_pg    n_pg     pgood    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPi_to    n_to     tout     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XNi_to    n_to     tout     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* input bridge
* It reads settled rails and the clk pin only, so its thresholds are fixed, below the least supply at which rdy
* can be high (the core conducts from about 1 V). Between them the two-state model keeps the
* last level.
Aadc [n_to n_pg n_cmp n_cal n_rst clk] [e_to e_pg e_cmp e_cal e_rst d_clk] cal_logic_in
.model cal_logic_in adc_bridge in_low=0.3 in_high=0.6 rise_delay=1n fall_delay=1n
Ai_to     e_to     d_to     cal_logic_inv
Ai_pg     e_pg     d_pg     cal_logic_inv
Ai_cmp    e_cmp    d_cmp    cal_logic_inv
Ai_cal    e_cal    d_cal    cal_logic_inv
Ai_rst    e_rst    d_rst    cal_logic_inv
.model cal_logic_inv d_inverter rise_delay=100p fall_delay=100p

* the logic: din = [din_5 .. din_0], dout = [dout_12 .. dout_0]
Alogic [d_to d_pg d_cmp d_cal d_rst d_clk]
+ [d_fast d_done d_cmpen d_cmpclk d_crst d_cph d_cls d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] cal_logic_rtl
.model cal_logic_rtl d_cosim simulation="$ROOT/build/cal_cosim.so" delay=1n

* output bridge
* It stands for the logic's own supply at the corner's nominal vdd and drives only the gates of
* the inverters below, which draw their current from the macro's vdd. Each output is inverted
* in the logic's domain first. 1 ns edges, as a standard cell's output into a short wire.
Ao_t5     d_t5      e_t5     cal_logic_inv
Ao_t4     d_t4      e_t4     cal_logic_inv
Ao_t3     d_t3      e_t3     cal_logic_inv
Ao_t2     d_t2      e_t2     cal_logic_inv
Ao_t1     d_t1      e_t1     cal_logic_inv
Ao_t0     d_t0      e_t0     cal_logic_inv
Ao_cls    d_cls     e_cls    cal_logic_inv
Ao_cph    d_cph     e_cph    cal_logic_inv
Ao_crst   d_crst    e_crst   cal_logic_inv
Ao_cclk   d_cmpclk  e_cclk   cal_logic_inv
Ao_cen    d_cmpen   e_cen    cal_logic_inv
Ao_done   d_done    e_done   cal_logic_inv
Ao_fast   d_fast    e_fast   cal_logic_inv
Adac [e_t5 e_t4 e_t3 e_t2 e_t1 e_t0 e_cls
+ e_cph e_crst e_cclk e_cen e_done e_fast]
+ [a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_cls
+ a_cph a_crst a_cclk a_cen a_done a_fast] cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n

* output drivers, one inverter each
* L = 8 um slows the edges on the switches' gates to 11 to 16 ns rising and 5 to 6 ns falling at
* ff_hot (10 to 90 %, cal). The calsw and comparator switches were sized with 20 ns ramps: with
* minimum inverters (0.4 ns edges) the search at ff_hot ended one code higher, at 1.12 mV.
XPo_t5    t5       a_t5     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_t5    t5       a_t5     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_t4    t4       a_t4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_t4    t4       a_t4     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_t3    t3       a_t3     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_t3    t3       a_t3     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_t2    t2       a_t2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_t2    t2       a_t2     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_t1    t1       a_t1     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_t1    t1       a_t1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_t0    t0       a_t0     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_t0    t0       a_t0     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_cls   cls      a_cls    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_cls   cls      a_cls    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_cph   cph      a_cph    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_cph   cph      a_cph    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_crst  crst     a_crst   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_crst  crst     a_crst   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_cclk  cmp_clk  a_cclk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_cclk  cmp_clk  a_cclk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_cen   cmp_en   a_cen    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_cen   cmp_en   a_cen    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_done  done     a_done   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_done  done     a_done   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPo_fast  fast     a_fast   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo_fast  fast     a_fast   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated
* The outputs run across the macro to their blocks.
Cw_t5     t5       vss 10f
Cw_t4     t4       vss 10f
Cw_t3     t3       vss 10f
Cw_t2     t2       vss 10f
Cw_t1     t1       vss 10f
Cw_t0     t0       vss 10f
Cw_cls    cls      vss 10f
Cw_cph    cph      vss 10f
Cw_crst   crst     vss 10f
Cw_cclk   cmp_clk  vss 10f
Cw_cen    cmp_en   vss 10f
Cw_done   done     vss 10f
Cw_fast   fast     vss 10f
.ends cal_logic
