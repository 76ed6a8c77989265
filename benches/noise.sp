Drovane noise: output noise density at VREF from .noise, mid-scale code, closed loop
* ----------------------------------------------------------------------------------------------
* noise.sp  Output noise density at VREF
* ----------------------------------------------------------------------------------------------
* ngspice gives res_xhigh_po bodies no thermal noise (only their heads), so each resistor's
* 4kT/R is injected here as a noise current across it: an auxiliary resistor of the same value
* to ground makes sqrt(4kTR) open-circuit, and a VCCS of 1/R turns it into sqrt(4kT/R) across the
* string. The auxiliary values are the nominal string values (R1's bulk 0.90 Mohm from r1t to C,
* its offset piece and tapped section 0.107 Mohm from B to r1t, R3a and R3b 5.8, R4 2.0 Mohm); at
* the res corners the real bodies are 15 % higher or lower, so the injected noise is
* off by about 7 % there. .noise runs with the sparse solver (KLU breaks it here).
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.options sparse
Xfix src vdd vref 0 fixture
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ vdd 0 0 0 0 0 tp drovane_analog
.include midscale.spice
* node guesses from each corner's settled power-up, as in the loop bench
.param dno = {vdd < 1.7 ? 0.64 : (vdd > 1.9 ? 0.38 : 0.52)}
.param dnl = {vdd < 1.7 ? 0.65 : (vdd > 1.9 ? 0.41 : 0.55)}
.param dvg = {vdd < 1.7 ? 1.27 : (vdd > 1.9 ? 1.19 : 1.25)}
.nodeset v(vg)={vdd - dvg} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.9 v(vref)=0.6
+ v(xdut.no)={vdd - dno} v(xdut.xota.nl)={vdd - dnl}
* a dummy input for .noise (the output noise is what is judged)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
Rn1  n1  0 0.90meg
Gn1  xdut.xcore.r1t xdut.xcore.c n1 0 {1/0.90meg}
Rn1s n1s 0 0.107meg
Gn1s b xdut.xcore.r1t n1s 0 {1/0.107meg}
Rn3a n3a 0 5.8meg
Gn3a a 0 n3a 0 {1/5.8meg}
Rn3b n3b 0 5.8meg
Gn3b b 0 n3b 0 {1/5.8meg}
Rn4  n4  0 2.0meg
Gn4  vref 0 n4 0 {1/2.0meg}
.control
op
let dbc = v(b) - v(xdut.xcore.c)
let vref_op = v(vref)
let core_ok = 0
if dbc > 0.06
  if vref_op > 0.1
    if vref_op < 1.2
      let core_ok = 1
    end
  end
end
echo "core_ok = $&core_ok"
if core_ok > 0
  noise v(vref) vnin lin 1 1k 1k
  let vn_1k_uv = onoise_spectrum * 1e6
  echo "vn_1k_uv = $&vn_1k_uv"
  noise v(vref) vnin lin 1 100 100
  let vn_100_uv = onoise_spectrum * 1e6
  echo "vn_100_uv = $&vn_100_uv"
end
.endc
.end
