* midscale: the analog macro's logic pins tied as the logic leaves them with cal_en low (code 32,
* loop closed, comparator off), for the analog-only benches. Included after the fixture; the
* deck names its instance of drovane_analog with these nets.
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vcls cls 0 {vdd}
Vcph cph 0 0
Vcrst crst 0 0
Vcck cmp_clk 0 0
Vcen cmp_en 0 0
Vfast fast 0 0
Vadone adone 0 {vdd}
