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
let swing_ref = v(vdd) - v(xbias.ref)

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

* distance from the settled values in units of the bands: VBN 2 mV, VBP 5 mV, swing 3 mV
let n1 = abs(v(vbn) - vbn_1) / 2m
let p1 = abs(v(vbp) - vbp_1) / 5m
let s1 = abs(swing - swing_1) / 3m
let band1 = n1 * (n1 ge p1) + p1 * (n1 lt p1)
let band1 = band1 * (band1 ge s1) + s1 * (band1 lt s1)
let n2 = abs(v(vbn) - vbn_2) / 2m
let p2 = abs(v(vbp) - vbp_2) / 5m
let s2 = abs(swing - swing_2) / 3m
let band2 = n2 * (n2 ge p2) + p2 * (n2 lt p2)
let band2 = band2 * (band2 ge s2) + s2 * (band2 lt s2)
let n3 = abs(v(vbn) - vbn_3) / 2m
let p3 = abs(v(vbp) - vbp_3) / 5m
let s3 = abs(swing - swing_3) / 3m
let band3 = n3 * (n3 ge p3) + p3 * (n3 lt p3)
let band3 = band3 * (band3 ge s3) + s3 * (band3 lt s3)

* last exit from the band after each event
meas tran power_up when band1=1 fall=last from=0 to=1.99u
meas tran iref_step when band2=1 fall=last from=2u to=3.99u
meas tran vdd_step when band3=1 fall=last from=4u to=5.99u

let power_up_ns = power_up * 1e9
let iref_step_ns = (iref_step - 2u) * 1e9
let vdd_step_ns = (vdd_step - 4u) * 1e9
let measured = power_up_ns + iref_step_ns + vdd_step_ns
if measured ge 0
  let settle_ns = power_up_ns
  print settle_ns
  let settle_ns = iref_step_ns
  print settle_ns
  let settle_ns = vdd_step_ns
  print settle_ns
else
  echo "error: a settling time was not measured"
end
echo "vbn = $&vbn_1"
echo "vbp = $&vbp_1"
echo "swing_ref = $&swing_ref_1"
echo "swing = $&swing_1"
.endc
.end
