* Shared fixture of the OTA block benches (included by each ota_*.sp deck).
* Stand-in for the core (vref_core): node A held at the
* corner's common mode through 200 kohm and 4 pF; V(B) = V(A) - 1.2 (V(vg) - vg0) through a
* 200 kHz pole at 1 Mohm and 0.8 pF; vg loaded by 8 pF of mirror gates; ib a copy of the core
* current into the bias cell that falls as vg rises (6 /V, an estimate of MPb's gm / I).
* Corner by supply: 1.6 V ss_cold, 1.8 V tt, 1.98 V ff_hot.
.param cm  = {vdd < 1.7 ? 1.0 : (vdd > 1.9 ? 0.65 : 0.8)}
.param vg0 = {vdd < 1.7 ? 0.5 : (vdd > 1.9 ? 1.3 : 0.9)}
.param ib0 = {vdd < 1.7 ? 0.10u : (vdd > 1.9 ? 0.15u : 0.12u)}
.param ibk = 6
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vcm acm 0 {cm}
Ra acm a 200k
Ca a 0 4p
Bb bsrc 0 V = v(acm) - 1.2*(v(vg) - {vg0})
Rb bsrc b 1meg
Cb b 0 0.8p
Cvg vg 0 8p
Bib vddr ib I = {ib0}*max(1 - {ibk}*(v(vg) - {vg0}), 0.05)
* comparator coupling capacitor on the OTA output (wire-load of the bench)
Coout oout 0 150f
