bias: start-up and settling of mcml_bias driving a row of 50 mcml_buf

* power-up ramp from 0 over {ramp}, IREF step of 10 % towards the middle of its range at 3 us,
* VDD step of 5 % at 5 us
.param iref_step = {iref < 10.5u ? 1.1 * iref : 0.9 * iref}
vdd vdd 0 pwl(0 0 {ramp} {vdd} 5u {vdd} 5.01u '1.05*{vdd}')
vlevel level 0 pwl(0 {iref} 3u {iref} 3.01u {iref_step})
vpowered s90 0 {0.9 * vdd}

* IREF either ideal and present from t = 0, or (mirror = 1) from a PMOS mirror on the same VDD whose
* input sink needs about 0.1 V, as a reference block's NMOS would
bideal vdd iref i = (1 - {mirror}) * v(level)
bsink ird 0 i = {mirror} * v(level) * (1 - exp(-max(v(ird), 0) / 25m))
xird ird ird vdd vdd sg13_lv_pmos w=4u l=2u ng=1 mm_ok=0
xirm iref ird vdd vdd sg13_lv_pmos w=4u l=2u ng=1 mm_ok=0
xbias iref vbn vbp vdd 0 mcml_bias

* the row, as one instance of 50 unit gates, and a gate driven by a gate
xrow vdd 0 r r_n vbn vbp vdd 0 mcml_buf m=50
xdrv vdd 0 d d_n vbn vbp vdd 0 mcml_buf
vssdut ssdut 0 0
xdut d d_n y y_n vbn vbp vdd ssdut mcml_buf

.control
set num_threads=1
tran 1n 7u 0 2n
let swing = v(y) - v(y_n)
let swing_ref = v(xbias.vddf) - v(xbias.ref)
meas tran powered when v(vdd)=v(s90) rise=1

* settled values just before each event
meas tran vbn_1 find v(vbn) at=2.99u
meas tran vbp_1 find v(vbp) at=2.99u
meas tran swing_1 find swing at=2.99u
meas tran swing_ref_1 find swing_ref at=2.99u
meas tran vddf_1 find v(xdut.vddf) at=2.99u
meas tran tail_1 find i(vssdut) at=2.99u
meas tran vbn_2 find v(vbn) at=4.99u
meas tran vbp_2 find v(vbp) at=4.99u
meas tran swing_2 find swing at=4.99u
meas tran vbn_3 find v(vbn) at=6.99u
meas tran vbp_3 find v(vbp) at=6.99u
meas tran swing_3 find swing at=6.99u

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

* last exit from the band, from VDD at 90 % and from each step's own instant; a signal that never
* leaves its band has settled at once, and each time is printed and judged on its own
foreach band n p s
  meas tran peak max e1$band from=$&powered to=2.99u
  unlet settle_ns
  if peak ge 1
    meas tran exit when e1$band=1 fall=last from=$&powered to=2.99u
    let settle_ns = (exit - powered) * 1e9
  else
    let settle_ns = 0
  end
  print settle_ns
end
foreach band n p s
  meas tran peak max e2$band from=3u to=4.99u
  unlet settle_ns
  if peak ge 1
    meas tran exit when e2$band=1 fall=last from=3u to=4.99u
    let settle_ns = (exit - 3u) * 1e9
  else
    let settle_ns = 0
  end
  print settle_ns
end
foreach band n p s
  meas tran peak max e3$band from=5u to=6.99u
  unlet settle_ns
  if peak ge 1
    meas tran exit when e3$band=1 fall=last from=5u to=6.99u
    let settle_ns = (exit - 5u) * 1e9
  else
    let settle_ns = 0
  end
  print settle_ns
end

* start-up of the driven gate: first time from VDD at 90 % that its output holds 90 % of the
* settled swing, and the largest swing and the time spent above 110 % of it after VDD at 90 %
let valid = swing ge 0.9 * swing_1
meas tran valid_at when valid=0.5 rise=last from=0 to=2.99u
let valid_ns = max(valid_at - powered, 0) * 1e9
meas tran swing_peak max swing from=$&powered to=2.99u
let overshoot = swing_peak / swing_1
let above = swing gt 1.1 * swing_1
meas tran above_s integ above from=$&powered to=2.99u
let overshoot_ns = above_s * 1e9
print valid_ns overshoot overshoot_ns

echo "vbn = $&vbn_1"
echo "vbp = $&vbp_1"
echo "swing_ref = $&swing_ref_1"
echo "swing = $&swing_1"
echo "vddf = $&vddf_1"
let tail_ua = tail_1 * 1e6
echo "tail_ua = $&tail_ua"
.endc
.end
