xor2_ripple: supply current of mcml_xor2 through every input transition, at a fan-out of {fanout}

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbp vdd 0 mcml_bias

* tail size as in cells/mcml_xor2/mcml_xor2.cdl
.param tail_w=6u tail_l=3u tail_ng=2

* design values as node voltages, for the control block
vicell pcell 0 {icell_mcml_xor2}
vitail ptail 0 {itail}

* each input from an mcml_buf that drives nothing else; the inputs walk every one of the twelve
* transitions between the four states (00 01 00 10 00 11 01 10 11 10 01 11 00), one every 10 ns
vina ina 0 pwl(0 '{vdd}-0.3' 21.95n '{vdd}-0.3' 22.05n {vdd} 31.95n {vdd} 32.05n '{vdd}-0.3' 41.95n '{vdd}-0.3' 42.05n {vdd} 51.95n {vdd} 52.05n '{vdd}-0.3' 61.95n '{vdd}-0.3' 62.05n {vdd} 91.95n {vdd} 92.05n '{vdd}-0.3' 101.95n '{vdd}-0.3' 102.05n {vdd} 111.95n {vdd} 112.05n '{vdd}-0.3')
vina_n ina_n 0 pwl(0 {vdd} 21.95n {vdd} 22.05n '{vdd}-0.3' 31.95n '{vdd}-0.3' 32.05n {vdd} 41.95n {vdd} 42.05n '{vdd}-0.3' 51.95n '{vdd}-0.3' 52.05n {vdd} 61.95n {vdd} 62.05n '{vdd}-0.3' 91.95n '{vdd}-0.3' 92.05n {vdd} 101.95n {vdd} 102.05n '{vdd}-0.3' 111.95n '{vdd}-0.3' 112.05n {vdd})
vinb inb 0 pwl(0 '{vdd}-0.3' 1.95n '{vdd}-0.3' 2.05n {vdd} 11.95n {vdd} 12.05n '{vdd}-0.3' 41.95n '{vdd}-0.3' 42.05n {vdd} 61.95n {vdd} 62.05n '{vdd}-0.3' 71.95n '{vdd}-0.3' 72.05n {vdd} 81.95n {vdd} 82.05n '{vdd}-0.3' 91.95n '{vdd}-0.3' 92.05n {vdd} 111.95n {vdd} 112.05n '{vdd}-0.3')
vinb_n inb_n 0 pwl(0 {vdd} 1.95n {vdd} 2.05n '{vdd}-0.3' 11.95n '{vdd}-0.3' 12.05n {vdd} 41.95n {vdd} 42.05n '{vdd}-0.3' 61.95n '{vdd}-0.3' 62.05n {vdd} 71.95n {vdd} 72.05n '{vdd}-0.3' 81.95n '{vdd}-0.3' 82.05n {vdd} 91.95n {vdd} 92.05n '{vdd}-0.3' 111.95n '{vdd}-0.3' 112.05n {vdd})
xdrva ina ina_n a a_n vbn vbp vdd 0 mcml_buf
xdrvb inb inb_n b b_n vbn vbp vdd 0 mcml_buf

vdut vddut 0 {vdd}
vssdut ssdut 0 0
xdut a a_n b b_n y y_n vbn vbp vddut ssdut mcml_xor2

* fanout mcml_buf inputs on each output, as one instance whose outputs drive nothing
xload y y_n l l_n vbn vbp vdd 0 mcml_buf m={fanout}

* probe copy of the tail at rest, for VDSAT only, as in the swing bench
fqt 0 qtd vssdut 1
cqt qtd 0 1p
bqg qg 0 v = v(vbn) + 0.2 * tanh(5e3 * (v(qtd) - v(xdut.tail)))
xqt qtd qg 0 0 sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} mm_ok=0

.control
set num_threads=1
save all @n.xqt.nsg13_lv_nmos[vdss]
op
let static_swing = v(y) - v(y_n)
set static_value = $&static_swing
let vdsat = @n.xqt.nsg13_lv_nmos[vdss]
print vdsat
set vdsat_value = $&vdsat
let copy = abs(v(qtd) - v(xdut.tail))
set copy_value = $&copy

tran 20p 122n 0 100p
let icell = v(pcell)
let itail = v(ptail)
let supply = -i(vdut)
meas tran high max supply from=1.9n to=122n
meas tran low min supply from=1.9n to=122n
* the peaks above and below I_cell are printed and judged on their own
let ripple_pct = abs(high - icell[0]) / itail[0] * 100
print ripple_pct
unlet ripple_pct
let ripple_pct = abs(icell[0] - low) / itail[0] * 100
print ripple_pct

