ripple: supply current of mcml_buf through input transitions

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn vbp vdd 0 mcml_bias

* design values as node voltages, for the control block
vicell pcell 0 {icell_mcml_buf}
vitail ptail 0 {itail}

* input pair at the nominal levels, toggling every 4 ns so that each transition completes
vin in 0 pulse({vdd} '{vdd}-0.3' 2n 100p 100p 3.9n 8n)
vin_n in_n 0 pulse('{vdd}-0.3' {vdd} 2n 100p 100p 3.9n 8n)
xdrv in in_n d d_n vbn vbp vdd 0 mcml_buf

vdut vddut 0 {vdd}
xdut d d_n y y_n vbn vbp vddut 0 mcml_buf

* four mcml_buf inputs on each output
xl1 y y_n l1 l1_n vbn vbp vdd 0 mcml_buf
xl2 y y_n l2 l2_n vbn vbp vdd 0 mcml_buf
xl3 y y_n l3 l3_n vbn vbp vdd 0 mcml_buf
xl4 y y_n l4 l4_n vbn vbp vdd 0 mcml_buf

.control
set num_threads=1
op
let static_swing = v(y) - v(y_n)
set static_value = $&static_swing

tran 2p 42n 0 2p
let icell = v(pcell)
let itail = v(ptail)
let supply = -i(vdut)
meas tran high max supply from=9.5n to=42n
meas tran low min supply from=9.5n to=42n
meas tran average avg supply from=9.5n to=42n
meas tran output_high find v(y) at=17.9n
meas tran output_low find v(y) at=13.9n
let ripple_mean_ua = average * 1e6
* the peaks above and below I_cell are printed and judged on their own
let ripple_pct = abs(high - icell[0]) / itail[0] * 100
print ripple_pct
unlet ripple_pct
let ripple_pct = abs(icell[0] - low) / itail[0] * 100
print ripple_pct
print ripple_mean_ua

* share of the static swing that a half period ends with; a gate whose static swing is under 1 mV
* does not switch at all and counts as 0
let toggled = output_high - output_low
if abs($static_value) lt 1m
  let transition_pct = 0
else
  let transition_pct = toggled / abs($static_value) * 100
end
print transition_pct
.endc
.end
