ao21_dc_switch: swing limits of the four pair levels of mcml_ao21

* upper pair sizes of both gates as in cells/mcml_ao21/mcml_ao21.cdl
.param pair_w=5.4u pair_l=130n pair_ng=6

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbp vdd 0 mcml_bias

* swing of X and Y in a real mcml_ao21 driven by mcml_buf gates, both high (state 110), then both
* low (010) through the walk. A second instance would read the low state on another draw of mismatch
vda da 0 {vdd}
vda_n da_n 0 0
xdrva1 da da_n a1 a1_n vbn vbp vdd 0 mcml_buf
xdrva2 vdd 0 a2 a2_n vbn vbp vdd 0 mcml_buf
xdrvb 0 vdd b b_n vbn vbp vdd 0 mcml_buf
xdut a1 a1_n a2 a2_n b b_n y y_n vbn vbp vdd 0 mcml_ao21

* crossing levels and held swings of both gates, each the mean of its swing high, held as read,
* and its swing low
vswing_x_high swing_x_high 0 0
vswing_y_high swing_y_high 0 0
bcmx cmx 0 v = v(vdd) - (v(swing_x_high) + v(xdut.x_n) - v(xdut.x)) / 4
bcmy cmy 0 v = v(vdd) - (v(swing_y_high) + v(y_n) - v(y)) / 4
bholdx holdx 0 v = (v(swing_x_high) + v(xdut.x_n) - v(xdut.x)) / 2
bholdy holdy 0 v = (v(swing_y_high) + v(y_n) - v(y)) / 2

* one walk sweeps every level at once on 2 mV steps: the input difference from -0.4 V to 0.4 V, and
* the upper edges from 0.05 V to 0.7 V once the probe copies' loops are up. The swept instances
* share only gate nets and ideal sources, so no sweep moves another
vwalk walk 0 0
bdiff dn 0 v = pwl(v(walk), 0, -0.4, 400, 0.4)
bs s 0 v = pwl(v(walk), 0, 0.05, 20, 0.05, 345, 0.7, 400, 0.7)

* sweeps of each level at its gate's crossing level, both drains held there and the gate's other
* level held so that the swept pair steers between the output and its complement. Each swept input
* pulls its gate's output high, so no held drains are crossed. X and X_N are inner nets: sources on
* them hold the inner gate's drains, or override its output to drive the outer gate
epx px cmx dn 0 0.5
enx px_n cmx dn 0 -0.5
epy py cmy dn 0 0.5
eny py_n cmy dn 0 -0.5
ehx highx cmx holdx 0 0.5
ehxn highx_n cmx holdx 0 -0.5
ehy highy cmy holdy 0 0.5
ehyn highy_n cmy holdy 0 -0.5

* VBP of these instances and of xmx is at VDD, which turns their loads off: each held drain then
* carries its pair's current alone and the two add up to the tail. The VSS pin would carry both
* tails and the gate leakage of the filter capacitors, about 0.5 % of a tail at 125 C
vxa1 xswa1.x cmx 0
vxna1 xswa1.x_n cmx 0
xswa1 px px_n highx highx_n 0 0 cmy cmy vbn vdd vdd 0 mcml_ao21

vxa2 xswa2.x cmx 0
vxna2 xswa2.x_n cmx 0
xswa2 highx highx_n px px_n 0 0 cmy cmy vbn vdd vdd 0 mcml_ao21

vxx xswx.x px 0
vxnx xswx.x_n px_n 0
vyx ysx cmy 0
vynx ynsx cmy 0
xswx 0 0 0 0 highy_n highy ysx ynsx vbn vdd vdd 0 mcml_ao21

vxb xswb.x highx_n 0
vxnb xswb.x_n highx 0
vyb ysb cmy 0
vynb ynsb cmy 0
xswb 0 0 0 0 py py_n ysb ynsb vbn vdd vdd 0 mcml_ao21

