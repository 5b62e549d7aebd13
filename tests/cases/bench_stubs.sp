* stand-in cells for the benches' own tests, made of ideal elements
* mcml_buf: an RC-limited differential output whose time constant is rise_r or fall_r times 50 fF,
* its swing cut to done after 1 ns, an input capacitance of input_c on each wire, and a supply
* current of stub_supply that bumps on rising and dips on falling transitions and carries load_gain times
* the current that the outputs drive into their loads; that current flows through a supply filter of
* filter_r and filter_c, and into the tail node through rtail, which a test may replace by a device
.subckt mcml_buf a a_n y y_n vbn vbp vdd vss
rfilter vdd vddf {filter_r}
cfilter vddf vss {filter_c}
rtail tail vss 1
cin a vss {input_c}
cin_n a_n vss {input_c}
bstate s vss v = v(a) > v(a_n) ? 1 : 0
bcharge sf vss i = (v(sf) - v(s)) / (v(s) > v(sf) ? rise_r : fall_r)
cstate sf vss 50f
bdone k vss v = time > 1n ? done : 1
bswing w vss v = 0.3 * (1 + 0.38 - v(vbp)) * v(k)
by yi vss v = v(vdd) - v(w) * (1 - v(sf))
byn yi_n vss v = v(vdd) - v(w) * v(sf)
ry yi y 100
ry_n yi_n y_n 100
bsupply vddf tail i = stub_supply + 4 * v(sf) * (1 - v(sf)) * (bump * v(s) - dip * (1 - v(s)))
+ + load_gain * (abs(v(yi) - v(y)) + abs(v(yi_n) - v(y_n))) / 100
.ends

* mcml_bias: VBN and VBP follow VDD and the IREF node through single time constants, VBP rings at
* 70 MHz with an amplitude of vbp_ring that lasts, and the replica's inner supply sits 40 mV under VDD
.subckt mcml_bias iref vbn vbp vdd vss
rref iref vss 10k
btn tn vss v = 0.45 * v(vdd) / 1.2 + 5 * (v(iref) - 0.1)
rn tn vbn 1k
cn vbn vss {tau_vbn / 1k}
btp tp vss v = 0.38 * v(vdd) / 1.2 + vbp_iref * (v(iref) - 0.1)
rp tp vbps 1k
cp vbps vss {tau_vbp / 1k}
vring vbp vbps sin(0 {vbp_ring} 70e6)
bvddf vddf vss v = v(vdd) - 0.04
bref ref vss v = v(vdd) - 0.31
.ends

* mcml_and2: the mcml_buf stand-in's output stage behind Y = A B, plus state_step of supply current in
* state 01 alone and low_step off the low level of Y in state 00 alone
.subckt mcml_and2 a a_n b b_n y y_n vbn vbp vdd vss
rfilter vdd vddf {filter_r}
cfilter vddf vss {filter_c}
rtail tail vss 1
cin a vss {input_c}
cin_n a_n vss {input_c}
cinb b vss {input_c}
cinb_n b_n vss {input_c}
bstate s vss v = (v(a) > v(a_n)) * (v(b) > v(b_n))
bzero z vss v = (v(a) < v(a_n)) * (v(b) < v(b_n))
bone o vss v = (v(a) < v(a_n)) * (v(b) > v(b_n))
bcharge sf vss i = (v(sf) - v(s)) / (v(s) > v(sf) ? rise_r : fall_r)
cstate sf vss 50f
bdone k vss v = time > 1n ? done : 1
bswing w vss v = 0.3 * (1 + 0.38 - v(vbp)) * v(k)
by yi vss v = v(vdd) - v(w) * (1 - v(sf)) - low_step * v(z)
byn yi_n vss v = v(vdd) - v(w) * v(sf)
ry yi y 100
ry_n yi_n y_n 100
bsupply vddf tail i = stub_supply + state_step * v(o) + 4 * v(sf) * (1 - v(sf)) * (bump * v(s) - dip * (1 - v(s)))
.ends

