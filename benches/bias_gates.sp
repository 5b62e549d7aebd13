bias_gates: the VBP loop of mcml_bias with few gates on its row, after a step of IREF

* IREF is ideal and steps up by 5 % at 100 ns; the run starts from the operating point
vdd vdd 0 {vdd}
vlevel level 0 pwl(0 {iref} 100n {iref} 100.1n {1.05 * iref})
bideal vdd iref i = v(level)
xbias iref vbn vbp vdd 0 mcml_bias

* a row of mcml_buf gates on VBN and VBP, inputs held at MCML levels, outputs open: the first on a
* supply of its own, the others as one instance on another; vgates tells the control part how many
vgates gates 0 {gates}
va a 0 {vdd - 0.04}
van a_n 0 {vdd - 0.36}
.if (gates >= 1)
vdd1 vdd1 0 {vdd}
xg1 a a_n y1 y1_n vbn vbp vdd1 0 mcml_buf
.endif
.if (gates >= 2)
vdd2 vdd2 0 {vdd}
xrest a a_n y2 y2_n vbn vbp vdd2 0 mcml_buf m={gates - 1}
.endif

.option method=gear
.control
set num_threads=1
tran 0.1n 600n 0 0.2n

* a loop that settles holds VBP still from 300 ns after the step on; one that rings does not
meas tran vbp_max max v(vbp) from=400n to=600n
meas tran vbp_min min v(vbp) from=400n to=600n
let vbp_pp_mv = (vbp_max - vbp_min) * 1e3
print vbp_pp_mv

* what the ringing does to the first gate: its differential output and its supply current, peak to
* peak over the same span, the latter in % of its settled tail current; printed, not judged
let ngates = v(gates)
if ngates[0] > 0
  let out = v(y1) - v(y1_n)
  meas tran out_max max out from=400n to=600n
  meas tran out_min min out from=400n to=600n
  let out_pp_mv = (out_max - out_min) * 1e3
  meas tran idd_max max i(vdd1) from=400n to=600n
  meas tran idd_min min i(vdd1) from=400n to=600n
  meas tran idd_avg avg i(vdd1) from=400n to=600n
  let idd_pp_pct = (idd_max - idd_min) / abs(idd_avg) * 100
  print out_pp_mv idd_pp_pct
end
.endc
.end
