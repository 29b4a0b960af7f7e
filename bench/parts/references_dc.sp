* Pomtra references block bench: vref and thresholds against code, zero and power

* corner: edit the model file and the lines below together
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.700 vddq=0.700 rfac=1.00 cfac=1.00 wire=1
.temp 25

.include ../../analog/references.sp
.include ../../analog/ctle.sp

* defaults: vref code 19 and scale code 9 (scale 1.02)
.param code_default=19 scale_default=9
.csparam vdd_level={vdd}

* supplies, references on their own sources for power
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vddqr vddqr 0 {vddq}
* Neither the CTLE nor the replica uses vbn at present, so a plain source stands in for
* the bias block, whose reference leg fails to converge at some points of this bench.
Vbn vbn 0 0.35

* code drivers
Vcode code 0 {code_default}
Vscale scale 0 {scale_default}
Vzero zero 0 0
.func bit(n, k) = vdd*(floor(n/k) - 2*floor(n/(2*k)))
Bc5 vref_code5 0 V = bit(floor(v(code) + 0.5), 32)
Bc4 vref_code4 0 V = bit(floor(v(code) + 0.5), 16)
Bc3 vref_code3 0 V = bit(floor(v(code) + 0.5), 8)
Bc2 vref_code2 0 V = bit(floor(v(code) + 0.5), 4)
Bc1 vref_code1 0 V = bit(floor(v(code) + 0.5), 2)
Bc0 vref_code0 0 V = bit(floor(v(code) + 0.5), 1)
Bs3 scale3 0 V = bit(floor(v(scale) + 0.5), 8)
Bs2 scale2 0 V = bit(floor(v(scale) + 0.5), 4)
Bs1 scale1 0 V = bit(floor(v(scale) + 0.5), 2)
Bs0 scale0 0 V = bit(floor(v(scale) + 0.5), 1)

* device under test, with the slicer routes
Xref vddqr vref vthp vthn vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ scale3 scale2 scale1 scale0 zero vbn vddr 0 references
Croute_vref vref 0 {0.2f*15*wire*cfac}
Croute_vthp vthp 0 {0.2f*15*wire*cfac}
Croute_vthn vthn 0 {0.2f*15*wire*cfac}

* CTLE copies at the upper eye centre, the mid level and the lower eye centre
Epad_up pad_up 0 vref 0 1
Vpad_up pad_up_in pad_up 87.5m
Epad_mid pad_mid 0 vref 0 1
Epad_dn pad_dn 0 vref 0 1
Vpad_dn pad_dn pad_dn_in 87.5m
Vpark park 0 0
Xctle_up pad_up_in vref park outp_up outn_up vbn vdd 0 ctle
Xctle_mid pad_mid vref park outp_mid outn_mid vbn vdd 0 ctle
Xctle_dn pad_dn_in vref park outp_dn outn_dn vbn vdd 0 ctle

.control
set noaskquit
setplot new
set results = $curplot

* point list: 64 vref codes at the default scale, 16 scales at five vref codes and at the
* default code, then zero
let npoints = 161
let point_code = vector(161)*0
let point_scale = vector(161)*0
let point_zero = vector(161)*0
let k = 0
while k < 64
  let point_code[k] = k
  let point_scale[k] = 9
  let k = k + 1
end
let k = 0
while k < 80
  let point_code[64 + k] = 16*floor(k/16) - floor(k/64)
  let point_scale[64 + k] = k - 16*floor(k/16)
  let k = k + 1
end
let k = 0
while k < 16
  let point_code[144 + k] = 19
  let point_scale[144 + k] = k
  let k = k + 1
end
let point_code[160] = 19
let point_scale[160] = 9
let point_zero[160] = 1

* Every point is its own operating point, tried up to three times. DC sweeps with these
* models fall back to gmin stepping at each code change, and an op now and then fails or
* returns megaamps in a supply. A point is good only when its supply power lies between
* 0 and 1 mW, and the last line of the log counts the points that never were.
let vref_mv = vector(161)*0
let thr = vector(161)*0
let eye_up = vector(161)*0
let eye_dn = vector(161)*0
let rep_cm = vector(161)*0
let ctle_cm = vector(161)*0
let power = vector(161)*0
let tap = vector(161)*0
let inp_off = vector(161)*0
let inn_off = vector(161)*0
let vddq_mv = 0
let failed = 0
let k = 0
while k < npoints
  let x1 = point_code[k]
  let x2 = point_scale[k]
  let x3 = point_zero[k]*vdd_level
  alter vcode dc = x1
  alter vscale dc = x2
  alter vzero dc = x3
  set good = 0
  let tries = 0
  while tries < 3
    set s9 = 0
    op
    let p1 = v(vref)*1000
    let p2 = (v(vthp) - v(vthn))*1000
    let p3 = (v(outp_up) - v(outn_up))*1000
    let p4 = (v(outp_dn) - v(outn_dn))*1000
    let p5 = (v(vthp) + v(vthn))*500
    let p6 = (v(outp_mid) + v(outn_mid))*500
    let p7 = (0 - v(vddr)*i(vddr) - v(vddqr)*i(vddqr))*1e6
    let p8 = v(vddqr)*1000
    let p10 = (v(xref.tap_p) - v(xref.tap_n))*1000
    let p11 = (v(xref.replica_inp) - v(vref))*1e6
    let p12 = (v(xref.replica_inn) - v(vref))*1e6
    let p9 = (p7 gt 0)*(p7 lt 1000)
    set s1 = "$&p1"
    set s2 = "$&p2"
    set s3 = "$&p3"
    set s4 = "$&p4"
    set s5 = "$&p5"
    set s6 = "$&p6"
    set s7 = "$&p7"
    set s8 = "$&p8"
    set s9 = "$&p9"
    set s10 = "$&p10"
    set s11 = "$&p11"
    set s12 = "$&p12"
    strcmp fresh $curplot $results
    if $fresh ne 0
      destroy $curplot
    end
    setplot $results
    if $s9 = 1
      set good = 1
      break
    end
    let tries = tries + 1
  end
  if $good = 1
    let vref_mv[k] = $s1
    let thr[k] = $s2
    let eye_up[k] = $s3
    let eye_dn[k] = $s4
    let rep_cm[k] = $s5
    let ctle_cm[k] = $s6
    let power[k] = $s7
    let vddq_mv = $s8
    let tap[k] = $s10
    let inp_off[k] = $s11
    let inn_off[k] = $s12
  else
    let failed = failed + 1
  end
  let k = k + 1