* mcml_xor2: the mcml_and2 stand-in with the state Y = A xor B, state_step in state 01 alone, low_step
* off the low level of Y in state 00 alone and stuck holding Y low in every state; each input steers
* over steer_v as a pair does, the outputs sit behind output_r, and s1 is pair_vgs under the higher B input
.subckt mcml_xor2 a a_n b b_n y y_n vbn vbp vdd vss
rfilter vdd vddf {filter_r}
cfilter vddf vss {filter_c}
rtail tail vss 1
cin a vss {input_c}
cin_n a_n vss {input_c}
cinb b vss {input_c}
cinb_n b_n vss {input_c}
bsteera pa vss v = 0.5 * (1 + tanh((v(a) - v(a_n)) / steer_v))
bsteerb pb vss v = 0.5 * (1 + tanh((v(b) - v(b_n)) / steer_v))
bstate s vss v = (1 - stuck) * (v(pa) * (1 - v(pb)) + (1 - v(pa)) * v(pb))
bzero z vss v = (v(a) < v(a_n)) * (v(b) < v(b_n))
bone o vss v = (v(a) < v(a_n)) * (v(b) > v(b_n))
bcharge sf vss i = (v(sf) - v(s)) / (v(s) > v(sf) ? rise_r : fall_r)
cstate sf vss 50f
bdone k vss v = time > 1n ? done : 1
bswing w vss v = 0.3 * (1 + 0.38 - v(vbp)) * v(k)
by yi vss v = v(vdd) - v(w) * (1 - v(sf)) - low_step * v(z)
byn yi_n vss v = v(vdd) - v(w) * v(sf)
ry yi y {output_r}
ry_n yi_n y_n {output_r}
bs1 s1 vss v = max(v(b), v(b_n)) - pair_vgs
bsupply vddf tail i = stub_supply + state_step * v(o) + 4 * v(sf) * (1 - v(sf)) * (bump * v(s) - dip * (1 - v(s)))
.ends

* mcml_ao21: an output stage behind Y = A1 A2 + B as in the mcml_and2 stand-in, on tail2, and an inner
* stage behind X = A1 A2 on x and x_n, on tail1; each tail carries stub_supply, tail_split moves a share
* of it from tail2 to tail1, and bypass flows from vddf to vss past both. state_step flows in state 011
* alone, low_step is taken off the low level of Y in state 000 alone and inner_low_step off that of X_N in
* state 111 alone; inner_done and inner_stuck act on X as done and stuck do on Y, and bump and dip
* follow the transitions of Y alone
.subckt mcml_ao21 a1 a1_n a2 a2_n b b_n y y_n vbn vbp vdd vss
rfilter vdd vddf {filter_r}
cfilter vddf vss {filter_c}
rtail1 tail1 vss 1
rtail2 tail2 vss 1
cina1 a1 vss {input_c}
cina1_n a1_n vss {input_c}
cina2 a2 vss {input_c}
cina2_n a2_n vss {input_c}
cinb b vss {input_c}
cinb_n b_n vss {input_c}
binner xs vss v = (1 - inner_stuck) * (v(a1) > v(a1_n)) * (v(a2) > v(a2_n))
bstate s vss v = (1 - stuck) * (1 - (1 - (v(a1) > v(a1_n)) * (v(a2) > v(a2_n))) * (v(b) < v(b_n)))
bzero z vss v = (v(a1) < v(a1_n)) * (v(a2) < v(a2_n)) * (v(b) < v(b_n))
bone o vss v = (v(a1) < v(a1_n)) * (v(a2) > v(a2_n)) * (v(b) > v(b_n))
ball h vss v = (v(a1) > v(a1_n)) * (v(a2) > v(a2_n)) * (v(b) > v(b_n))
bchargex xf vss i = (v(xf) - v(xs)) / (v(xs) > v(xf) ? rise_r : fall_r)
cstatex xf vss 50f
bcharge sf vss i = (v(sf) - v(s)) / (v(s) > v(sf) ? rise_r : fall_r)
cstate sf vss 50f
bdonex kx vss v = time > 1n ? inner_done : 1
bdone k vss v = time > 1n ? done : 1
bswingx wx vss v = 0.3 * (1 + 0.38 - v(vbp)) * v(kx)
bswing w vss v = 0.3 * (1 + 0.38 - v(vbp)) * v(k)
bx x vss v = v(vdd) - v(wx) * (1 - v(xf))
bx_n x_n vss v = v(vdd) - v(wx) * v(xf) - inner_low_step * v(h)
by yi vss v = v(vdd) - v(w) * (1 - v(sf)) - low_step * v(z)
byn yi_n vss v = v(vdd) - v(w) * v(sf)
ry yi y 100
ry_n yi_n y_n 100
bsupply1 vddf tail1 i = stub_supply * (1 + tail_split)
bsupply2 vddf tail2 i = stub_supply * (1 - tail_split) + state_step * v(o) + 4 * v(sf) * (1 - v(sf)) * (bump * v(s) - dip * (1 - v(s)))
bbypass vddf vss i = bypass
.ends
