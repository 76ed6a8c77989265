* comparator block bench: AC-coupled StrongARM, decisions, decision time, offset, currents
* ----------------------------------------------------------------------------------------------
* comparator.sp  AC-coupled StrongARM decisions and offset
* ----------------------------------------------------------------------------------------------
* Three runs share one circuit; parameters pick the run (alterparam + reset):
*  1. table (ktab = 1), at each ref level 0.5, 0.9, 1.3 V where vdd allows (in has at least
*     20 mV of room below vdd - 0.3 V): 12 cases of 10 us, as in one calibration bit (REFRESH
*     2 clocks, COMPARE 3 clocks): crst high 0.2 to 4.2 us, in steps by dv at 4.5 us, clk strobes
*     at 6 and 8 us (high 1 us), q read at 7.5 and 9.5 us. dv = +2, -2, +20, -20 mV, +big, -2,
*     -big, +2 mV, +full, -2, -full, +2 mV: big = 500 mV clipped to the OTA's swing
*     (0.3 V to vdd - 0.3 V), full = to the end of that swing; each 2 mV case after a large
*     move of the other sign checks for memory.
*  2. offset staircase (kst = 1) at ref 0.9 V: one crst, then dv from -15 to +15 mV in 0.5 mV
*     steps between strobes, a strobe every 2 us; the offset is the step where q first reads 1.
*  3. idle (en falls at 2 us, clk = crst = 0): supply current averaged over 20 to 40 us, q level.
* Figures: ok, n_right, n_right_big, n_cases, t_dec_ns (worst of the 2 mV cases, from the
* internal strobe clki at vdd/2 to |op - om| at vdd/2; the pin's 20 ns edge adds its own delay),
* i_cal_ua (average over the ref 0.9 V table run), os_mv, os_flips, iq_off_na, q_off.

.param lvl=0.9 ktab=1 kst=0 ten=1
.param fullp={vdd-0.3-lvl} fulln={lvl-0.3}
.param bigp={min(0.5, vdd-0.3-lvl)} bign={min(0.5, lvl-0.3)}

Vdd vdd 0 {vdd}
Vref ref 0 {lvl}
* in = ref + ktab * table + kst * staircase
Etab in mid vtab 0 {ktab}
Est mid ref vst 0 {kst}
Vtab vtab 0 PWL(0 0 4.5u 0 4.6u 2m 10.3u 2m 10.4u 0 14.5u 0 14.6u -2m 20.3u -2m 20.4u 0 24.5u 0
+ 24.6u 20m 30.3u 20m 30.4u 0 34.5u 0 34.6u -20m 40.3u -20m 40.4u 0 44.5u 0 44.6u {bigp}
+ 50.3u {bigp} 50.4u 0 54.5u 0 54.6u -2m 60.3u -2m 60.4u 0 64.5u 0 64.6u {-bign} 70.3u {-bign}
+ 70.4u 0 74.5u 0 74.6u 2m 80.3u 2m 80.4u 0 84.5u 0 84.6u {fullp} 90.3u {fullp} 90.4u 0 94.5u 0
+ 94.6u -2m 100.3u -2m 100.4u 0 104.5u 0 104.6u {-fulln} 110.3u {-fulln} 110.4u 0 114.5u 0
+ 114.6u 2m)
Vst vst 0 PWL(0 0 4.5u 0 4.6u -15m 7.5u -15m 7.6u -14.5m 9.5u -14.5m 9.6u -14m 11.5u -14m 11.6u
+ -13.5m 13.5u -13.5m 13.6u -13m 15.5u -13m 15.6u -12.5m 17.5u -12.5m 17.6u -12m 19.5u -12m
+ 19.6u -11.5m 21.5u -11.5m 21.6u -11m 23.5u -11m 23.6u -10.5m 25.5u -10.5m 25.6u -10m 27.5u
+ -10m 27.6u -9.5m 29.5u -9.5m 29.6u -9m 31.5u -9m 31.6u -8.5m 33.5u -8.5m 33.6u -8m 35.5u -8m
+ 35.6u -7.5m 37.5u -7.5m 37.6u -7m 39.5u -7m 39.6u -6.5m 41.5u -6.5m 41.6u -6m 43.5u -6m 43.6u
+ -5.5m 45.5u -5.5m 45.6u -5m 47.5u -5m 47.6u -4.5m 49.5u -4.5m 49.6u -4m 51.5u -4m 51.6u -3.5m
+ 53.5u -3.5m 53.6u -3m 55.5u -3m 55.6u -2.5m 57.5u -2.5m 57.6u -2m 59.5u -2m 59.6u -1.5m 61.5u
+ -1.5m 61.6u -1m 63.5u -1m 63.6u -0.5m 65.5u -0.5m 65.6u 0m 67.5u 0m 67.6u 0.5m 69.5u 0.5m
+ 69.6u 1m 71.5u 1m 71.6u 1.5m 73.5u 1.5m 73.6u 2m 75.5u 2m 75.6u 2.5m 77.5u 2.5m 77.6u 3m 79.5u
+ 3m 79.6u 3.5m 81.5u 3.5m 81.6u 4m 83.5u 4m 83.6u 4.5m 85.5u 4.5m 85.6u 5m 87.5u 5m 87.6u 5.5m
+ 89.5u 5.5m 89.6u 6m 91.5u 6m 91.6u 6.5m 93.5u 6.5m 93.6u 7m 95.5u 7m 95.6u 7.5m 97.5u 7.5m
+ 97.6u 8m 99.5u 8m 99.6u 8.5m 101.5u 8.5m 101.6u 9m 103.5u 9m 103.6u 9.5m 105.5u 9.5m 105.6u
+ 10m 107.5u 10m 107.6u 10.5m 109.5u 10.5m 109.6u 11m 111.5u 11m 111.6u 11.5m 113.5u 11.5m
+ 113.6u 12m 115.5u 12m 115.6u 12.5m 117.5u 12.5m 117.6u 13m 119.5u 13m 119.6u 13.5m 121.5u
+ 13.5m 121.6u 14m 123.5u 14m 123.6u 14.5m 125.5u 14.5m 125.6u 15m)

* logic inputs, rail to rail, 20 ns edges: clk = ktab * table pattern + kst * 500 kHz
Vckt ckt 0 PWL(0 0 6u 0 6.02u {vdd} 7u {vdd} 7.02u 0 8u 0 8.02u {vdd} 9u {vdd} 9.02u 0 10u 0) r=0
Vcks cks 0 PULSE(0 {vdd} 6u 20n 20n 0.98u 2u)
Eck1 clk ck1 ckt 0 {ktab}
Eck2 ck1 0 cks 0 {kst}
Vcrt crt 0 PWL(0 0 0.2u 0 0.22u {vdd} 4.2u {vdd} 4.22u 0 10u 0) r=0
Vcrs crs 0 PWL(0 0 0.2u 0 0.22u {vdd} 4.2u {vdd} 4.22u 0)
Ecr1 crst cr1 crt 0 {ktab}
Ecr2 cr1 0 crs 0 {kst}
Ven en 0 PWL(0 {vdd} {ten} {vdd} {ten+20n} 0)

XC in ref crst clk en q vdd 0 comparator
* q drives one logic input of the calibration logic: wire load
Cq q 0 5f

* The decision takes about a nanosecond after a 20 ns clock edge: with the default trapezoidal rule
* and trtol ngspice stepped across it in one step and rang (note "comparator: the bench's default
* integration stepped across the decision").
.options method=gear reltol=1e-4 trtol=1

.control
save v(q) v(clk) v(xc.clki) v(in) v(ref) v(crst) v(xc.op) v(xc.om) v(xc.inp) v(xc.inn) v(xc.cm) i(vdd)
* sg: 1 where dv > 0; sm: 1 for the 2 mV cases (no negative literals: compose reads '1 -1' as 0)
compose sg values 1 0 1 0 1 0 0 1 1 0 0 1
compose sm values 1 1 0 0 0 1 0 1 0 1 0 1
set nok = 0
set nokbig = 0
set ncase = 0
set tdw = 0
set ntd = 0
set ical = -1
foreach lv 0.5 0.9 1.3
  alterparam lvl = $lv
  alterparam ktab = 1
  alterparam kst = 0
  alterparam ten = 1
  reset
  op
  let vdv = v(vdd)
  let lvv = $lv
  let room = vdv - 0.3 - lvv
  if room ge 0.02
    tran 5n 120u 0 50n
    let vh = v(vdd)[0] / 2
    let lvv = $lv
    let dd = abs(v(xc.op) - v(xc.om))
    let k = 0
    while k lt 12
      let s = sg[k]
      let small = sm[k]
      let j = 0
      while j lt 2
        let tq = 10u * k + 7.5u + 2u * j
        let tc = 10u * k + 6u + 2u * j - 0.1u
        let qv = -1
        meas tran qv find v(q) at = $&tq
        let good = 0
        if qv ge 0
          if s eq 1
            if qv gt vh
              let good = 1
            end
          else
            if qv lt vh
              let good = 1
            end
          end
        end
        if good eq 0
          echo "wrong: ref $lv case $&k strobe $&j q $&qv"
        end
        let a = $nok + good
        set nok = "$&a"
        let a = $ncase + 1
        set ncase = "$&a"
        if small eq 0
          let a = $nokbig + good
          set nokbig = "$&a"
        end
        if small eq 1
          let t1 = -1
          let t2 = -1
          meas tran t1 when v(xc.clki) = $&vh rise = 1 td = $&tc
          meas tran t2 when dd = $&vh rise = 1 td = $&tc
          if t1 gt 0
            if t2 gt t1
              let td = (t2 - t1) * 1e9
              if td gt $tdw
                set tdw = "$&td"
              end
              let a = $ntd + 1
              set ntd = "$&a"
            end
          end
        end
        let j = j + 1
      end
      let k = k + 1
    end
    if lvv eq 0.9
      meas tran ia avg i(vdd) from = 0 to = 120u
      let ic = -ia * 1e6
      set ical = "$&ic"
    end
  end
end
let ok = 0
if $nok eq $ncase
  let ok = 1
end
let nsmall = 0
echo "ok = $&ok"
echo "n_cases = $ncase"
echo "n_right = $nok"
let nbig = $ncase
echo "n_right_big = $nokbig"
if $ntd gt 0
  echo "t_dec_ns = $tdw"
end
echo "n_tdec = $ntd"
if $ical ge 0
  echo "i_cal_ua = $ical"
end

* offset staircase at ref 0.9 V
alterparam lvl = 0.9
alterparam ktab = 0
alterparam kst = 1
alterparam ten = 1
reset
tran 5n 128u 0 50n
let vh = v(vdd)[0] / 2
let first = -1
let flips = 0
let prev = -1
let j = 0
while j lt 61
  let tq = 6u + 2u * j + 1.3u
  let qv = -1
  meas tran qv find v(q) at = $&tq
  if qv ge 0
    let b = 0
    if qv gt vh
      let b = 1
    end
    if prev ge 0
      if b ne prev
        let flips = flips + 1
      end
    end
    if b eq 1
      if first lt 0
        let first = j
      end
    end
    let prev = b
  end
  let j = j + 1
end
if first gt 0
  let os = -15 + 0.5 * first - 0.25
  echo "os_mv = $&os"
end
if first eq 0
  echo "note: q = 1 at the first step, offset below -15 mV"
end
echo "os_flips = $&flips"

* idle: en falls at 2 us, clk and crst held at 0
alterparam ktab = 0
alterparam kst = 0
alterparam ten = 2u
reset
tran 5n 40u 0 100n
let qo = -1
meas tran qo find v(q) at = 39u
meas tran ioff avg i(vdd) from = 20u to = 40u
let iq = -ioff * 1e9
echo "iq_off_na = $&iq"
if qo ge 0
  echo "q_off = $&qo"
end
.endc
.end
