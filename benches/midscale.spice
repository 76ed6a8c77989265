* ----------------------------------------------------------------------------------------------
* midscale.spice  Logic pins as the logic leaves them with cal_en low
* ----------------------------------------------------------------------------------------------
* Code 32, loop closed, comparator off and reset, bias filter in, VREF released. The high pins
* follow the macro's supply pin, as the logic's outputs do, so that a bench that moves the
* supply does not leave them below it. Included after the fixture by the analog-only benches.
Bt5    t5      0 V = v(vdd)
Vt4    t4      0 0
Vt3    t3      0 0
Vt2    t2      0 0
Vt1    t1      0 0
Vt0    t0      0 0
Bcls   cls     0 V = v(vdd)
Vcph   cph     0 0
Bcrst  crst    0 V = v(vdd)
Vcck   cmp_clk 0 0
Vcen   cmp_en  0 0
Vfast  fast    0 0
Badone adone   0 V = v(vdd)
