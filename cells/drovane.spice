* ----------------------------------------------------------------------------------------------
* drovane.spice  Drovane top cell and its analog part
* ----------------------------------------------------------------------------------------------
* Wires the parents and runs the logic through d_cosim. The sign chain, end to end:
*  - B, and with it the production trim's tap tp on R1 below B, rises faster than A with the core
*    current, and a higher vg lowers the current, so tp drives in+ and A in-, and the OTA output
*    drives vg through the cls switch (negative feedback).
*  - In COMPARE in+ moves to A and in- to the tap below A, so the OTA output moves from the held
*    vg by its gain times the offset less the tap's half step.
*  - The comparator's in is the OTA output and its ref the held vg: q = 1 when the output rose
*    since the comparator's reset.
*  - A higher trim code moves the output down, so the search keeps a bit on q = 1.
* ptrim5 to ptrim0 are the production trim's static code (vdd logic, from the PMIC's fuses): code
* 32 is the nominal, and each code up raises VREF by about 0.09 %. The deck includes the trim's
* view (cells/ptrim.spice or its reduced view).
.include vref_core.spice
.include ota_cal.spice
.include cal_logic.spice
.include clock_detector.spice

* Analog part
* vgo is the OTA side of the vg net (after the cls switch) and vg the mirror side. The top joins
* them; the loop bench puts its probe between them.
.subckt drovane_analog vdd vss vref vgo vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en
+ q rdy fast pgood done p5 p4 p3 p2 p1 p0 tp
Xcore vg a ap b tp vref ib rdy no done p5 p4 p3 p2 p1 p0 vdd vss vref_core
Xota  a ap tp vgo ib oout no cls cph t5 t4 t3 t2 t1 t0 fast rdy vdd vss ota_cal
Xcmp  oout vg crst cmp_clk cmp_en q vdd vss comparator
Xsg   a ib cmp_en pgood vdd vss supply_good
.ends drovane_analog

* Macro
.subckt drovane vdd vss clk cal_en ptrim5 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 vref done
Xan  vdd vss vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood done
+ ptrim5 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 tp drovane_analog
Xlog clk rdy cal_en q pgood tout t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en done fast vdd
+ vss cal_logic
Xdet clk rdy done vg tout vdd vss clock_detector
.ends drovane
