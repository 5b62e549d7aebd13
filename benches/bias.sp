bias: start-up and settling of mcml_bias driving a row of 50 mcml_buf

* power-up ramp at 0, IREF step of 10 % at 2 us, VDD step of 5 % at 4 us
vdd vdd 0 pwl(0 0 10n {vdd} 4u {vdd} 4.01u '1.05*{vdd}')
iref vdd iref pwl(0 10u 2u 10u 2.01u 11u)
xbias iref vbn vbp vdd 0 mcml_bias

* the row, as one instance of 50 unit gates, and one gate for the swing
xrow vdd 0 r r_n vbn vbp vdd 0 mcml_buf m=50
xdut vdd 0 y y_n vbn vbp vdd 0 mcml_buf

.control
set num_threads=1
tran 0.5n 6u 0 0.5n
let swing = v(y) - v(y_n)
let swing_ref = v(xbias.vddf) - v(xbias.ref)

* settled values just before each event
meas tran vbn_1 find v(vbn) at=1.99u
meas tran vbp_1 find v(vbp) at=1.99u
meas tran swing_1 find swing at=1.99u
meas tran swing_ref_1 find swing_ref at=1.99u
meas tran vbn_2 find v(vbn) at=3.99u
meas tran vbp_2 find v(vbp) at=3.99u
meas tran swing_2 find swing at=3.99u
meas tran vbn_3 find v(vbn) at=5.99u
meas tran vbp_3 find v(vbp) at=5.99u
meas tran swing_3 find swing at=5.99u

* distance of each signal from its settled value after each event, in units of its band:
* VBN 2 mV, VBP 5 mV, swing 3 mV
let e1n = abs(v(vbn) - vbn_1) / 2m
let e1p = abs(v(vbp) - vbp_1) / 5m
let e1s = abs(swing - swing_1) / 3m
let e2n = abs(v(vbn) - vbn_2) / 2m
let e2p = abs(v(vbp) - vbp_2) / 5m
let e2s = abs(swing - swing_2) / 3m
let e3n = abs(v(vbn) - vbn_3) / 2m
let e3p = abs(v(vbp) - vbp_3) / 5m
let e3s = abs(swing - swing_3) / 3m

* last exit from the band, from power-up at 0 and from each step's own instant; a signal that never
* leaves its band has settled at once, and each time is printed and judged on its own
foreach band n p s
  meas tran peak max e1$band from=0 to=1.99u
  unlet settle_ns
  if peak ge 1
    meas tran exit when e1$band=1 fall=last from=0 to=1.99u
    let settle_ns = exit * 1e9
  else
    let settle_ns = 0
  end
  print settle_ns
end
foreach band n p s
  meas tran peak max e2$band from=2u to=3.99u
  unlet settle_ns
  if peak ge 1
    meas tran exit when e2$band=1 fall=last from=2u to=3.99u
    let settle_ns = (exit - 2u) * 1e9
  else
    let settle_ns = 0
  end
  print settle_ns
end
foreach band n p s
  meas tran peak max e3$band from=4u to=5.99u
  unlet settle_ns
  if peak ge 1
    meas tran exit when e3$band=1 fall=last from=4u to=5.99u
    let settle_ns = (exit - 4u) * 1e9
  else
    let settle_ns = 0
  end
  print settle_ns
end

echo "vbn = $&vbn_1"
echo "vbp = $&vbp_1"
echo "swing_ref = $&swing_ref_1"
echo "swing = $&swing_1"
.endc
.end
