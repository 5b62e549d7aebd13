dc_switch: swing limits of the mcml_buf pair level

* pair and tail sizes as in cells/mcml_buf/mcml_buf.cdl
.param pair_w=1.8u pair_l=130n pair_ng=4

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbp vdd 0 mcml_bias

* swing of a real mcml_buf, with Y high from the op and with Y low in the walk
vda da 0 {vdd}
vda_n da_n 0 0
xdrv da da_n y0 y0_n vbn vbp vdd 0 mcml_buf
xdut y0 y0_n y y_n vbn vbp vdd 0 mcml_buf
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

* pair sweep with both drains held at the crossing level
bcm cm 0 v = v(vdd) - v(mean_swing) / 2
ea a cm dn 0 0.5
eb a_n cm dn 0 -0.5
vy ys cm 0
vyn yns cm 0
vsssw ssw 0 0
xsw a a_n ys yns vbn vbp vdd ssw mcml_buf

* on device at the upper edge: gate at VDD, drain at VDD minus the swing
emx_n mx_n vdd s 0 -1
vmx_y mxy vdd 0
vmx_yn mxyn mx_n 0
vssmx smx 0 0
xmx vdd mx_n mxy mxyn vbn vbp vdd smx mcml_buf

* probe copies of the pair device, for VDSAT and the overdrive only: each carries the current of the
* device it copies at that device's terminal voltages, has no mismatch of its own, and a loop sets its
* gate, so a mismatch sample moves it with the copied device
* the loops start at a thousandth of their gain, which spares most of the gmin steps of the first
* point, and are at full gain wherever they are read; the pair copy reaches it only near vdiff = 0,
* since at full gain it locks at its limit beyond about 0.5 V and the walk back from there starts
* from scratch
bloop_q loop_q 0 v = exp(pwl(v(walk), 0, -6.9, 20, 0, 420, 0))
bloop_b loop_b 0 v = exp(pwl(v(walk), 0, -6.9, 210, -6.9, 220, 0, 420, 0))
eqs qs 0 xmx.tail 0 1
fq 0 qd vssmx 1
bqg qg 0 v = v(vdd) + 0.2 * tanh(5e3 * v(loop_q) * (v(qd) - v(mx_n)))
xq qd qg qs 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} mm_ok=0
ebs bs 0 xsw.tail 0 1
fb 0 bd vsssw 0.5
bbg bg 0 v = v(cm) + 0.2 * tanh(5e3 * v(loop_b) * (v(bd) - v(cm)))
xqb bd bg bs 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} mm_ok=0

.control
set num_threads=1

* direct newton never finds an operating point of this deck
option noopiter
save all @n.xq.nsg13_lv_nmos[vdss] @n.xqb.nsg13_lv_nmos[gm] @n.xqb.nsg13_lv_nmos[ids]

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

* square-law overdrive that gives the device's gm at half the tail current, at vdiff = 0
let copy_off = abs(v(bd)[220] - v(cm)[220])
let ids = @n.xqb.nsg13_lv_nmos[ids]
let gm = @n.xqb.nsg13_lv_nmos[gm]
let vov_pair = 2 * ids[220] / gm[220]
let vfull_square_law = sqrt(2) * vov_pair
if copy_off gt 1m
  echo "error: the pair probe copy did not settle on half the tail current at the crossing level"
else
  print vov_pair vfull_square_law
end

* input that steers 98 % of the tail to either side
let steer = (i(vy) - i(vyn)) / i(vsssw)
meas dc vsw_up find v(dn) when steer=0.96 from=20 to=420
meas dc vsw_down find v(dn) when steer=-0.96 from=20 to=420

let vds_on = v(mx_n) - v(xmx.tail)
let headroom = vds_on - @n.xq.nsg13_lv_nmos[vdss]
let copy_off = abs(v(qd) - v(mx_n))
meas dc vsw_max find v(s) when headroom=0 from=20 to=345
meas dc copy_at_max find copy_off when headroom=0 from=20 to=345

* each state's swing against the input that steers that way, and against the upper bound
if copy_at_max gt 1m
  echo "error: the on-device probe copy did not settle on the tail current at the upper edge"
else
  let swing_margin = swing_high - vsw_up
  print swing_margin
  let swing_margin = swing_low + vsw_down
  print swing_margin
  let swing_headroom = vsw_max - swing_high
  print swing_headroom
  let swing_headroom = vsw_max - swing_low
  print swing_headroom
end
.endc
.end
