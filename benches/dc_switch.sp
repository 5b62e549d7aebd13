dc_switch: swing limits of the mcml_buf pair level

* pair and tail sizes as in cells/mcml_buf/mcml_buf.cdl
.param pair_w=1.8u pair_l=130n pair_ng=4

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vbp vdd 0 mcml_bias

* swing of a real mcml_buf
xdrv vdd 0 y0 y0_n vbn vbp vdd 0 mcml_buf
xdut y0 y0_n y y_n vbn vbp vdd 0 mcml_buf

* pair sweep with both drains held at the crossing level
vcm cm 0 {vdd}
vdiff dn 0 0
ea a cm dn 0 0.5
eb a_n cm dn 0 -0.5
vy ys cm 0
vyn yns cm 0
vsssw ssw 0 0
xsw a a_n ys yns vbn vbp vdd ssw mcml_buf

* on device at the upper edge: gate at VDD, drain at VDD minus the swing
vs s 0 0.3
emx_n mx_n vdd s 0 -1
vmx_y mxy vdd 0
vmx_yn mxyn mx_n 0
vssmx smx 0 0
xmx vdd mx_n mxy mxyn vbn vbp vdd smx mcml_buf

* probe copies of the pair device, for VDSAT and VTH only
eqs qs 0 xmx.tail 0 1
vqd qd mx_n 0
xq qd vdd qs 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
ebs bs 0 xsw.tail 0 1
vbd bd cm 0
xqb bd cm bs 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}

.control
set num_threads=1
save all @n.xq.nsg13_lv_nmos[vdss] @n.xqb.nsg13_lv_nmos[gm] @n.xqb.nsg13_lv_nmos[ids]
op
let swing = v(y) - v(y_n)
let level = v(vdd) - swing / 2
alter vcm dc = $&level
alter vs dc = $&swing
set swing_value = $&swing
print swing

op
let balance_ratio = -i(vbd) / (i(vsssw) / 2)
* square-law overdrive that gives the device's gm at half the tail current
let vov_pair = 2 * @n.xqb.nsg13_lv_nmos[ids] / @n.xqb.nsg13_lv_nmos[gm]
let vfull_square_law = sqrt(2) * vov_pair
if abs(balance_ratio - 1) gt 0.02
  echo "error: pair probe copy carries $&balance_ratio of half the tail, sizes differ from mcml_buf"
else
  print vov_pair vfull_square_law
end

dc vdiff 0 0.6 0.5m
let steer = (i(vy) - i(vyn)) / i(vsssw)
meas dc vsw_min when steer=0.96
set vsw_min_value = $&vsw_min

dc vs 0.05 0.7 0.5m
let vds_on = v(mx_n) - v(xmx.tail)
let headroom = vds_on - @n.xq.nsg13_lv_nmos[vdss]
let copy_ratio = -i(vqd) / i(vssmx)
meas dc vsw_max when headroom=0
meas dc copy_at_max find copy_ratio when headroom=0

if abs(copy_at_max - 1) gt 0.02
  echo "error: on-device probe copy carries $&copy_at_max of the tail, sizes differ from mcml_buf"
else
  let swing_margin = $swing_value - $vsw_min_value
  let swing_headroom = vsw_max - $swing_value
  print swing_margin swing_headroom
end
.endc
.end
