Segment shares of the production trim's tapped section, ideal sources at its ends
* ----------------------------------------------------------------------------------------------
* ptrim_res_share.sp
* Tapped section of R1 alone, each segment's share of the section
* ----------------------------------------------------------------------------------------------

* B at tt, and r1t 13 mV below it: R1's current across the section and the offset piece
.param vb    = 0.995
.param vr1t  = 0.982

Xres r1t t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss ptrim_res
Vss   vss   0     0
Vb    t63   vss   {vb}
Vr1t  r1t   vss   {vr1t}

.control
op

* String voltages, r1t then t0 to t63
let node = vector(65)
let node[0] = v(r1t)
let k = 0
while k < 64
  let node[k + 1] = v(t{$&k})
  let k = k + 1
end

* Drawn lengths of S1 to S63 in the schematic, and their resistances by the kit's card
* (2000 ohm/sq over l - 0.0592 um by 1.354 um, two heads of 68.1 ohm)
compose drawn values 0.880 0.885 0.885 0.890 0.890 0.895 0.895
+ 0.900 0.905 0.905 0.910 0.910 0.915 0.915 0.920
+ 0.925 0.925 0.930 0.930 0.935 0.935 0.940 0.945
+ 0.945 0.950 0.950 0.955 0.960 0.960 0.965 0.965
+ 0.970 0.975 0.975 0.980 0.985 0.985 0.990 0.990
+ 0.995 1.000 1.000 1.005 1.010 1.010 1.015 1.020
+ 1.020 1.025 1.030 1.030 1.035 1.040 1.040 1.045
+ 1.050 1.055 1.055 1.060 1.065 1.065 1.070 1.075
let design = 2000 * (drawn - 0.0592) / 1.354 + 2 * 188.2 / 2.764
let design = design / (mean(design) * length(design))

* Each segment's share of V(t63, t0) against its design share
let share = (node[2,64] - node[1,63]) / (node[64] - node[1])
let share_err_pct = 100 * vecmax(abs(share / design - 1))
echo "share_err_pct = $&share_err_pct"
.endc
.end