* on device of each upper pair at the upper edge, gates at VDD and drains at VDD minus the swing, in
* state 100: MBN1 drives X, which is also the outer gate's low input, and MB2 drives Y
emx_n mx_n vdd s 0 -1
vmx_x xmx.x mx_n 0
vmx_xn xmx.x_n vdd 0
vmx_y mxy mx_n 0
vmx_yn mxyn vdd 0
xmx vdd mx_n mx_n vdd mx_n vdd mxy mxyn vbn vdd vdd 0 mcml_ao21

* probe copies of the two on devices, for VDSAT only, as in the dc_switch bench; each carries its
* gate's tail, the sum of the gate's held drains. Their loops reach full gain over the first 20
* steps: at full gain from the start, the first operating point takes three times the iterations
bgain loop_gain 0 v = 0.5 * pow(1e4, min(v(walk) / 20, 1))
eqs_inner qs_inner 0 xmx.s11 0 1
fq_inner 0 qd_inner vmx_x -1
fq_inner_n 0 qd_inner vmx_xn -1
bqg_inner qg_inner 0 v = v(vdd) + 0.2 * tanh(v(loop_gain) * (v(qd_inner) - v(mx_n)))
xq_inner qd_inner qg_inner qs_inner 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} mm_ok=0
eqs_outer qs_outer 0 xmx.s21 0 1
fq_outer 0 qd_outer vmx_y -1
fq_outer_n 0 qd_outer vmx_yn -1
bqg_outer qg_outer 0 v = v(vdd) + 0.2 * tanh(v(loop_gain) * (v(qd_outer) - v(mx_n)))
xq_outer qd_outer qg_outer qs_outer 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} mm_ok=0

.control
set num_threads=1
save all @n.xq_inner.nsg13_lv_nmos[vdss] @n.xq_outer.nsg13_lv_nmos[vdss]

* direct newton never finds an operating point of this deck
option noopiter

* swings with X and Y high, then with both low
op
let swing_x = v(xdut.x) - v(xdut.x_n)
let swing_y = v(y) - v(y_n)
let supply = v(vdd)
set swing_x_high = $&swing_x
set swing_y_high = $&swing_y
alter vswing_x_high dc = $swing_x_high
alter vswing_y_high dc = $swing_y_high
alter vda dc = 0
alter vda_n dc = $&supply
dc vwalk 0 400 1
let swing_x = v(xdut.x_n)[0] - v(xdut.x)[0]
let swing_y = v(y_n)[0] - v(y)[0]
set swing_x_low = $&swing_x
set swing_y_low = $&swing_y
echo "ao21 swings, high and low: X $swing_x_high $swing_x_low, Y $swing_y_high $swing_y_low"

* input of each level that steers 98 % of its tail to either side, on the 2 mV grid from -0.4 V as
* in the dc_switch bench; none is printed unless all eight were found
let steer_a1 = (i(vxna1) - i(vxa1)) / (i(vxa1) + i(vxna1))
let steer_a2 = (i(vxna2) - i(vxa2)) / (i(vxa2) + i(vxna2))
let steer_x = (i(vynx) - i(vyx)) / (i(vyx) + i(vynx))
let steer_b = (i(vynb) - i(vyb)) / (i(vyb) + i(vynb))
meas dc vsw_up_a1 find v(dn) when steer_a1=0.96 > /dev/null
meas dc vsw_up_a2 find v(dn) when steer_a2=0.96 > /dev/null
meas dc vsw_up_x find v(dn) when steer_x=0.96 > /dev/null
meas dc vsw_up_b find v(dn) when steer_b=0.96 > /dev/null
meas dc vsw_down_a1 find v(dn) when steer_a1=-0.96 > /dev/null
meas dc vsw_down_a2 find v(dn) when steer_a2=-0.96 > /dev/null
meas dc vsw_down_x find v(dn) when steer_x=-0.96 > /dev/null
meas dc vsw_down_b find v(dn) when steer_b=-0.96 > /dev/null
set vsw_up_a1_value = $&vsw_up_a1
set vsw_up_a2_value = $&vsw_up_a2
set vsw_up_x_value = $&vsw_up_x
set vsw_up_b_value = $&vsw_up_b
set vsw_down_a1_value = $&vsw_down_a1
set vsw_down_a2_value = $&vsw_down_a2
set vsw_down_x_value = $&vsw_down_x
set vsw_down_b_value = $&vsw_down_b
let found = $?vsw_up_a1_value + $?vsw_up_a2_value + $?vsw_up_x_value + $?vsw_up_b_value
let found = found + $?vsw_down_a1_value + $?vsw_down_a2_value + $?vsw_down_x_value + $?vsw_down_b_value
if found eq 8
  print vsw_up_a1
  print vsw_up_a2
  print vsw_up_x
  print vsw_up_b
  print vsw_down_a1
  print vsw_down_a2
  print vsw_down_x
  print vsw_down_b
  echo "ao21 V_sw,min, rising and falling: A1 $vsw_up_a1_value $vsw_down_a1_value, A2 $vsw_up_a2_value $vsw_down_a2_value"
  echo "ao21 V_sw,min, rising and falling: X $vsw_up_x_value $vsw_down_x_value, B $vsw_up_b_value $vsw_down_b_value"
