xor2_dc_switch: swing limits of both pair levels of mcml_xor2

* upper pair sizes as in cells/mcml_xor2/mcml_xor2.cdl
.param pair_w=5.4u pair_l=130n pair_ng=6

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbp vdd 0 mcml_bias

* swing of a real mcml_xor2 driven by mcml_buf gates, with Y high (state 10), then with Y low (state
* 00) through the walk. A second instance would read Y low on another draw of mismatch
vda da 0 {vdd}
vda_n da_n 0 0
vdb db 0 0
vdb_n db_n 0 {vdd}
xdrva da da_n a0 a0_n vbn vbp vdd 0 mcml_buf
xdrvb db db_n b0 b0_n vbn vbp vdd 0 mcml_buf
xdut a0 a0_n b0 b0_n y y_n vbn vbp vdd 0 mcml_xor2

* crossing level and held swing: the mean of the swing with Y high, held as read, and with Y low
vswing_high swing_high 0 0
bcm cm 0 v = v(vdd) - (v(swing_high) + v(y_n) - v(y)) / 4
bhold hold 0 v = (v(swing_high) + v(y_n) - v(y)) / 2

* one walk sweeps every level at once on 2 mV steps: the input difference from -0.4 V to 0.4 V, and
* the upper edge from 0.05 V to 0.7 V once the probe copy's loop is up. The swept instances share
* only gate nets and ideal sources, so no sweep moves another
vwalk walk 0 0
bdiff dn 0 v = pwl(v(walk), 0, -0.4, 400, 0.4)
bs s 0 v = pwl(v(walk), 0, 0.05, 20, 0.05, 345, 0.7, 400, 0.7)

* sweeps of each level, both drains held at the crossing level and the other level's input held so
* that the swept pair steers between Y and Y_N; the lower pair is driven unshifted. With A high, B
* steers to Y, so the held drains are crossed to keep the sense of the mcml_and2 bench
ep p cm dn 0 0.5
en p_n cm dn 0 -0.5
eh high cm hold 0 0.5
ehn high_n cm hold 0 -0.5
vyb ysb cm 0
vynb ynsb cm 0
vssb sb 0 0
xswb high high_n p p_n ynsb ysb vbn vbp vdd sb mcml_xor2
vya ysa cm 0
vyna ynsa cm 0
vssa sa 0 0
xswa p p_n high high_n ynsa ysa vbn vbp vdd sa mcml_xor2

* on device of the upper pair at the upper edge: gates at VDD, drain at VDD minus the swing; in state
* 11 it is MB, which drives Y
emx_n mx_n vdd s 0 -1
vmx_y mxy mx_n 0
vmx_yn mxyn vdd 0
vssmx smx 0 0
xmx vdd mx_n vdd mx_n mxy mxyn vbn vbp vdd smx mcml_xor2

* probe copy of the upper pair's on device, for VDSAT only, as in the dc_switch bench. Its loop
* reaches full gain over the first 20 steps: at full gain from the start, the first operating
* point takes three times the iterations
bgain loop_gain 0 v = 0.5 * pow(1e4, min(v(walk) / 20, 1))
eqs qs 0 xmx.s1 0 1
fq 0 qd vssmx 1
bqg qg 0 v = v(vdd) + 0.2 * tanh(v(loop_gain) * (v(qd) - v(mx_n)))
xq qd qg qs 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} mm_ok=0

.control
set num_threads=1
save all @n.xq.nsg13_lv_nmos[vdss]

* direct newton never finds an operating point of this deck
option noopiter

* swing with Y high, then with Y low
op
let swing = v(y) - v(y_n)
let supply = v(vdd)
set swing_high = $&swing
alter vswing_high dc = $swing_high
alter vda dc = 0
alter vda_n dc = $&supply
dc vwalk 0 400 1
let swing = v(y_n)[0] - v(y)[0]
set swing_low = $&swing
let swing = ($swing_high + $swing_low) / 2
print swing

* input of each level that steers 98 % of the tail to either side
let steer_b = (i(vyb) - i(vynb)) / i(vssb)
let steer_a = (i(vya) - i(vyna)) / i(vssa)
meas dc vsw_up_b find v(dn) when steer_b=0.96
meas dc vsw_down_b find v(dn) when steer_b=-0.96
meas dc vsw_up_a find v(dn) when steer_a=0.96
meas dc vsw_down_a find v(dn) when steer_a=-0.96
set vsw_up_b_value = $&vsw_up_b
set vsw_down_b_value = $&vsw_down_b
set vsw_up_a_value = $&vsw_up_a
set vsw_down_a_value = $&vsw_down_a

* upper edge
let vds_on = v(mx_n) - v(xmx.s1)
let headroom = vds_on - @n.xq.nsg13_lv_nmos[vdss]
let copy_off = abs(v(qd) - v(mx_n))
meas dc vsw_max find v(s) when headroom=0 from=20 to=345
meas dc copy_at_max find copy_off when headroom=0 from=20 to=345

* each level in each state against the input that steers that way, and each state against the upper bound
if copy_at_max gt 1m
  echo "error: the on-device probe copy did not settle on the tail current at the upper edge"
else
  let swing_margin = $swing_high - $vsw_up_b_value
  print swing_margin
  let swing_margin = $swing_low + $vsw_down_b_value
  print swing_margin
  let swing_margin = $swing_high - $vsw_up_a_value
  print swing_margin
  let swing_margin = $swing_low + $vsw_down_a_value
  print swing_margin
  let swing_headroom = vsw_max - $swing_high
  print swing_headroom
  let swing_headroom = vsw_max - $swing_low
  print swing_headroom
end
.endc
.end
