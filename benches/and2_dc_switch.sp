and2_dc_switch: swing limits of both pair levels of mcml_and2

* upper pair sizes as in cells/mcml_and2/mcml_and2.cdl
.param pair_w=5.4u pair_l=130n pair_ng=6

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbp vdd 0 mcml_bias

* swing of a real mcml_and2 driven by mcml_buf gates, with Y high (state 11) from the op and with Y
* low (state 00) in the walk
vda da 0 {vdd}
vda_n da_n 0 0
xdrva da da_n a0 a0_n vbn vbp vdd 0 mcml_buf
xdrvb da da_n b0 b0_n vbn vbp vdd 0 mcml_buf
xdut a0 a0_n b0 b0_n y y_n vbn vbp vdd 0 mcml_and2
vhigh high_swing 0 0
bswing mean_swing 0 v = (v(high_swing) + v(y_n) - v(y)) / 2

* one walk for both sweeps
* the swept gates are independent in dc, so one walk carries both sweeps and is solved from
* scratch once: twenty points take vdiff from 0 to -0.4 and vs from the swing to 0.05, then both
* run in steps of 2 mV, vdiff to 0.4 and vs to 0.7
vwalk walk 0 0
bdiff dn 0 v = pwl(v(walk), 0, 0, 20, -0.4, 420, 0.4)
bs s 0 v = pwl(v(walk), 0, 0.05, 20, 0.05, 345, 0.7, 420, 0.7) +
+ pwl(v(walk), 0, 1, 20, 0, 420, 0) * (v(mean_swing) - 0.05)

* sweeps of each level, both drains held at the crossing level and the other level's input held so
* that the swept pair steers between Y and Y_N; the lower pair is driven unshifted
bcm cm 0 v = v(vdd) - v(mean_swing) / 2
ep p cm dn 0 0.5
en p_n cm dn 0 -0.5
eh high cm mean_swing 0 0.5
ehn high_n cm mean_swing 0 -0.5
vyb ysb cm 0
vynb ynsb cm 0
vssb sb 0 0
xswb high high_n p p_n ysb ynsb vbn vbp vdd sb mcml_and2
vya ysa cm 0
vyna ynsa cm 0
vssa sa 0 0
xswa p p_n high high_n ysa ynsa vbn vbp vdd sa mcml_and2

* on device of the upper pair at the upper edge: gates at VDD, drain at VDD minus the swing
emx_n mx_n vdd s 0 -1
vmx_y mxy vdd 0
vmx_yn mxyn mx_n 0
vssmx smx 0 0
xmx vdd mx_n vdd mx_n mxy mxyn vbn vbp vdd smx mcml_and2

* probe copy of the upper pair's on device, for VDSAT only, as in the dc_switch bench; its loop starts
* at a thousandth of its gain and is at full gain from the first point of the sweeps on
bloop_q loop_q 0 v = exp(pwl(v(walk), 0, -6.9, 20, 0, 420, 0))
eqs qs 0 xmx.s1 0 1
fq 0 qd vssmx 1
bqg qg 0 v = v(vdd) + 0.2 * tanh(5e3 * v(loop_q) * (v(qd) - v(mx_n)))
xq qd qg qs 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} mm_ok=0

.control
set num_threads=1

* direct newton never finds an operating point of this deck
option noopiter
save all @n.xq.nsg13_lv_nmos[vdss]

* swing with Y high, then the walk with Y low
op
let swing_high = v(y) - v(y_n)
let supply = v(vdd)
alter vhigh dc = swing_high
alter vda dc = 0
alter vda_n dc = supply
dc vwalk 0 420 1

let swing_high = v(high_swing)[0]
let swing_low = v(y_n)[0] - v(y)[0]
let swing = (swing_high + swing_low) / 2
print swing

* input of each level that steers 98 % of the tail to either side
let steer_b = (i(vyb) - i(vynb)) / i(vssb)
let steer_a = (i(vya) - i(vyna)) / i(vssa)
meas dc vsw_up_b find v(dn) when steer_b=0.96 from=20 to=420
meas dc vsw_down_b find v(dn) when steer_b=-0.96 from=20 to=420
meas dc vsw_up_a find v(dn) when steer_a=0.96 from=20 to=420
meas dc vsw_down_a find v(dn) when steer_a=-0.96 from=20 to=420

let vds_on = v(mx_n) - v(xmx.s1)
let headroom = vds_on - @n.xq.nsg13_lv_nmos[vdss]
let copy_off = abs(v(qd) - v(mx_n))
meas dc vsw_max find v(s) when headroom=0 from=20 to=345
meas dc copy_at_max find copy_off when headroom=0 from=20 to=345

* each level in each state against the input that steers that way, and each state against the upper bound
if copy_at_max gt 1m
  echo "error: the on-device probe copy did not settle on the tail current at the upper edge"
else
  let swing_margin = swing_high - vsw_up_b
  print swing_margin
  let swing_margin = swing_low + vsw_down_b
  print swing_margin
  let swing_margin = swing_high - vsw_up_a
  print swing_margin
  let swing_margin = swing_low + vsw_down_a
  print swing_margin
  let swing_headroom = vsw_max - swing_high
  print swing_headroom
  let swing_headroom = vsw_max - swing_low
  print swing_headroom
end
.endc
.end