end

* upper edges, on the 2 mV grid from 0.05 V
let headroom_inner = v(mx_n) - v(xmx.s11) - @n.xq_inner.nsg13_lv_nmos[vdss]
let headroom_outer = v(mx_n) - v(xmx.s21) - @n.xq_outer.nsg13_lv_nmos[vdss]
let copy_off_inner = abs(v(qd_inner) - v(mx_n))
let copy_off_outer = abs(v(qd_outer) - v(mx_n))
meas dc vsw_max_inner find v(s) when headroom_inner=0 from=20 to=345
meas dc vsw_max_outer find v(s) when headroom_outer=0 from=20 to=345
meas dc copy_at_max_inner find copy_off_inner when headroom_inner=0 from=20 to=345
meas dc copy_at_max_outer find copy_off_outer when headroom_outer=0 from=20 to=345
set vsw_max_inner_value = $&vsw_max_inner
set vsw_max_outer_value = $&vsw_max_outer

* each level in each state against the swing that drives it, and each upper pair against its gate's
* swing. Nothing is printed unless all ten reads were found, since a line whose read failed would
* print the figure of the line before it
let read = found + $?vsw_max_inner_value + $?vsw_max_outer_value
let settled = read eq 10
if settled eq 1
  if copy_at_max_inner gt 1m
    echo "error: the probe copy of MBN1 did not settle on the inner tail current at the upper edge"
    let settled = 0
  end
  if copy_at_max_outer gt 1m
    echo "error: the probe copy of MB2 did not settle on the outer tail current at the upper edge"
    let settled = 0
  end
end
if settled eq 1
  let swing_margin = $swing_x_high - $vsw_up_a1_value
  print swing_margin
  let swing_margin = $swing_x_low + $vsw_down_a1_value
  print swing_margin
  let swing_margin = $swing_x_high - $vsw_up_a2_value
  print swing_margin
  let swing_margin = $swing_x_low + $vsw_down_a2_value
  print swing_margin
  let swing_margin = $swing_x_high - $vsw_up_x_value
  print swing_margin
  let swing_margin = $swing_x_low + $vsw_down_x_value
  print swing_margin
  let swing_margin = $swing_y_high - $vsw_up_b_value
  print swing_margin
  let swing_margin = $swing_y_low + $vsw_down_b_value
  print swing_margin
  let swing_headroom = $vsw_max_inner_value - $swing_x_high
  print swing_headroom
  let swing_headroom = $vsw_max_inner_value - $swing_x_low
  print swing_headroom
  let swing_headroom = $vsw_max_outer_value - $swing_y_high
  print swing_headroom
  let swing_headroom = $vsw_max_outer_value - $swing_y_low
  print swing_headroom
end
.endc
.end