* share of the static swing, with the sign of the state's output, that each state ends with; a gate
* whose static swing is under 1 mV does not switch at all and counts as 0
meas tran end_1 find v(y) at=11.9n
meas tran end_n_1 find v(y_n) at=11.9n
let transition_pct = (end_1 - end_n_1) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_2 find v(y) at=21.9n
meas tran end_n_2 find v(y_n) at=21.9n
let transition_pct = -(end_2 - end_n_2) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_3 find v(y) at=31.9n
meas tran end_n_3 find v(y_n) at=31.9n
let transition_pct = (end_3 - end_n_3) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_4 find v(y) at=41.9n
meas tran end_n_4 find v(y_n) at=41.9n
let transition_pct = -(end_4 - end_n_4) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_5 find v(y) at=51.9n
meas tran end_n_5 find v(y_n) at=51.9n
let transition_pct = -(end_5 - end_n_5) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_6 find v(y) at=61.9n
meas tran end_n_6 find v(y_n) at=61.9n
let transition_pct = (end_6 - end_n_6) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_7 find v(y) at=71.9n
meas tran end_n_7 find v(y_n) at=71.9n
let transition_pct = (end_7 - end_n_7) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_8 find v(y) at=81.9n
meas tran end_n_8 find v(y_n) at=81.9n
let transition_pct = -(end_8 - end_n_8) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_9 find v(y) at=91.9n
meas tran end_n_9 find v(y_n) at=91.9n
let transition_pct = (end_9 - end_n_9) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_10 find v(y) at=101.9n
meas tran end_n_10 find v(y_n) at=101.9n
let transition_pct = (end_10 - end_n_10) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_11 find v(y) at=111.9n
meas tran end_n_11 find v(y_n) at=111.9n
let transition_pct = -(end_11 - end_n_11) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct
meas tran end_12 find v(y) at=121.9n
meas tran end_n_12 find v(y_n) at=121.9n
let transition_pct = -(end_12 - end_n_12) / abs($static_value) * 100 * (abs($static_value) ge 1m)
print transition_pct

* delay from the crossing of the input that switches to the crossing of y and y_n, where one input
* switches; where both do, the output only glitches
let da = v(a) - v(a_n)
let db = v(b) - v(b_n)
let dy = v(y) - v(y_n)
meas tran input_1 when db=0 cross=1 from=1.5n to=3.5n
meas tran output_1 when dy=0 cross=1 from=1.5n to=11.5n
let delay_b_ps = (output_1 - input_1) * 1e12
print delay_b_ps
meas tran input_2 when db=0 cross=1 from=11.5n to=13.5n
meas tran output_2 when dy=0 cross=1 from=11.5n to=21.5n
let delay_b_ps = (output_2 - input_2) * 1e12
print delay_b_ps
meas tran input_3 when da=0 cross=1 from=21.5n to=23.5n
meas tran output_3 when dy=0 cross=1 from=21.5n to=31.5n
let delay_a_ps = (output_3 - input_3) * 1e12
print delay_a_ps
meas tran input_4 when da=0 cross=1 from=31.5n to=33.5n
meas tran output_4 when dy=0 cross=1 from=31.5n to=41.5n
let delay_a_ps = (output_4 - input_4) * 1e12
print delay_a_ps
meas tran input_6 when da=0 cross=1 from=51.5n to=53.5n
meas tran output_6 when dy=0 cross=1 from=51.5n to=61.5n
let delay_a_ps = (output_6 - input_6) * 1e12
print delay_a_ps
meas tran input_8 when db=0 cross=1 from=71.5n to=73.5n
meas tran output_8 when dy=0 cross=1 from=71.5n to=81.5n
let delay_b_ps = (output_8 - input_8) * 1e12
print delay_b_ps
meas tran input_9 when db=0 cross=1 from=81.5n to=83.5n
meas tran output_9 when dy=0 cross=1 from=81.5n to=91.5n
let delay_b_ps = (output_9 - input_9) * 1e12
print delay_b_ps
meas tran input_11 when da=0 cross=1 from=101.5n to=103.5n
meas tran output_11 when dy=0 cross=1 from=101.5n to=111.5n
let delay_a_ps = (output_11 - input_11) * 1e12
print delay_a_ps

* tail headroom at its least over every transition, against the tail's VDSAT at rest
meas tran tail_least min v(xdut.tail) from=1.9n to=122n
if $copy_value gt 1m
  echo "error: the tail probe copy did not settle on the tail's current and VDS"
else
  let stack_headroom_crossing = tail_least - $vdsat_value
  print stack_headroom_crossing
end
.endc
.end
