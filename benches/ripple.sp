ripple: supply current of mcml_buf through input transitions, at a fan-out of {fanout}

vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbp vdd 0 mcml_bias

* design values as node voltages, for the control block
vicell pcell 0 {icell_mcml_buf}
vitail ptail 0 {itail}

* the cell under test is driven by an mcml_buf that drives nothing else; the inputs toggle every
* 6 ns, long enough for the output to finish its swing at fan-out 8, ss and -40 C
vin in 0 pulse({vdd} '{vdd}-0.3' 2n 100p 100p 5.9n 12n)
vin_n in_n 0 pulse('{vdd}-0.3' {vdd} 2n 100p 100p 5.9n 12n)
xdrv in in_n d d_n vbn vbp vdd 0 mcml_buf

vdut vddut 0 {vdd}
xdut d d_n y y_n vbn vbp vddut 0 mcml_buf

* fanout mcml_buf inputs on each output, as one instance whose outputs drive nothing
xload y y_n l l_n vbn vbp vdd 0 mcml_buf m={fanout}

.control
set num_threads=1
op
let static_swing = v(y) - v(y_n)
set static_value = $&static_swing

* the first period is left out; the next two are measured
tran 10p 38n 0 20p
let icell = v(pcell)
let itail = v(ptail)
let supply = -i(vdut)
meas tran high max supply from=13.5n to=38n
meas tran low min supply from=13.5n to=38n
meas tran average avg supply from=13.5n to=38n
meas tran output_high find v(y) at=25.9n
meas tran output_low find v(y) at=19.9n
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

* delay from the crossing of d and d_n to the crossing of y and y_n, both edges, only where the
* output switches, so that a stuck gate still has its ripple judged
if transition_pct gt 50
  let input_difference = v(d) - v(d_n)
  let output_difference = v(y) - v(y_n)
  meas tran input_rise when input_difference=0 rise=2
  meas tran output_rise when output_difference=0 rise=2
  meas tran input_fall when input_difference=0 fall=2
  meas tran output_fall when output_difference=0 fall=2
  let delay_rise_ps = (output_rise - input_rise) * 1e12
  let delay_fall_ps = (output_fall - input_fall) * 1e12
  print delay_rise_ps delay_fall_ps
end
.endc
.end
