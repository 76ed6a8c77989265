Drovane psrr: supply rejection from the source to VREF, mid-scale code, closed loop
* ----------------------------------------------------------------------------------------------
* psrr.sp  Supply rejection against frequency
* ----------------------------------------------------------------------------------------------
* The fixture's source has no AC value, so Vac (0 V, AC 1) sits in series between the fixture's
* 1 kohm and the macro's pin. In a series loop the order of the parts does not matter, so this
* is the source's own ripple fed through the 1 kohm. Rejection is Vac over VREF in dB, positive
* when VREF moves less than the source, and the 1 Hz point stands for DC. The operating point is
* the closed loop's at mid-scale code, found from the loop bench's node guesses, with the core
* current checked.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
Xfix src vdds vref 0 fixture
Vac  vdds vdd dc 0 ac 1
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ vdd 0 0 0 0 0 tp drovane_analog
.include midscale.spice
* node guesses from each corner's settled power-up, as in the loop bench
.param dno = {vdd < 1.7 ? 0.64 : (vdd > 1.9 ? 0.38 : 0.52)}
.param dnl = {vdd < 1.7 ? 0.65 : (vdd > 1.9 ? 0.41 : 0.55)}
.param dvg = {vdd < 1.7 ? 1.27 : (vdd > 1.9 ? 1.19 : 1.25)}
.nodeset v(vg)={vdd - dvg} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.9 v(vref)=0.6
+ v(xdut.no)={vdd - dno} v(xdut.xota.nl)={vdd - dnl}
.control
op
let va = v(a)
let vbc = v(b) - v(xdut.xcore.c)
let vref_op = v(vref)
let core_ok = 0
if vbc > 0.06
  if va > 0.5
    let core_ok = 1
  end
end
let vref_ok = 0
if vref_op > 0.1
  if vref_op < 1.2
    let vref_ok = 1
  end
end
echo "core_ok = $&core_ok"
echo "vref_op_v = $&vref_op"
ac dec 20 1 10meg
let cok = op1.core_ok * op1.vref_ok
if cok > 0

  * rejection at the named frequencies
  let rejection_db = -db(v(vref))
  let rejection_dc_db = rejection_db[0]
  meas ac r_1k find rejection_db at = 1k
  meas ac r_10k find rejection_db at = 10k
  meas ac r_100k find rejection_db at = 100k
  let rejection_1k_db = r_1k
  let rejection_10k_db = r_10k
  let rejection_100k_db = r_100k
  echo "rejection_dc_db = $&rejection_dc_db"
  echo "rejection_1k_db = $&rejection_1k_db"
  echo "rejection_10k_db = $&rejection_10k_db"
  echo "rejection_100k_db = $&rejection_100k_db"

  * worst point over the band
  let freq = real(frequency)
  let k = 1
  let kw = 0
  let n = length(rejection_db)
  while k < n
    if rejection_db[k] < rejection_db[kw]
      let kw = k
    end
    let k = k + 1
  end
  let rejection_worst_db = rejection_db[kw]
  let rejection_worst_hz = freq[kw]
  echo "rejection_worst_db = $&rejection_worst_db"
  echo "rejection_worst_hz = $&rejection_worst_hz"
end
.endc
.end
