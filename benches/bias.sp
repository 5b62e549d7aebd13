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

* last exit of each signal from its band after each event: VBN 2 mV, VBP 5 mV, swing 3 mV
let n1 = abs(v(vbn) - vbn_1) / 2m
let p1 = abs(v(vbp) - vbp_1) / 5m
let s1 = abs(swing - swing_1) / 3m
let n2 = abs(v(vbn) - vbn_2) / 2m
let p2 = abs(v(vbp) - vbp_2) / 5m
let s2 = abs(swing - swing_2) / 3m
let n3 = abs(v(vbn) - vbn_3) / 2m
let p3 = abs(v(vbp) - vbp_3) / 5m
let s3 = abs(swing - swing_3) / 3m

meas tran up_vbn when n1=1 fall=last from=0 to=1.99u
meas tran up_vbp when p1=1 fall=last from=0 to=1.99u
meas tran up_swing when s1=1 fall=last from=0 to=1.99u
meas tran iref_vbn when n2=1 fall=last from=2u to=3.99u
meas tran iref_vbp when p2=1 fall=last from=2u to=3.99u
meas tran iref_swing when s2=1 fall=last from=2u to=3.99u
meas tran vdd_vbn when n3=1 fall=last from=4u to=5.99u
meas tran vdd_vbp when p3=1 fall=last from=4u to=5.99u
meas tran vdd_swing when s3=1 fall=last from=4u to=5.99u

* power-up from 0, the steps from their own instants; each is printed and judged on its own, and a
* value whose measure failed is dropped rather than printed again
unlet settle_ns
let settle_ns = up_vbn * 1e9
print settle_ns
unlet settle_ns
let settle_ns = up_vbp * 1e9
print settle_ns
unlet settle_ns
let settle_ns = up_swing * 1e9
print settle_ns
unlet settle_ns
let settle_ns = (iref_vbn - 2u) * 1e9
print settle_ns
unlet settle_ns
let settle_ns = (iref_vbp - 2u) * 1e9
print settle_ns
unlet settle_ns
let settle_ns = (iref_swing - 2u) * 1e9
print settle_ns
unlet settle_ns
let settle_ns = (vdd_vbn - 4u) * 1e9
print settle_ns
unlet settle_ns
let settle_ns = (vdd_vbp - 4u) * 1e9
print settle_ns
unlet settle_ns
let settle_ns = (vdd_swing - 4u) * 1e9
print settle_ns
echo "vbn = $&vbn_1"
echo "vbp = $&vbp_1"
echo "swing_ref = $&swing_ref_1"
echo "swing = $&swing_1"
.endc
.end