end

* vref against code, thresholds against the CTLE at the default scale
let vr = vref_mv[0,63]
let frac = vr/vddq_mv
let step = vr[1,63] - vr[0,62]
let lsb_ideal = 0.1*vddq_mv/63
let dnl = step/lsb_ideal - 1
let err_up = thr[0,63] - eye_up[0,63]
let err_dn = (0 - thr[0,63]) - eye_dn[0,63]
foreach c 0 19 31 32 63
  let a1 = vr[$c]
  let a2 = frac[$c]
  let a3 = thr[$c]
  let a4 = eye_up[$c]
  let a5 = eye_dn[$c]
  let a6 = err_up[$c]
  let a7 = err_dn[$c]
  let a8 = rep_cm[$c]
  let a9 = ctle_cm[$c]
  let a10 = power[$c]
  echo "vref_code $c: vref $&a1 mV ($&a2 VDDQ)  vthp-vthn $&a3 mV  eye up/dn $&a4 $&a5 mV  error up/dn $&a6 $&a7 mV  CM replica/CTLE $&a8 $&a9 mV  power $&a10 uW"
end
let a1 = vecmin(step)
let a2 = vecmax(step)
let a3 = vecmax(abs(dnl))
echo "vref step min/max $&a1 $&a2 mV, worst DNL $&a3 LSB"
if vecmin(step) > 0
  echo "vref monotonic: yes"
else
  echo "vref monotonic: no"
end
foreach shift -22 0 22
  let target = 0.75*vddq_mv + $shift
  let mid_err = vecmin(abs(vr - target))
  echo "true mid 0.75 VDDQ $shift mV: nearest vref code is $&mid_err mV away"
end
let a1 = vecmax(abs(err_up))
let a2 = vecmax(abs(err_dn))
let a3 = vecmax(power)
echo "default scale over all vref codes: worst error up/dn $&a1 $&a2 mV, worst power $&a3 uW"

* tap spacing against scale, and the trained scale, at six vref codes
let g = 0
while g < 6
  let first = 64 + 16*g
  let last = first + 15
  let c = point_code[first]
  let thr_s = thr[first,last]
  let tap_s = tap[first,last]
  let eu = thr_s - eye_up[first,last]
  let ed = (0 - thr_s) - eye_dn[first,last]
  let mean_eye = (eye_up[first] - eye_dn[first])/2
  let asym = (eye_up[first] + eye_dn[first])/2
  let best = 0
  let best_err = 1e3
  let m = 0
  while m < 16
    let worst = abs(eu[m])
    if abs(ed[m]) > worst
      let worst = abs(ed[m])
    end
    if worst < best_err
      let best_err = worst
      let best = m
    end
    let m = m + 1
  end
  let a1 = tap_s[0]
  let a2 = tap_s[9]
  let a3 = tap_s[15]
  let a4 = thr_s[0]
  let a5 = thr_s[9]
  let a6 = thr_s[15]
  let a7 = eu[best]
  let a8 = ed[best]
  let a9 = vecmin(abs(thr_s - mean_eye))
  echo "vref_code $&c: tap spacing at scale 0/9/15 $&a1 $&a2 $&a3 mV  vthp-vthn $&a4 $&a5 $&a6 mV  trained scale $&best error up/dn $&a7 $&a8 mV"
  echo "vref_code $&c: mean eye $&mean_eye mV, CTLE asymmetry $&asym mV, nearest threshold to the mean eye $&a9 mV away"
  let g = g + 1
end

* zero: replica inputs both on vref
let a1 = thr[160]
let a2 = rep_cm[160]
let a3 = inp_off[160]
let a4 = inn_off[160]
echo "zero=1: vthp-vthn $&a1 mV  CM $&a2 mV  replica inputs minus vref $&a3 $&a4 uV"
echo "failed points: $&failed"
.endc
.end
