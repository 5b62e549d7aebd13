Design review
=============

The plan has had three rounds of review. The first (findings F1 to F9) worked concrete cases with the kit's models before any design work. A second reading of the plan and its specification gave the cases S1 to S5, which were taken into the plan as the changes C1 to C5. A separate review then took those changes on their own, against the plan alone, and worked them at the worst corner (R1 to R8). The gate style chosen after the first cells, an in-cell supply filter, had a review of its own in the same way (P1 to P3), and the two-level prototypes added P4. The loads sized for matching, with the IREF range and the start-up from a mirror, had one too (Q1 to Q6). The changes and fixes are recorded here and in the cells' configuration, and no limit was eased. A finding whose cell or bench is not built yet stays open here and has a row in signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - F1
     - A cell with level shifters draws more than I_tail at rest, so a ripple reference of I_tail alone used up the whole limit, and a clean mcml_buf failed ripple with a plain mirror.
     - high
     - Ripple is taken from the stated I_cell, a design value, and divided by I_tail. A static offset of at most 3 % is held by rest_current.
     - Rows ripple and rest_current for mcml_buf at tt and ss, -40 C and 125 C. The fault tail_gate_on_vdd must fail ripple. Open for the later cells.
   * - F2
     - A source follower shifts a lower input by a whole VGS, which leaves a two-level tail below saturation at ss and its current 15 to 50 % low.
     - high
     - Lower inputs are shifted by 0.15 to 0.25 V with a low-drop shifter, or the cell takes a single-level topology, with a headroom budget per cell.
     - Open: stack_headroom and rest_current of mcml_and2 and the later two-level cells. mcml_buf's stack_headroom row holds its tail above saturation at ss.
   * - F3
     - V_sw,min came from a bare pair, not through the shifter, and V_sw,max was above what the next pair allows. A halved load raises the swing, so a fault aimed at swing_margin could not be caught.
     - medium
     - V_sw,min and V_sw,max are derived per pair level from the dc_switch sweep, and the load fault is aimed at balance.
     - Rows swing_margin and swing_headroom for mcml_buf. The fault load_halved must fail balance. The square-law hand check of V_sw,min after each signoff run. Open for lower levels through a shifter.
   * - F4
     - Per-bit DPA under Hamming-weight leakage ranks a wrong key above the correct one for almost every suitable S-box, so a per-bit gate fails on correct code.
     - high
     - DPA sums the four signed difference traces and is gated on that sum. Per-bit ranks are reported only.
     - Open: the demonstrator and its attack rows.
   * - F5
     - 512 transient runs of the full study took about 360 core-minutes, far over CI's hour.
     - high
     - A budget of 120 core-minutes, two keys in CI, runs from the cleared state's operating point, and the full table as a study.
     - Each phase of `make test` prints its core-minutes. Open: the demonstrator's measured run time.
   * - F6
     - The demonstrator's configuration with only tt and ss cannot be read by signoff for kind analog.
     - high
     - The demonstrator adds ff (1.32 V, -40 C).
     - Open: signoff/sbox.toml.
   * - F7
     - Two bias cells on one IREF pin split the reference, and the replica loop hid the low tails.
     - high
     - One IREF pin for each mcml_bias, and the block's resting current is held to the sum of its cells' I_cell.
     - Open: sbox_rest_current.
   * - F8
     - The VSS offset between a bias cell and a far tail moves the tail by about 1 % per millivolt at ss.
     - medium
     - mcml_bias near the middle of its row, rail straps at a stated interval, 3 mV at most.
     - Open: the rail-drop hand calculation and an RC-extracted operating point of the block.
   * - F9
     - A plain mirror cannot hold one-level and two-level tails in a 10 % window at ss.
     - medium
     - VBN from a replica of the two-level stack, long-channel tails, I_cell stated per cell.
     - Rows rest_current and tail_current for mcml_buf at tt and ss, -40 C and 125 C. Open for the two-level cells.

Second reading of the plan
--------------------------

These cases were found by reading the plan. Each was taken as a change to the plan, and the changes went through their own review before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 45 10 40

   * - id
     - case
     - state
     - change
   * - S1
     - No row checks that the MCML block computes S(P xor K). A wrong, stuck or early-captured block would leak less and look more resistant.
     - not built yet
     - C1: binding row sbox_function on every CI trace of both designs, and on all 16 plaintexts of one key at ss and ff.
   * - S2
     - I_cell was to be generated from the same report that measures the current, so a tail 25 % low passed every row. With mcml_bias's replica tail drawn 1 um wider than designed, the tails ran at 14.0 to 15.0 uA on the schematic at tt and ss (-40 and 125 C), while the swing held at 0.27 to 0.33 V and balance below 0.001 %.
     - fixed
     - C2: I_cell and I_tail are design values in the limits file (corner parameters), and the row tail_current holds each tail to 18 to 22 uA. In the same run rest_current read 25 to 30 %. The planted fault bias_tail_low makes that change and must fail tail_current.
   * - S3
     - The converters' VDDC PMOS would sit in the VDD well, so a VDDC-first power-up forward-biases their junctions and data-dependent well current reaches VDD.
     - not built yet
     - C3: the converters' PMOS get their own VDDC well, and a VDDC-first power-up bench is added.
   * - S4
     - Stacking different cells across a shared rail, or at a site offset, could merge tap contacts that only a cell over its own flipped copy keeps apart.
     - template fixed, array not built yet
     - C4: rail contacts and taps on one site-periodic pattern, other shapes clear of the top and bottom edges, and mcml_abut with different-cell and offset stacks.
   * - S5
     - mcml_ao21 and mcml_oa21 need three pair levels in one tree, which do not fit in 1.08 V.
     - not built yet
     - C5: both are split cells with two tails, and I_cell is the sum of all tails and shifter sources of a cell.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - With C5, 3 % of a summed I_cell above 66.7 uA exceeds the whole 2 uA ripple limit. Two tails at 21.2 uA each passed tail_current and failed ripple at rest, with no dynamic part.
     - medium
     - rest_current is taken against I_tail as well as I_cell (the bench prints the offset over I_tail), so the static part never takes more than 3 of the 10 points of ripple, whatever the number of tails.
     - rest_current of mcml_buf, where both references are equal. Open for the split cells, with a planted fault that widens one tail of mcml_and4 by 5 %.
   * - R2
     - The rows see only Y and Y_N, so the internal gate of a split cell is unchecked. An internal load at half width gave 86 to 105 % internal balance with 2 to 5 % at the port.
     - medium
     - The internal pair of a split cell is labelled, and the swing and dc_switch benches report every gate of the cell.
     - Open: mcml_ao21, mcml_oa21, mcml_and3 and mcml_and4, each with a planted internal-load fault.
   * - R3
     - A contact pattern fixed to the site grid but not symmetric under an x mirror fails Cnt.b when a cell lies over an x-mirrored one (contacts at 0.12 + 0.48 k gave a 0.08 um gap).
     - medium
     - Rail contacts and tap contacts are centred on site centres (0.24 + 0.48 k), a pattern that maps onto itself under x to W - x.
     - The template test of the tap pattern. Open: x-mirrored stacks in mcml_abut.
   * - R4
     - Two converters stacked across VSS have VDDC wells on different nets. Half of NW.b from the edges leaves them 0.62 um apart against the 1.8 um of NW.b1.
     - low
     - The VDDC well keeps 0.9 um from all four cell edges.
     - Open: the converters and their stacks in mcml_abut.
   * - R5
     - The flip-flop row's NWell reaches 0.39 um beyond its top edge and would face an MCML row's VDD well.
     - low
     - The flip-flop row meets an MCML row only on a shared VSS rail, or keeps 2.19 um from any VDD well.
     - Open: snic/place.py and the demonstrator's drc.
   * - R6
     - C1's runs at ss and ff double the demonstrator's transient runs against its 25 core-minute share.
     - medium
     - sbox_function is read from the ss and ff runs that sbox_ripple already needs.
     - Open: the demonstrator's printed core-minutes.
   * - R7
     - The flip-flops need up to 0.56 ns from clock to Q at ss, and C1 gave no sample time.
     - low
     - Q is sampled 0.6 ns or more after the capture edge, and no run ends before that.
     - Open: a test of the trace bench's sample time.
   * - R8
     - tail_current's scope was unclear: the ff clause had no bench in the cells' configuration, and the bias replica and shifter sources are not 20 uA tails.
     - low
     - tail_current covers the logic tails that the swing bench prints, at tt and ss, -40 C and 125 C. The demonstrator holds its tails at ff through sbox_rest_current.
     - Row tail_current for mcml_buf.

The review of the changes also measured two figures of the plan outside them. A level shift of 0.15 V leaves the lower pair 15 to 22 mV short of saturation at ss and 125 C, so the two-level cells take the upper part of the 0.15 to 0.25 V range. A tail wide enough for headroom at 125 C (8 um by 0.5 um) moves 1.3 to 2 % per millivolt of VSS offset, against about 1 % for the narrow, long tails, so the strap interval is set for the tail that the cells use.

Findings of the design work
---------------------------

These were found while the cells were designed and drawn. Each figure comes from the run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - mcml_buf's supply current rises by 16 to 25 % of I_tail at each output crossing, against 10 % (`signoff run signoff/mcml.toml` on commit 52ac5fa, extracted cell), and by 9 to 25 % over fan-outs of 1, 4 and 8 on the redrawn cell (commit e3136e3). The first reading took the triode loads' concave I-V as the cause. Taken apart term by term on the redrawn cell (table below), the largest term at fan-out 4 and 8 is the charge that the driven gates' tail nodes draw through the cell's outputs when those outputs cross: holding them removes 16 and 20 points at tt and 25 C, 10 and 13 at ss and 125 C. The cell's own loads come second: linear resistors in their place lower the peak above I_cell by 14 to 16 points at tt but open a dip below it of 7 to 19 %. At fan-out 1 no single term dominates.
     - high
     - Fixed by the gate style (below): a supply filter in every cell, a PMOS of 1 um by 0.13 um in triode from VDD and 72 um2 of NMOS gate capacitor on the inner supply, with a filtered replica in mcml_bias. Earlier attempts, none of which reached 10 %: sizing the loads and pair, a smaller swing, PMOS diodes beside the loads, compensating NMOS devices from VDD to the tail node (9.5 to 85 %), and the capacitor change C6 (not built after its review, W1 to W6 below).
     - Row ripple at fan-outs of 1, 4 and 8, tt and ss, -40 to 125 C: 0.0 to 4.6 % on commit f925ed7. The fault filter_removed (ripple 16.0 %) and tail_gate_on_vdd (105 %) must fail it, and both do.
   * - D2
     - A tail's current still changes 5 to 9 % between a drain-source voltage of 0.3 and 0.55 V at L = 8 um. With VBN from a two-level replica, mcml_buf carried 20.7 to 21.6 uA and failed rest_current.
     - high
     - mcml_bias's replica copies mcml_buf's one-level stack, which holds mcml_buf within 2 % of 20 uA. This departs from the plan. A review of the departure (V1 to V4) shows that it does not hold the two-level cells, so it stands only for mcml_buf.
     - rest_current and tail_current of mcml_buf. Open for the two-level cells.
   * - D3
     - The ripple bench only asked the output to move by 0.1 V, so a cell slowed until it never finished its swing (as the capacitor variants of D1 were) would have passed ripple.
     - medium
     - The bench toggles at fan-outs of 1, 4 and 8 and prints the share of the static swing that each half period ends with, and the row ripple_transitions holds it at 90 % or more (91.8 % at worst with 5 ns half periods, ss, fan-out 8, -40 C, commit e3136e3; 90.9 % with 6 ns on commit 586dbed, since the loads grew for matching). A gate that does not switch at all counts as 0 %, and its ripple is still printed and judged.
     - Row ripple_transitions, and the bench's test on stand-in cells at 89 and 91 % of the swing.
   * - D4
     - At -40 C the VBP loop of mcml_bias broke into a growing oscillation of about 7.5 ns period once the gates in the ripple bench switched. VBP moved by up to 60 mV, the low level of a switching gate wandered by 0.2 V, and the driver's swing reached 0.63 V at ss. The bias bench, whose gates do not switch, did not show it.
     - high
     - MCB, an NMOS gate capacitor between VBP and VDD in mcml_bias (24 um2 then, 96 um2 behind MCR since D6, with 36 um2 on VBP itself since D9), which makes VBP the OTA's dominant pole. With it the output ends each half period at its static swing at every corner and temperature, and a PMOS capacitor of the same area held VBP to 2 mV peak to peak at ss and -40 C (schematic).
     - The swing check of the ripple bench at tt and ss, -40 C.
   * - D5
     - The extracted mcml_buf took 308 ps at fan-out 4 against 155 ps on its schematic (tt, 25 C), and 329 against 161 ps at ss and 125 C, on the ripple bench of commit e3136e3 with the layout of commit 1a357a9. In `signoff extract` of that layout each driven input carried about 1.9 fF of wire, 0.66 fF of it to A_N, and the parallel Metal2 runs where Y and Y_N crossed coupled them by 1.34 fF. The redrawn cell (four-finger pairs under their own loads, no crossing) takes 283 and 300 ps, 1.83 and 1.86 times its schematic. The two Metal2 pin pairs alone, adjacent over the whole pin span as the template places them, take 0.56 fF between the pins of a pair and 0.13 fF from each pin to ground by the kit's extraction rules. With only these in the netlist the cell takes 221 ps at tt and 233 ps at ss, 1.42 and 1.45 times, so no layout within the template reaches the target of 1.3 times. The rest lies mostly in the devices' own contact columns next to the gate and source, and in the gate bars.
     - medium
     - The redrawn layout. The template is left as it is, because a change to the pin pitch or span is a change to the plan, which needs its own review.
     - The ripple bench prints both delays at every point; the delay hand check after each sign-off run; the pins-only variant of the ripple study. Open in signoff/pending.
   * - D6
     - With 0 to 2 gates at -40 C the VBP loop rang (-19 degrees at ss, 9 uA).
     - high
     - MCB 96 um2 behind MCR, MO5 1.5 um, MO8 and MO9 8 um: at least 51.7 degrees.
     - Row bias_gates.
   * - D7
     - mcml_ao21 nested its left pins as A1, A2, A2_N, A1_N, so A1 and A1_N lay three tracks apart.
     - low
     - The pin order A2, A2_N, A1, A1_N, with A1's wires still on either side of VDDF.
     - tests/test_pin_pairs.py on every committed LEF.
   * - D8
     - The manual dated valid data from a gate driven at the rails, limited Q1 to ss and -40 C, and named no corners for the rows.
     - low
     - Restated in the manual.
     - Runs outside CI on commit 4e0c587.
   * - D9
     - Behind MCR, MCB missed the kick of gates switching together, and mcml_ao21's supply current moved 12.7 % of I_tail.
     - high
     - MCD, 36 um2 on VBP: 9.58 % at worst.
     - Row ao21_multi_move, which the fault mcd_removed must fail.

Review of the replica departure
-------------------------------

V1 to V4 were worked on the first version of the replica, in which a source follower drove the replica tail's gate from the IREF node. V1 and V2 turn on the tails' drain voltage at a given VBN, not on how the replica sets VBN, so they are taken to stand for the present diode replica too. They were not run again on it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - V1
     - A two-level tail on this VBN, widened by 5 %, carries 19.2 to 20.4 uA with a 0.2 V level shift over tt and ss, -40 to 125 C, a spread of 6.7 % that no width closes. A 0.25 V shift spreads by 12 % or more, a 0.15 V shift by 3.0 to 3.3 %.
     - high
     - Open. Bias the two-level tails from a two-level replica on their own track, lower every tail's overdrive, or state a smaller shift, to be decided with mcml_and2.
     - Open: rest_current and tail_current of mcml_and2.
   * - V2
     - In the same stack the tail current dips by 8.6 to 18.8 % at the lower pair's crossing at ss (DC sweep).
     - medium
     - Open. A minimum tail VDS at the crossing, held by stack_headroom.
     - Open: ripple and stack_headroom of mcml_and2.
   * - V3
     - The IREF pin sat 0.12 V below VDD at ss and -40 C. Fed from a PMOS mirror on VDD, mcml_buf's tail ran 6.5 to 20.5 % low at ss and -40 C, and a 50 mV step of VDD moved it by 2.2 uA.
     - high
     - Fixed. The replica's tail MNT is a diode on the IREF pin, with no follower, so the pin sits one gate-source voltage above VSS, at least 0.578 V below VDD at tt and ss. Copying IREF through an NMOS and a PMOS mirror instead left the tails 3 to 6 % low at ss, and a loop amplifier on the pin did not reach 45 degrees of phase margin with 3 % accuracy.
     - The swing bench takes IREF from a PMOS mirror (4 um by 2 um) on VDD, so rest_current and tail_current hold the pin's compliance.
   * - V4
     - 50 tails on VBN pull the loop's crossover from 26.6 to 6.0 MHz at ss and -40 C, so the pass device does not keep the row out of the loop. The phase margin falls to 37 degrees at ff with 20 tails, and a 10 % IREF step overshoots by 6 %.
     - low
     - Fixed with V3: the VBN side has no loop left. With Tian's injection at MNT's gate, the phase margin was 91.5 degrees or more at tt, ss and ff, -40 and 125 C, for 0 to 200 tails (schematic).
     - The bias row settles with 50 tails at tt and ss. No bench sweeps the tail count yet.

Review of the balance capacitors
--------------------------------

A change C6 was proposed for D1: three MOS capacitors in every gate (a PMOS of 0.5 um by 6 um on each output with its source and drain on VSS and its well on VDD, and an inverted 1 um by 1 um PMOS from the tail node to VDD), with the pair halved to 0.9 um. On the schematic it gave 3.6 to 7.6 % ripple at tt and ss, -40 to 125 C, 27 to 31 % slower. Its review worked the cases below on a gate of its own and found the change not sound, so C6 was not built, and D1 stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - W1
     - The gain comes from slower edges, not from balance. A capacitor to VDD adds no term to the cell's own supply current, which is I_tail plus each node's capacitance to VSS times its slope. With the capacitors on every gate the ripple was 10.7 % (tt, -40 C); with none on the cell under test but on its neighbours, 10.3 %; with narrow pairs and no capacitors anywhere, 16.0 %. A cell built without its capacitors would pass the ripple row, driven by a slow driver.
     - high
     - Drive the cell in the ripple bench at the fastest legal input edge, so that its own parts are what is tested, and plant faults that remove the capacitors.
     - Open, with D1.
   * - W2
     - The result holds only at fan-out 4. With fan-out 1, 4 and 8 the ripple was 6.4, 10.7 and 14.5 % at tt and -40 C, and 18.8 to 22.1 % with 10 to 20 fF of wire added to fan-out 4.
     - high
     - Run the ripple row at the largest load the library allows, or derive a maximum load from ripple against load and state it in Liberty.
     - Open: ripple swept over load.
   * - W3
     - The halved pair raises V_sw,min by 37 to 39 mV, to 0.302 V at tt and 125 C, above a 0.30 V swing, and costs a two-level stack 31 to 40 mV of tail headroom at ss.
     - medium
     - Keep the wide pair on lower levels, or show the budget of mcml_and2 first.
     - Open, with mcml_and2.
   * - W4
     - The tail capacitor measured 9 to 13 fF, not 1 fF, and removing it lowered the ripple.
     - low
     - Drop it, or show what it gains.
     - Open.
   * - W5
     - At ff (1.32 V, -40 C) the ripple was 13.0 %, higher than at tt, and the demonstrator runs at ff.
     - low
     - Include ff in the evidence for any ripple fix.
     - Open: the demonstrator's sbox_ripple at ff.
   * - W6
     - A 6 um capacitor does not stand in the 2.52 um NWell strip; laid flat, the two add about 28 sites to every cell, and their VSS diffusion needs a strap into the NWell.
     - low
     - State the area, or choose a shape that fits.
     - Open.

Ripple taken apart
------------------

`python3 study/ripple_terms.py --jobs 8` runs the ripple bench on the extracted netlists with one element at a time replaced by an ideal one, outside CI, and writes its full table to build/study/ripple_terms.md. The figures below come from it on the netlists of commit e3136e3 (48 runs, 12.3 core-minutes). The variants are:

.. list-table::
   :header-rows: 1
   :widths: 15 60

   * - variant
     - what is replaced
   * - loads
     - the PMOS loads of every mcml_buf in the bench by linear resistors of the same swing (15.1 kohm at tt, 16.1 kohm at ss)
   * - own loads
     - the same in the cell under test alone
   * - driven tails
     - the tail node of the fan-out gates, held by 10 pF
   * - own tail
     - the tail node of the cell under test, held by 10 pF
   * - driver
     - the driving mcml_buf, by linear ramps with its levels and its 10 to 90 % edge time (440 to 490 ps)
   * - both tails
     - driven tails and own tail together
   * - pins only
     - every wire capacitor of mcml_buf but those of its four Metal2 pins

Each cell gives the larger peak of the cell's VDD current away from I_cell, in % of I_tail, with a for above and b for below, and its change against the bench as it stands. The terms do not add up, because each replacement also moves the edges.

.. list-table::
   :header-rows: 1

   * - variant
     - tt 25 C, fan-out 1
     - tt 25 C, fan-out 4
     - tt 25 C, fan-out 8
     - ss 125 C, fan-out 1
     - ss 125 C, fan-out 4
     - ss 125 C, fan-out 8
   * - as it stands
     - 12.5 a
     - 20.9 a
     - 22.7 a
     - 10.9 b
     - 15.9 a
     - 17.9 a
   * - loads
     - 21.3 b (+8.8)
     - 14.6 a (-6.2)
     - 15.0 a (-7.8)
     - 22.5 b (+11.6)
     - 13.9 b (-1.9)
     - 11.9 a (-6.0)
   * - own loads
     - 18.9 b (+6.5)
     - 10.8 b (-10.0)
     - 7.2 a (-15.6)
     - 20.2 b (+9.2)
     - 12.5 b (-3.4)
     - 8.5 b (-9.3)
   * - driven tails
     - 7.7 b (-4.7)
     - 4.9 a (-16.0)
     - 2.5 b (-20.3)
     - 9.9 b (-1.0)
     - 5.9 b (-10.0)
     - 4.6 b (-13.2)
   * - own tail
     - 26.7 b (+14.3)
     - 15.2 b (-5.6)
     - 11.3 a (-11.5)
     - 28.9 b (+18.0)
     - 17.7 b (+1.8)
     - 12.6 b (-5.3)
   * - driver
     - 7.4 a (-5.0)
     - 17.1 a (-3.8)
     - 22.8 a (0.0)
     - 8.1 b (-2.8)
     - 14.7 a (-1.2)
     - 19.3 a (+1.5)
   * - both tails
     - 26.2 b (+13.7)
     - 12.7 b (-8.2)
     - 7.4 b (-15.4)
     - 28.5 b (+17.6)
     - 16.3 b (+0.4)
     - 10.8 b (-7.0)
   * - pins only
     - 11.6 a (-0.9)
     - 20.4 a (-0.4)
     - 23.5 a (+0.8)
     - 10.8 b (-0.1)
     - 15.4 a (-0.5)
     - 18.4 a (+0.5)

The driven gates' tail nodes are the main term wherever the ripple is worst. A held tail in the cell under test is no cure on its own: at fan-out 1 it opens a dip below I_cell of 27 to 29 %, which comes about 55 ps after the input crossing, because the pair then carries less than the tail current while its inputs cross. That is the cost which finding G8 names for the held-tail style. The cell's own wire capacitance does not matter for the ripple (pins only), so the faster layout neither helps nor hurts it. The loads' non-linearity is a larger term than the 0 to 3 points of the schematic study (G1): on the extraction, resistors in the cell under test alone move the larger peak by -16 to +9 points.

Gate style
----------

`python3 study/gate_style.py --buffer NETLIST` runs the ripple bench with each candidate's devices added to every mcml_buf of the bench (driver, cell under test and fan-out), outside CI, and writes its table to build/study/gate_style.md. NETLIST is an extraction of mcml_buf without a filter. The figures below come from the extraction of commit 2cb575c, with mcml_bias from its schematic and its replica filter sized as the candidate's, at 13 points: fan-outs of 1, 4 and 8 at tt and ss, -40 and 125 C, and fan-out 8 at ff, 1.32 V and -40 C (182 runs, 40 core-minutes). Drop is the inner supply's drop at rest over those points, tail the tail node at rest at ss and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 12 14

   * - candidate
     - added gate (um2)
     - drop (mV)
     - points met
     - worst ripple (%)
     - tail node (V)
     - least swing at half period end (%)
   * - as drawn
     - 0
     - 0
     - 1
     - 28.6, ff fan-out 8
     - 0.429
     - 90.6
   * - held tail, 6 um by 1 um
     - 6
     - 0
     - 1
     - 18.9, ff fan-out 8
     - 0.429
     - 89.7
   * - held tail, 6 um by 2 um
     - 12
     - 0
     - 4
     - 19.8, ss 125 C fan-out 1
     - 0.429
     - 88.3
   * - held tail, 12 um by 2 um
     - 24
     - 0
     - 6
     - 20.2, ss 125 C fan-out 1
     - 0.429
     - 87.3
   * - filter, PMOS 2 um by 0.13 um
     - 36
     - 14 to 29
     - 12
     - 15.9, ff fan-out 8
     - 0.403
     - 90.2
   * - filter, PMOS 2 um by 0.13 um
     - 72
     - 14 to 29
     - 12
     - 12.3, ff fan-out 8
     - 0.403
     - 90.4
   * - filter, PMOS 2 um by 0.13 um
     - 144
     - 14 to 29
     - 13
     - 9.7, ff fan-out 8
     - 0.403
     - 90.6
   * - filter, PMOS 1.5 um by 0.13 um
     - 72
     - 18 to 39
     - 12
     - 10.7, ff fan-out 8
     - 0.394
     - 90.4
   * - filter, PMOS 1.5 um by 0.13 um
     - 96
     - 18 to 39
     - 13
     - 9.6, ff fan-out 8
     - 0.394
     - 90.6
   * - filter, PMOS 1 um by 0.13 um
     - 36
     - 27 to 58
     - 12
     - 11.4, ff fan-out 8
     - 0.375
     - 90.3
   * - filter, PMOS 1 um by 0.13 um
     - 54
     - 27 to 58
     - 13
     - 9.7, ff fan-out 8
     - 0.375
     - 90.5
   * - filter, PMOS 1 um by 0.13 um, capacitor in fingers 1.5 um long
     - 72
     - 27 to 58
     - 13
     - 8.7, ff fan-out 8
     - 0.375
     - 90.6
   * - filter, PMOS 1 um by 0.13 um, capacitor in fingers 3 um long
     - 72
     - 27 to 58
     - 13
     - 8.7, ff fan-out 8
     - 0.375
     - 90.6
   * - filter, PMOS 2 um by 0.13 um, and held tail 6 um by 1 um
     - 42
     - 14 to 29
     - 12
     - 14.1, ff fan-out 8
     - 0.403
     - 89.2

No candidate changed the delay by more than 4 % (fan-out 4, tt -40 C and ss 125 C: 282 to 300 ps against 286 and 298 ps as drawn), except the held tails of 12 and 24 um2 (up to 312 ps). A held tail meets at most 6 points and ends its half periods short of 90 % of the swing, because the dip at its own inputs' crossing grows with the capacitor (G8). The filter cuts every term at once. Its peak falls with the product of its resistance and capacitance until a floor of about 8.5 % at ff and fan-out 8, which no larger capacitor removes: doubling the capacitor at 2 um moved the worst point by 2.6 points and doubling it again by less. Length of the capacitor's fingers does not matter between 1.5 and 3 um. The drawn filter is the 1 um PMOS with 72 um2 in fingers 3 um long, the smallest capacitor that met every point with a margin of more than one point.

The filter's peak current floor at ff comes from what bypasses it: the loads' drain junctions and channels lie in the NWell on VDD, and the outputs' wire capacitance to VDD.

Review of the supply filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the filter was built, an independent review took it against the plan alone, with the schematics of mcml_buf and mcml_bias. It worked the cases below at the worst corner with testbenches of its own and compared each with an unfiltered copy of both cells. It confirmed the drop (26.9 mV at ff and -40 C, 50.6 mV at ss and -40 C, 58.8 mV at ss and 125 C) and a difference of less than 1 mV between the replica's inner supply and a cell's at ss and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - P1
     - The filter takes 39 to 47 mV of tail VDS from a series-gated two-level stack at ss and 1.08 V, settled and at the lower crossing, because the lower input's high level is the driver's inner supply. With a shift of 0.20 V the tail current at the lower crossing falls from 17.6 to 15.5 uA at -40 C and from 17.2 to 15.3 uA at 125 C (a stand-in stack with mcml_buf's sizes, already below saturation without the filter). Applied to the plan's 3 to 16 mV at a 30 mV drop this leaves -13 to +7 mV at ss and 125 C, an estimate and not a run.
     - high
     - Open with the two-level cells. Either the library's drop is halved (a 2 um PMOS, which needs 144 um2 of capacitor for the same ripple) or the two-level cells are sized or chosen for the full 58 mV. The two-level study below shows that the stack does not fit even before the filter's drop at a 0.20 to 0.25 V shift.
     - stack_headroom of mcml_and2 and mcml_xor2 at ss, -40 and 125 C, with filtered drivers and the tail current at the lower crossing, in signoff/pending with the two-level cells.
   * - P2
     - A 5 % step of VDD at -40 C makes the cell's own VDD current jump by 23 uA at ss and 51 uA at ff (115 and 250 % of I_tail) while the capacitor follows, against 3.6 and 4.0 uA unfiltered, and it stays outside 2 % of I_tail for 15.7 ns at ss. VBP settles within 3 mV in 25 to 26 ns at ss (6 ns unfiltered) and the driven low level in 45 to 53 ns (22 to 30 ns).
     - medium
     - The proposed fix, a capacitor of the same size on the replica's inner supply, was run and not built: it gave 21 ns for VBP at ss and 18 to 20 ns at ff, and 50 to 56 ns for the driven low level at ss, no gain. The step current is the filter's charge and not data ripple. The demonstrator's rows sbox_rest_current and sbox_ripple must keep VDD free of steps or report the step current apart.
     - The bias row's settling after a 5 % VDD step (tt and ss, a row of 50 gates): 28 ns at tt and 114 ns at ss for the slowest of VBN, VBP and the swing (commit f925ed7), against a limit of 1000 ns. The demonstrator's rows in signoff/pending.
   * - P3
     - After a 50 mV step of a driver's high level at ss, 1.08 V and -40 C, the driven gate's low level moves 28 mV (21 mV unfiltered) and takes 2.2 to 3.0 ns to come within 3 mV, against 0.07 ns unfiltered, with no ringing. At ss and 125 C and at tt and 25 C the filtered cell settles no slower.
     - low
     - Open. Every cell's filter drops the same as the replica's, so only a cell with another high level (a converter, or a cell whose filter does not scale) makes the step. The timing views characterise delay with such a driver.
     - With the timing views (pending rows views:mcml_buf:liberty and mcml:spec:toggle_rate).

Cases that showed no fault: mcml_buf's tail stays above saturation at ss (129 and 104 mV settled and at the crossing at -40 C, 72 and 42 mV at 125 C, against 176 to 97 mV unfiltered); start-up from a 10 ns ramp with 1 and 50 gates settles VBN, VBP and the swing within 0.91 us at ss and ff, and the capacitor's charge delays them by at most 0.05 us; start-up from a 10 us ramp settles by the end of the ramp with 1 gate at ss and ff and with 50 gates at ss and 125 C; the swing margin at tt and 125 C is 20.1 mV filtered against 18.8 mV unfiltered (on the review's own definition of V_sw,min); an mcml_buf chain at fan-out 4 still reaches V_sw,min at a 500 ps half period at ss and -40 C, as without the filter, and the inner supply droops by at most 0.9 mV over 60 fast cycles. Two start-up runs with 50 gates and a 10 us ramp (ss and ff at -40 C) stopped with a time step too small on the IREF node at 0.73 and 0.54 V of VDD. The unfiltered bias stops at the same point, so they stay open with the IREF range (G6). The review did not run the ripple bench, extracted netlists, mismatch between MRF and MF, the sf and fs corners, IREF steps or a VDD step during toggling.

Two-level prototypes
~~~~~~~~~~~~~~~~~~~~

`python3 study/two_level.py --buffer NETLIST`, as the script stood at commit a669376, measured prototypes of mcml_and2 and mcml_xor2 behind the filter, scaled to each cell's current, in the ripple bench's style: each input pair driven by its own filtered mcml_buf, inputs toggling every 5 ns. The cells under test are schematics with the extracted mcml_buf's wire capacitance copied onto each pair's nets, the drivers and loads the extraction of commit 2cb575c with the filter added, and mcml_bias its schematic. The lower input is shifted by a pair with its own VBN tail and a VBN sink on each output (0.22 to 0.23 V), because a source follower shifts by 0.40 to 0.56 V even at 2 uA.

The figures below are from the run with the drawn filter's sizes (1 um and 72 um2 per 20 uA, scaled), fan-outs of 1, 4 and 8 at tt and 25 C and ss at 125 and -40 C, 54 runs and 20 core-minutes. The worst ripple is the larger of the cell's own peaks against its stated I_cell and the drivers' peaks against I_tail. Headroom is the tail node less the tail's VDSAT at the lower input's crossing, at its least over corners.

.. list-table::
   :header-rows: 1
   :widths: 30 9 10 13 13 12 13

   * - prototype
     - I_cell (uA)
     - gate area (um2)
     - worst ripple (%)
     - least headroom (mV)
     - least swing (mV)
     - delay at fan-out 4 (ps)
   * - mcml_and2, series-gated, dummy upper pair on the A_N branch, shift 0.19 to 0.23 V
     - 59
     - 270
     - 33.4, ss -40 C
     - -197
     - 188
     - 653 to 964 from A, 278 to 318 from B
   * - the same with 1 uA sinks keeping both upper pairs on
     - 63
     - 288
     - 36.2, ss -40 C
     - -197
     - 203
     - 660 to 931 from A, 301 to 370 from B
   * - mcml_xor2, series-gated, shift 0.19 to 0.23 V
     - 59
     - 270
     - 33.4, ss -40 C
     - -196
     - 187
     - 662 to 988 from A, 262 to 301 from B
   * - the same with 1 uA sinks keeping both upper pairs on
     - 61
     - 279
     - 34.6, ss -40 C
     - -196
     - 197
     - 655 to 942 from A, 272 to 309 from B
   * - the same with half the shifter's sinks, shift 62 to 75 mV (fan-out 4 only)
     - 48
     - 221
     - 7.2, tt 25 C and ss -40 C
     - -38
     - 263
     - 602 to 634 from A, 283 to 314 from B
   * - mcml_and2, single level: pairs A and B with 10 uA tails and a 10 uA offset into shared loads, then a restoring pair
     - 50
     - 229
     - 12.6, ss -40 C
     - -1 (the pairs' tails, least over the window)
     - 150
     - 406 to 456 from A, 494 to 539 from B

With the filter the driving mcml_buf gates stay at 7.7 % or less in every run (22 to 37 % in the unfiltered runs at fan-out 4). The series-gated cells' own figure at ss is mostly a resting offset: with their tail below saturation at every corner they draw 55.5 to 59.4 uA against 59 to 63 uA stated. Only the small shift keeps the tail near saturation, and it is 38 mV short at ss and 125 C. The single-level summing gate misses its swing (150 to 190 mV against V_sw,min of 0.18 to 0.25 V), because its restoring pair sees only about 0.12 V either way. The two-level cells are therefore drawn series-gated with a small shift and a current that keeps each upper pair on, with the dummy upper pair in mcml_and2, once a lower pair and tail are sized to clear saturation at ss and 125 C with the filter's drop. mcml_ao21 was not prototyped. mcml_and2 with the small shift, and fan-outs 1 and 8 of the small shift, were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - P4
     - The ripple row judges peaks, and a resting current that depends on the data passes any filter. In the series-gated cells at ss and -40 C the charge drawn per 2.5 ns input state differs by about 3 fC between the states 01 and 10 and the states 11 and 00 (5.4 to 7.5 % of I_tail x 2.5 ns), because their tail, below saturation, draws a current that depends on the state. The filter lowered that spread for mcml_xor2 with the keep-alive sinks from 20.1 to 6.1 % only by smearing each crossing's charge over the next state, and the summing gate keeps 3.5 to 7.9 %. mcml_buf draws the same resting current in both states within 0.001 % of I_tail.
     - high
     - Open with the two-level cells. Their tails must stay in saturation in every state (stack_headroom at the lower crossing and settled), and the demonstrator's attack rows integrate the current.
     - The two-level cells' rows rest_current per state and stack_headroom, and the demonstrator's attack rows, in signoff/pending.

Two-level topology of mcml_and2
-------------------------------

The script study/two_level.py now measures candidates for mcml_and2 on the extraction of mcml_buf with its filter, with every tail and filter of the library scaled as a candidate asks. Its table is in the manual (mcml_and2). The chosen topology is series-gated with the lower input unshifted: the lower pair four times as wide as mcml_buf's sits in triode when switched and costs the tail 21 to 26 mV, and wider upper pairs raise the tail at the crossing of B. The review below took the first version, with upper pairs of 3.6 um. The drawn cell has upper pairs of 5.4 um and a balancing pair on Y_N, both from misses taken apart below. It needs no level shifter, no keep-alive current and no change to mcml_bias, so I_cell equals I_tail. With the plan's shift of 0.15 to 0.25 V the tail was below saturation at every corner, and a shift near 70 mV still needed tails of four times the W/L, which raised the drivers' own peaks.

Before it was drawn, an independent review took the choice against the plan alone, with the schematics of mcml_and2, mcml_buf and mcml_bias. It worked the cases below at the worst corner with testbenches of its own (schematics only, no extraction, no ff corner, no ripple at fan-out 1, no mismatch at 11 uA). It found no fault in the tail's headroom (67 mV settled and 23 mV least in a transient at ss, 125 C and 11 uA, 84 mV at -40 C), in the resting current (equal in the four states within 2 nA, 1.05 % from I_cell at worst), in start-up (every state correct within 200 ns after a 10 ns ramp), in the upper level's V_sw,max, or in balance under 30 mismatch samples at tt (8.3 % at worst with every device varied).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - T1
     - An mcml_and2 input loads its driver like 2.5 to 3.6 mcml_buf inputs (10.4 to 10.6 fF of pin charge per edge for A and 7.2 to 10.5 fF for B, against 2.9 fF, tt 25 C). An mcml_buf driving 8 A inputs reached 10.9 % ripple and ended a 5 ns half period at 86 % of its swing.
     - medium
     - Open. The pin capacitance goes into Liberty with the timing views, and max_capacitance holds the fan-out in capacitance, not in a count of inputs.
     - and2:driver_load in signoff/pending.
   * - T2
     - The load that B presents depends on A: the B driver's VDD current differed by up to 1.7 % of I_tail between A = 1 and A = 0 with one mcml_and2, and 5.7 % with four.
     - medium
     - Open, with T1.
     - and2:driver_load in signoff/pending.
   * - T3
     - At tt and 125 C the unshifted lower pair only just steers 98 % on the review's schematic: V_sw,min of A was 280 to 284 mV against a driver swing of 288 mV, and under mismatch 13 of 30 samples left 2.0 to 2.4 % of the tail in the off branch.
     - medium
     - On the first extraction the row missed by 7.7 mV at tt, 125 C and 9 uA. Taken apart (below), the term is the off device's leak, and upper pairs of 5.4 um cure it.
     - and2_swing_margin, and2_swing_margin_mismatch.
   * - T4
     - The dummy pair puts three upper drains on Y and one on Y_N, so Y falls 1.29 to 1.58 ns against 1.10 to 1.29 ns for Y_N at fan-out 4, tt 25 C, and the 50 % points skew by -120 to +305 ps.
     - low
     - Fixed: the balancing pair ME, MEN puts two more upper drains on Y_N, with gates on B and B_N so that the Miller coupling matches too (gates on VSS left 0.5 points more ripple on the extraction of the first cell).
     - and2_ripple; the fault balance_pair_removed.

Every bench's time step or sweep step was set from a comparison at its worst point, each on the extraction. The rows with 20 ps for the ripple bench and 30 ps for and2_ripple are the largest time step, compared on the extraction of commit 4f641ee. Their decks came from signoff sim at each point and were run by hand with only the step changed, and their CPU times are the mean of two runs each:

.. list-table::
   :header-rows: 1

   * - bench and point
     - step
     - figures
     - CPU (s)
   * - ripple, ss, -40 C, fan-out 1
     - 2 ps / 10 ps
     - ripple 0.479, 5.241 / 0.477, 5.255 %; transitions 100.09 / 100.09 %; delays 173.2, 174.8 / 173.2, 174.8 ps
     - not timed / 10
   * - ripple, ss, -40 C, fan-out 8
     - 2 ps / 10 ps
     - ripple 0.588, 3.966 / 0.591, 3.969 %; transitions 90.90 / 90.94 %; delays 552.9, 541.6 / 553.2, 541.4 ps
     - not timed / 12
   * - ripple, ss, -40 C, fan-out 1
     - 10 ps / 20 ps
     - ripple 0.477, 5.255 / 0.477, 5.221 %; transitions 100.09 / 100.09 %; delays 173.2, 174.8 / 173.4, 174.8 ps
     - 13 / 8
   * - ripple, tt, -40 C, fan-out 8
     - 10 ps / 20 ps
     - ripple 3.125, 1.907 / 3.124, 1.867 %; transitions 94.17 / 94.15 %; delays 535.5, 528.7 / 535.4, 528.6 ps
     - 13 / 7
   * - and2_ripple, tt, -40 C, fan-out 8
     - 10 ps / 20 ps
     - ripple 8.666, 6.004 / 8.666, 6.002 %; least transition 88.49 / 88.49 %; delays from A 1036.9, 1068.8 / 1036.7, 1068.7 ps; crossing headroom 290.6 / 290.6 mV
     - 61 / 39
   * - and2_ripple, ss, -40 C, fan-out 8
     - 10 ps / 20 ps
     - ripple 5.692, 6.573 / 5.692, 6.574 %; least transition 80.64 / 80.64 %; crossing headroom 105.9 / 105.9 mV
     - not timed / 46
   * - and2_ripple, ss, -40 C, fan-out 8
     - 20 ps / 30 ps
     - ripple 5.692, 6.574 / 5.690, 6.578 %; least transition 80.64 / 80.64 %; the six delays within 0.2 ps; crossing headroom 105.94 / 105.92 mV
     - 45 / 36
   * - and2_ripple, ss, 125 C, fan-out 1, IREF 11 uA (the least crossing headroom)
     - 20 ps / 30 ps
     - ripple 14.490, 4.312 / 14.482, 4.311 %; least transition 96.34 / 96.33 %; the six delays within 0.3 ps; crossing headroom 42.50 / 42.49 mV
     - 45 / 31
   * - and2_ripple, tt, -40 C, fan-out 8
     - 20 ps / 30 ps
     - ripple 8.666, 6.002 / 8.666, 6.003 %; least transition 88.49 / 88.49 %; the six delays within 0.3 ps; crossing headroom 290.62 / 290.63 mV
     - 53 / 34
   * - dc_switch, tt, 125 C, IREF 9 uA
     - 1 mV / 2 mV
     - swing margins 37.52, 37.52 / 37.54, 37.54 mV; swing headroom 123.21 / 123.21 mV
     - 21 / 14
   * - and2_dc_switch, tt, 125 C, IREF 9 uA
     - 1 mV / 2 mV
     - swing margins 32.27, 91.87, 24.91, 48.91 / 32.29, 91.90, 24.93, 48.93 mV; swing headroom 69.05, 55.92 / 69.05, 55.92 mV
     - 24 / 13
   * - bias, ss, 125 C, IREF 9 uA from the mirror, 10 ns ramp (the slowest settling)
     - 0.5 ns / 1 ns / 2 ns
     - settling 873.5, 869.1, 550.7 / 873.7, 869.3, 550.5 / 872.0, 867.5, 549.9 ns; valid_ns 36.5 / 37.0 / 37.0 ns; overshoot 3.43 for 467.4 / 467.1 / 468.0 ns
     - 33 / 12 / 9
   * - swing, tt, 25 C (the filter's time constant, read by the filter hand check)
     - 10 ps / 50 ps
     - filter time constant 1.9398 / 1.9398 ns; every static figure equal
     - 10 / 5
   * - and2_ripple, tt, -40 C, fan-out 8 (the worst ripple)
     - 30 ps / 50 ps
     - ripple 8.666, 6.003 / 8.670, 6.003 %; least transition 88.49 / 88.49 %; crossing headroom 290.6 / 290.9 mV
     - 35 / 27
   * - and2_ripple, ss, -40 C, fan-out 8 (the least transition)
     - 30 ps / 50 ps
     - ripple 5.690, 6.578 / 5.689, 6.566 %; least transition 80.64 / 80.64 %
     - 37 / 25
   * - and2_ripple, ss, 125 C, fan-out 1, IREF 11 uA (the least crossing headroom)
     - 30 ps / 50 ps
     - crossing headroom 42.49 / 42.63 mV; least transition 96.33 / 96.33 %; ripple, which no row judges at this IREF, 14.48 / 14.69 %
     - 29 / 24
   * - and2_ripple, ss, -40 C, fan-out 1, IREF 9 uA
     - 30 ps / 50 ps
     - crossing headroom 129.5 / 129.4 mV; least transition 83.90 / 83.88 %
     - 33 / 23
   * - xor2_ripple, tt, -40 C, fan-out 8
     - 30 ps / 50 ps
     - ripple 7.615, 5.018 / 7.622, 5.015 %; least transition 90.81 / 90.81 %; crossing headroom 289.2 / 289.2 mV
     - 34 / 21
   * - xor2_ripple, ss, -40 C, fan-out 8
     - 30 ps / 50 ps
     - ripple 5.519, 6.196 / 5.523, 6.199 %; least transition 83.63 / 83.63 %
     - 34 / 22
   * - xor2_ripple, ss, 125 C, fan-out 1, IREF 11 uA
     - 30 ps / 50 ps
     - crossing headroom 41.8 / 42.1 mV; least transition 99.15 / 99.15 %
     - 35 / 20
   * - ao21_ripple, tt, -40 C, fan-out 8 (the worst ripple)
     - 30 ps / 50 ps
     - ripple 10.728, 2.686 / 10.726, 2.674 %; least transition 88.11 / 88.11 %; crossing headroom of both tails 290.5, 292.8 / 290.5, 292.9 mV
     - 70 / 45
   * - ao21_ripple, ss, -40 C, fan-out 8 (the least transition)
     - 30 ps / 50 ps
     - ripple 8.695, 5.519 / 8.693, 5.504 %; least transition 80.27 / 80.27 %
     - 65 / 45
   * - ao21_ripple, ss, 125 C, fan-out 1, IREF 11 uA (the least crossing headroom)
     - 30 ps / 50 ps
     - crossing headroom 37.90, 43.73 / 37.91, 43.73 mV; least transition 96.61 / 96.61 %
     - 60 / 38
   * - and2_ripple, the five points above and tt, -40 C, fan-out 4
     - 50 ps / 100 ps
     - worst ripple 8.670 / 8.667 % (tt, -40 C, fan-out 8); largest change of any ripple value 0.044 points (the peak below I_cell there, 6.003 / 5.959 %); least transition 80.643 / 80.647 %; crossing headroom 42.63 / 43.12 mV (ss, 125 C, 11 uA) and 129.4 / 129.5 mV (ss, -40 C, 9 uA)
     - 12 to 26 / 11 to 16
   * - xor2_ripple, the same points
     - 50 ps / 100 ps
     - worst ripple 7.622 / 7.628 %; largest change of any ripple value 0.073 points (the peak below I_cell at tt, -40 C, fan-out 4, 5.926 / 5.999 %); least transition 83.635 / 83.638 %; crossing headroom 42.1 / 42.7 mV (ss, 125 C, 11 uA)
     - 21 to 27 / 15 to 17
   * - ao21_ripple, the same points
     - 50 ps / 100 ps
     - worst ripple 10.726 / 10.725 %; largest change of any ripple value 0.040 points (the peak below I_cell at tt, -40 C, fan-out 4); least transition 80.266 / 80.267 %; crossing headroom 37.91, 43.73 / 37.92, 43.97 mV (ss, 125 C, 11 uA)
     - 31 to 44 / 21 to 27
   * - and2_swing, tt, 25 C
     - an operating point per state / one dc walk through the states
     - every printed figure equal in name and order; largest difference 0.0034 points of balance (0.7297 / 0.7331 %)
     - 4.9 / 2.0
   * - xor2_swing, tt, 25 C
     - an operating point per state / one dc walk through the states
     - every printed figure equal in name and order; largest difference 0.003 points of balance (0 / 0.003 %)
     - not timed / 2.0
   * - ao21_swing, tt, 25 C
     - an operating point per state / one dc walk through the states
     - every printed figure equal in name and order; largest difference 0.0035 points of balance (0.2013 / 0.2048 %)
     - 10.4 / 3.7
   * - dc_switch, its whole grid (48 runs; CPU at tt 125 C 9 uA, ss -40 C 11 uA, tt 25 C and samples 1 and 2)
     - two sweeps after three operating points / one operating point and one dc walk
     - every printed figure equal in name and order within 3.0 uV; Newton iterations 11,127 to 12,911 / 2,095 to 2,619
     - 12 to 21 / 2.8 to 5.0
   * - and2_dc_switch, its whole grid (48 runs; CPU at the same five points)
     - the same
     - equal within 4.1 uV; iterations 6,509 to 7,237 / 2,338 to 2,589
     - 23 to 31 / 8.4 to 11.7
   * - xor2_dc_switch, the 18 points of its rows and samples 1 and 2
     - the same
     - equal within 3.0 uV; iterations 4,997 to 7,123 / 2,052 to 2,161
     - 16 to 25 / 6.1 to 8.8
   * - ao21_dc_switch, the 18 points of its rows and samples 1 and 2
     - a coarse sweep and two windows after two operating points / one operating point and one dc walk
     - equal within 2.2 uV; iterations 7,291 to 7,994 / 2,100 to 2,689
     - 76 to 83 / 23 to 32
   * - the four dc_switch benches, each at tt 125 C 9 uA, ss -40 C 11 uA, tt 25 C 10 uA and sample 3 (the decks of the `.ci/run` of commit 4cd16f6)
     - the input difference walked over -0.6 to 0.6 V / over -0.4 to 0.4 V on the same 2 mV grid, with direct Newton skipped at the cold start
     - every printed figure equal in name and order within 0.07 mV (and2_dc_switch at ss, -40 C), the others within 0.2 uV; the largest V_sw,min of any level is 0.25 V; iterations at tt 25 C 2,357 / 1,755 (and2_dc_switch) and 2,650 / 2,274 (ao21_dc_switch)
     - ao21_dc_switch 31 / 23

The ripple bench of mcml_buf runs with a largest time step of 20 ps, and and2_ripple, xor2_ripple and ao21_ripple with 100 ps, all keeping their print steps of 10 and 20 ps. At 50 ps the figures that rows judge stayed within 0.01 points of ripple, 0.03 points of transition share and 0.3 mV of crossing headroom of those at 30 ps at each bench's worst points, on the extraction of the working tree of the two new cells over commit 4f641ee. At 100 ps the worst ripple of each cell stays within 0.006 points of its value at 50 ps, the least transition share within 0.004 points and the crossing headroom within 0.5 mV, and other ripple values, 4 points or more under the limit, move by up to 0.073 points (rows above, the decks of the `.ci/run` of commit c08042a). The ripple at IREF 11 uA, which no row judges, moved by 0.2 points between 30 and 50 ps and by 0.3 points at 100 ps. The swing benches of the two-level cells solve their states on one dc sweep that walks the states in Gray order and ramps one input at a time, because an operating point solved from scratch takes about 500 Newton iterations by gmin stepping and a step of the walk a few. `python3 benches/two_level_swing.py` writes all three decks. Source stepping in place of gmin stepping (option gminsteps=0) halved the dc_switch bench at tt and 125 C with figures equal within 2 uV, but at ss and -40 C it fell back to a transient operating point and ran for more than 25 CPU minutes without ending, so no bench uses it. The bias bench runs with 2 ns steps (its row above: the slowest settling 1.7 ns under that at 1 ns, against a limit of 1000 ns) and the swing bench's transient with 50 ps, and the dc_switch benches sweep in 2 mV steps over an input difference of -0.4 to 0.4 V, where a level whose V_sw,min lay outside would find no crossing and void the run, which the swept figures' linear interpolation between points resolves to 0.03 mV. Longer steps were tried and left. With 30, 50 and 100 ps the worst ripple of mcml_buf at ss, -40 C and fan-out 1 fell by 0.09, 0.16 and 0.16 points. With 40, 50 and 100 ps the worst ripple of mcml_and2 at ss, 125 C, fan-out 1 and IREF 11 uA moved by -0.08, +0.20 and -0.11 points, and 100 ps raised its crossing headroom at ss, -40 C and fan-out 8 by 2.5 mV. That peak is sharp: 10 ps gives 14.551 % there, so it carries about 0.06 points of step error at 20 and 30 ps alike. The dc_switch benches were first run as a 20 mV sweep that places each crossing, followed by sweeps on the same 2 mV grid within 30 mV of each place. Every figure came out equal, but each run took 18 to 63 % more CPU, because each dc analysis starts from an operating point that ngspice reaches only by gmin stepping, about 1,500 Newton iterations with the probe copies' loops, while a 2 mV step takes about five. Each dc_switch bench therefore solves one operating point in its first state and then one dc walk in its second, on which every level's input and the upper edge's drain move side by side on the old 2 mV grids after a 20-point prelude. The swept gates are independent in DC, since ideal sources hold their drains and gates. The crossing levels and held inputs are B-sources of the held first-state swing and the live second-state swing, and the probe copies' loops reach full gain only where a copy is read. A second instance for the other state was tried and left, because it draws its own mismatch: in dc_switch at tt and 25 C the swing of samples 1 and 2 moved by 10.6 and 11.3 mV, and in xor2_dc_switch the margins by up to 3.3 mV. The CPU times were taken while other runs shared the machine. The benches' stand-in tests use edges of 200 ps or more where they read a peak or a crossing, since a 50 ps stand-in edge is only a few steps long. The stand-ins switch at once, so the first point after a switch can lag it by up to a largest step, and the fan-out test of the ripple bench and the delay test of and2_ripple use time constants of 800 ps and more for that reason. The ripple bench of mcml_and2 walks all twelve transitions between the four input states, 10 ns apart, because at 7 ns the output at fan-out 8, ss and -40 C ended the state after the fall of A at 78.6 % of its swing.

Swing margin of mcml_and2 taken apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With upper pairs of 3.6 um the first extraction of mcml_and2 missed and2_swing_margin at tt, 125 C and IREF 9 uA by 7.6 mV on the upper level and 7.7 mV on the lower, in state 11 alone (`make test` on commit 70beba7). The term was taken apart on the and2_dc_switch deck of that run, with the cell replaced by its schematic and one element changed at a time. Its DC figures equal the extraction's, since the wiring adds only capacitance.

.. list-table:: Swing margins at tt, 125 C, IREF 9 uA (mV): B in state 11, B in state 00, A in state 11, A in state 00
   :header-rows: 1

   * - variant
     - margins
     - V_sw,min of B, up / down (mV)
   * - as drawn (extraction or schematic)
     - -7.6, 80.3, -7.7, 27.2
     - 280 / -210
   * - lower inputs shifted down by an ideal 0.1 V
     - 41.9, 74.7, 37.9, 60.6
     - 234 / -211
   * - lower inputs shifted down by an ideal 50 mV
     - 30.7, 77.7, 27.2, 53.1
     - 246 / -210
   * - lower pair 3.6 um
     - -2.1, 77.2, -3.9, 27.3
     - 274 / -210
   * - lower pair 1.8 um
     - -82.5, 73.1, -30.4, 3.7
     - 348 / -209
   * - lower pair 14.4 um by 0.26 um
     - -284.4, 94.4, -254.6, -147.4
     - 510 / -198
   * - upper pairs 1.8 um
     - -184.8, 50.3, -192.0, -75.4
     - 433 / -235
   * - upper pairs 5.4 um
     - 32.2, 91.9, 24.9, 48.9
     - 246 / -200
   * - upper pairs 7.2 um
     - 50.8, 98.3, 38.5, 58.2
     - 231 / -194

The term is the off device of the lower pair. Driven unshifted, its gate sits only the swing below that of the on device, which is in triode with a large overdrive, so in the heat it leaks about 2 % of the tail into the other branch, and the dummy pair takes that leak to Y. The upper pair must then steer more than 98 % of what reaches its own branch, which asks for a larger input. An ideal shift of 50 mV removes the whole miss. Every change that lowers the tail node, a narrower lower pair, a longer one (whose threshold is lower) or narrower upper pairs, makes it worse, and wider upper pairs, which raise the tail node, cure it. The upper pairs were therefore widened to 5.4 um, the smallest step that clears the row on the schematic with 25 mV to spare. The study's ripple and headroom for the three widths (`python3 study/two_level.py --topology ...`, schematics with estimated wiring, 33 runs each) were 5.7, 6.5 and 7.1 % worst ripple and 81 / 29, 97 / 44 and 106 / 54 mV of tail headroom at ss, 125 C and 11 uA (settled / least), with the delay at fan-out 4 from A 3 % and 7 % longer than with 3.6 um. The cost is the load on B, which grows by half (T1).

Ripple and transitions of mcml_and2 taken apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With upper pairs of 5.4 um and no balancing pair, the extraction missed and2_ripple at tt, -40 C and fan-out 8 (11.1 % against 10 %), and and2_ripple_transitions at fan-out 8 and -40 C at both corners (`signoff sim signoff/mcml.toml and2_ripple`). The ripple's peak lay above I_cell 1.8 ns after B rose with A high, where Y rises and Y_N falls. Y then carried three upper drains and Y_N one, so the current that charged Y was not matched by the discharge of Y_N. Two devices of the upper pair's size with their drains on Y_N and a source node of their own, added to that extraction as schematic devices, took the peak to 9.2 %, and drawn (with the devices reordered so that the outputs run shorter) to 8.7 %. The table takes the drawn cell apart on the and2_ripple decks of fan-out 8 and -40 C, each time with one element of the cell under test made ideal: its loads by linear resistors of the same static drop, its wiring removed, and its filter by a source of its static drop.

.. list-table:: mcml_and2 at fan-out 8, -40 C: worst ripple (%) / least share of the swing at the end of a state (%)
   :header-rows: 1

   * - variant
     - tt
     - ss
   * - as drawn
     - 8.67 / 88.5
     - 6.57 / 80.6
   * - own loads as resistors (16.8 kohm at tt, 19.7 kohm at ss)
     - 15.09 / 99.5
     - 13.70 / 99.5
   * - own wiring removed
     - 6.75 / 93.9
     - 4.89 / 87.5
   * - own filter ideal
     - 25.25 / 89.2
     - 29.35 / 81.3

The loads are the term of the transitions. At -40 C and 1.08 V they leave triode (finding Q1), so near the end of each transition the output approaches its low level through the high output resistance of a saturated PMOS, and the last tenth of the swing takes longer than the 10 ns state. mcml_and2 carries about 1 % more tail current than mcml_buf there (its tail node sits 30 mV higher), and its swing runs 32 mV over mcml_buf's, which takes the loads further. With linear loads every state ends at 99.5 %. The fix is the one that Q1 names for the whole library, a swing reference that rises less in the cold or more overdrive on the loads, so the row stays in signoff/pending with Q1 and the half period is not stretched to hide it. The filter carries the ripple (25 to 29 % without it), and the cell's own wiring adds about 2 points.

Mismatch of mcml_and2 taken apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`python3 study/mismatch_terms.py --cell mcml_and2` runs and2_swing over signoff's 30 mismatch samples at ss on the schematics, once as drawn and once for each group of devices with its mismatch taken away, and writes build/study/mismatch_terms_mcml_and2.md. The figures below are its cold rows (ss, -40 C) on the schematics of commit 6704021. As in the study of mcml_buf, taking a group's mismatch away also changes the other devices' draws.

.. list-table:: Cold mismatch rows of mcml_and2, 30 samples (mean, sigma and worst; values over the limit)
   :header-rows: 1

   * - without mismatch in
     - balance (%)
     - resting current less I_cell (% of I_tail)
   * - nothing (as drawn)
     - 9.9, 8.0, 39.9; 40 of 90
     - 1.25, 0.90, 4.45; 4 of 120
   * - loads MLA, MLB
     - 1.2, 1.0, 4.2; 0 of 90
     - 1.24, 0.93, 4.45; 4 of 120
   * - lower pair MA, MAN
     - 9.1, 7.7, 31.3; 36 of 90
     - 1.27, 0.91, 4.46; 4 of 119
   * - upper and balancing pairs
     - 9.1, 6.7, 24.1; 35 of 90
     - 1.28, 0.92, 4.45; 4 of 118
   * - tail MT
     - 11.2, 8.6, 32.8; 37 of 90
     - 1.15, 0.85, 3.39; 8 of 120
   * - filter MF, MC1, MC2
     - 9.5, 7.4, 37.2; 43 of 90
     - 1.25, 0.90, 4.45; 4 of 120
   * - all of mcml_bias
     - 10.9, 7.1, 30.7; 45 of 90
     - 0.91, 0.73, 2.89; 0 of 120

Balance in the cold is the loads' alone, as for mcml_buf (Q1): without their mismatch its sigma falls from 8.0 to 1.0 points. mcml_and2's swing at ss and -40 C runs 32 mV over mcml_buf's, which takes the loads further out of triode, so the spread is twice mcml_buf's (16.4 % at worst). The cold resting current is the bias cell's: without its mismatch no value passes 3 %. On the extraction the cold resting-current row holds (2.90 % at worst), so only balance stands open there.

`python3 study/mismatch_terms.py --cell mcml_and2_tt` does the same at tt and 25 C.

.. list-table:: Mismatch rows of mcml_and2 at tt and 25 C, 30 samples (mean, sigma and worst; values over the limit)
   :header-rows: 1

   * - without mismatch in
     - balance (%)
     - resting current less I_cell (% of I_tail)
   * - nothing (as drawn)
     - 2.9, 2.3, 8.5; 0 of 90
     - 1.79, 1.06, 4.24; 17 of 118
   * - loads MLA, MLB
     - 0.5, 0.4, 1.9; 0 of 90
     - 1.81, 1.06, 4.24; 18 of 120
   * - lower pair MA, MAN
     - 2.7, 2.2, 9.8; 0 of 90
     - 1.81, 1.07, 4.21; 20 of 119
   * - upper and balancing pairs
     - 3.2, 2.4, 11.0; 3 of 90
     - 1.81, 1.07, 4.19; 19 of 120
   * - tail MT
     - 3.0, 2.1, 7.9; 0 of 90
     - 1.74, 0.97, 3.89; 15 of 120
   * - filter MF, MC1, MC2
     - 2.9, 2.3, 8.6; 0 of 90
     - 1.81, 1.06, 4.24; 18 of 120
   * - all of mcml_bias
     - 3.2, 2.1, 9.5; 0 of 90
     - 1.52, 0.71, 2.93; 0 of 120

The resting current at tt has two terms. The bias cell's mismatch carries most of the spread, as for mcml_buf (Q5), and the mean sits 1.5 points over I_cell, because mcml_and2's tail node sits higher than the replica's and its tail carries 20.3 uA at tt. The study's schematic draws put more values over the limit than the extraction's (12 of 120, 3.63 % at worst). The row stays open with Q5.

Misses of mcml_xor2 and mcml_ao21 taken apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each miss of the first extraction of mcml_xor2 and mcml_ao21 was taken apart at its own point, one element or group of devices made ideal at a time. All figures below come from commit 4f641ee with the working tree of the two new cells. The benches changed while the study ran, so the cells, layouts, benches and limits were copied once into build/study/snapshot and every table was run from that copy. There the swing benches step through the states as a DC walk, and the ripple benches take steps of at most 30 ps, which moves ao21_ripple at tt, -40 C and fan-out 8 from the 10.72 % that signoff gave on the extraction to 10.73 % (2.64 to 2.69 % below I_cell). The other extracted points reproduce signoff's misses of 3.45, 83.6 and 80.3 %.

Resting current and ripple of mcml_ao21
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

`python3 study/split_terms.py` runs signoff's own deck at each point once, then reruns that deck and its extracted netlists with one element of the cell under test made ideal. Its tails become ideal sinks of 20 uA, its filter PMOS a 0 V source (filter removed) or a source of the drawn filter's drop at that point (filter ideal), and its loads resistors of each gate's swing over its tail current (linear loads). For ideal VBN the bench's VBN net is held by a source at the bias cell's value, and the bias cell drives only itself. Each variant is one run without mismatch, 22 runs in all with signoff's own for the four points of this section and the next, 15.1 CPU minutes.

Extraction, ao21_swing at tt, 125 C and IREF 10 uA, no mismatch, commit 4f641ee with the working tree of the two new cells.

.. list-table:: ao21_rest_current at tt and 125 C
   :header-rows: 1

   * - variant
     - rest_current_pct, worst of eight states (%)
     - VDD current in state 000 (uA)
     - drains of tail1 / tail2 (V)
   * - as drawn
     - 3.45
     - 40.690
     - 0.6026 / 0.6034
   * - ideal tails
     - 0.48
     - 40.096
     - 0.6043 / 0.6054
   * - filter removed
     - 4.00
     - 40.799
     - 0.6092 / 0.6256
   * - filter ideal (43.4 mV)
     - 3.45
     - 40.690
     - 0.6026 / 0.6034
   * - ideal VBN (0.4580 V)
     - 3.45
     - 40.690
     - 0.6026 / 0.6034
   * - linear loads (14.64 kohm on X, 14.05 kohm on Y)
     - 3.46
     - 40.692
     - 0.6027 / 0.6039

The tails are the term. Ideal sinks take the row from 3.45 to 0.48 %, and as drawn both tails sit about 47 mV above the replica tail's drain, which stayed at 0.556 V in every variant. Removing the filter raises the two drains by 7 and 22 mV and the offset with them, to 4.00 %. With ideal sinks 0.096 uA still flows from VDD to VSS inside the cell beside the tails, which this study did not take apart.

Extraction, ao21_ripple at tt, -40 C, fan-out 8 and IREF 10 uA, no mismatch, commit 4f641ee with the working tree of the two new cells.

.. list-table:: ao21_ripple at tt, -40 C and fan-out 8
   :header-rows: 1

   * - variant
     - peak above / below I_cell (% of I_tail)
     - peak above / below the resting current (% of I_tail)
     - resting current (uA)
     - least share of the swing at Y / X (%)
   * - as drawn
     - 10.73 / 2.69
     - 8.52 / 4.89
     - 40.441
     - 88.1 / 92.6
   * - ideal tails
     - 7.59 / 4.68
     - 7.44 / 4.83
     - 40.030
     - 90.7 / 94.4
   * - filter removed
     - 23.68 / 22.45
     - 20.88 / 25.25
     - 40.561
     - 99.1 / 99.0
   * - filter ideal (36.5 mV)
     - 24.38 / 17.53
     - 22.18 / 19.73
     - 40.441
     - 88.3 / 92.4
   * - ideal VBN (0.4546 V)
     - 10.95 / 2.81
     - 8.74 / 5.01
     - 40.441
     - 87.7 / 92.2
   * - linear loads (16.77 kohm on X, 16.75 kohm on Y)
     - 5.65 / 5.91
     - 3.45 / 8.12
     - 40.441
     - 99.2 / 99.5

The resting current is the cell's VDD current at the deck's operating point before the transient, in the first state of the walk, and the third column measures the same run's peaks from it. Of the 10.73 %, 2.2 points are that static offset, and most of the rest is the loads. With linear loads the peak above the resting current falls from 8.52 to 3.45 %, while ideal tails leave 7.44 %. The filter holds the ripple down, since without it, or with an ideal source of its drop, the larger peak reaches 23.7 and 24.4 %. An ideal VBN raises the peak by 0.2 points.

Transitions of both cells
^^^^^^^^^^^^^^^^^^^^^^^^^

The same script took the transition misses apart with two variants, the cell's own loads as resistors of the same swing and its own filter as an ideal source of its drop.

Extraction, xor2_ripple and ao21_ripple at ss, -40 C, fan-out 8 and IREF 10 uA, no mismatch, commit 4f641ee with the working tree of the two new cells.

.. list-table:: Least share of the static swing at the end of a state (%)
   :header-rows: 1

   * - variant
     - mcml_xor2, Y
     - mcml_ao21, Y / X
   * - as drawn
     - 83.6
     - 80.3 / 87.2
   * - linear loads (19.73 kohm on every output)
     - 99.6
     - 98.8 / 99.6
   * - filter ideal (50.6 mV)
     - 83.8
     - 80.0 / 86.3

The loads are the term of both transition misses, as for mcml_and2. With linear loads of the same swing every state ends at 98.8 % or more, and an ideal filter changes nothing.

Mismatch of both cells
^^^^^^^^^^^^^^^^^^^^^^

`python3 study/mismatch_terms.py --cell mcml_xor2_tt` runs xor2_swing over signoff's 30 mismatch samples at tt on the schematics, once as drawn and once for each group of devices with its mismatch taken away. `--cell mcml_xor2` does the same at ss and -40 C, and `--cell mcml_ao21_tt` and `--cell mcml_ao21` the same for mcml_ao21. For these cells the script keeps only the rows that missed in its copies, so each variant is 30 runs at one corner. The bias cell's sub-groups were left out for mcml_xor2's cold balance, the only cold row of mcml_xor2 that missed. The four studies took 1,200 runs and 36.1 CPU minutes. As in the earlier studies, taking a group's mismatch away also changes the draws of the other devices, so a change of a point or so in one column is not a term.

Schematics, xor2_swing over 30 mismatch samples with signoff's fixed seeds at tt and 25 C and at ss and -40 C, IREF 10 uA, commit 4f641ee with the working tree of the two new cells.

.. list-table:: mcml_xor2 over 30 samples (mean, sigma and worst, and samples over the limit)
   :header-rows: 1

   * - without mismatch in
     - balance, tt (%)
     - resting current, tt (% of I_tail)
     - balance, ss -40 C (%)
   * - nothing (as drawn)
     - 2.55, 2.07, 9.65; 0 of 30
     - 1.80, 1.06, 4.25; 5 of 30
     - 9.12, 8.01, 35.05; 14 of 30
   * - loads MLA, MLB
     - 0.35, 0.27, 1.27; 0 of 30
     - 1.81, 1.06, 4.24; 5 of 30
     - 0.99, 0.86, 4.57; 0 of 30
   * - lower pair MA, MAN
     - 2.52, 2.12, 7.00; 0 of 30
     - 1.81, 1.07, 4.20; 5 of 30
     - 7.55, 6.27, 22.74; 10 of 30
   * - upper pairs MB, MBN, MD, MDN
     - 2.97, 2.33, 10.85; 1 of 30
     - 1.81, 1.07, 4.20; 5 of 30
     - 9.29, 6.79, 23.81; 12 of 30
   * - tail MT
     - 2.59, 1.65, 7.00; 0 of 30
     - 1.74, 0.96, 3.88; 4 of 30
     - 9.55, 7.13, 29.20; 14 of 30
   * - filter MF, MC1, MC2
     - 2.52, 2.05, 9.07; 0 of 30
     - 1.81, 1.06, 4.25; 5 of 30
     - 8.91, 7.83, 33.35; 12 of 30
   * - all of mcml_bias
     - 2.25, 1.54, 6.09; 0 of 30
     - 1.52, 0.71, 2.93; 0 of 30
     - 8.17, 5.95, 23.16; 13 of 30
   * - mcml_bias's mirror MNT, MNP, MNR, MNC
     - 3.35, 2.84, 12.15; 2 of 30
     - 1.60, 0.69, 3.21; 1 of 30
     - not run
   * - mcml_bias's replica MRF, MRL, MRP, MRT
     - 2.96, 2.05, 7.75; 0 of 30
     - 1.97, 1.19, 4.45; 8 of 30
     - not run
   * - mcml_bias's amplifier MO1 to MO9, MCB
     - 3.06, 2.52, 10.13; 1 of 30
     - 1.82, 1.03, 4.29; 5 of 30
     - not run
   * - mcml_bias's swing reference MS1, MS2
     - 2.42, 1.98, 7.96; 0 of 30
     - 1.73, 1.02, 3.97; 3 of 30
     - not run

Schematics, ao21_swing over 30 mismatch samples with signoff's fixed seeds at tt and 25 C and at ss and -40 C, IREF 10 uA, commit 4f641ee with the working tree of the two new cells.

.. list-table:: mcml_ao21 over 30 samples (mean, sigma and worst, and samples over the limit)
   :header-rows: 1

   * - without mismatch in
     - balance, tt (%)
     - resting current, tt (% of I_tail)
     - balance, ss -40 C (%)
     - resting current, ss -40 C (% of I_tail)
   * - nothing (as drawn)
     - 3.07, 2.75, 14.11; 2 of 30
     - 3.64, 2.18, 8.06; 15 of 30
     - 10.31, 8.66, 36.55; 19 of 30
     - 2.83, 2.06, 8.37; 12 of 30
   * - loads MLA1, MLB1, MLA2, MLB2
     - 0.61, 0.38, 1.69; 0 of 30
     - 3.20, 2.13, 9.21; 14 of 30
     - 0.91, 0.84, 5.84; 0 of 30
     - 2.54, 1.89, 6.45; 11 of 30
   * - lower pairs MA1, MAN1, MA2, MAN2
     - 2.71, 2.20, 8.30; 0 of 30
     - 3.21, 2.12, 9.25; 15 of 30
     - 8.75, 7.67, 35.18; 18 of 30
     - 2.55, 1.91, 6.67; 11 of 30
   * - upper and balancing pairs of both gates
     - 3.19, 2.76, 16.34; 1 of 30
     - 3.55, 2.27, 8.09; 17 of 30
     - 10.09, 8.50, 46.07; 21 of 30
     - 2.79, 2.01, 7.62; 12 of 30
   * - tails MT1, MT2
     - 2.77, 2.38, 14.89; 1 of 30
     - 3.47, 1.94, 7.68; 18 of 30
     - 8.70, 7.56, 41.40; 17 of 30
     - 2.30, 1.72, 6.77; 10 of 30
   * - filter MF1, MF2, MC1 to MC4
     - 3.06, 2.73, 14.31; 2 of 30
     - 3.64, 2.19, 8.06; 15 of 30
     - 10.29, 8.37, 36.16; 20 of 30
     - 2.84, 2.05, 8.37; 13 of 30
   * - all of mcml_bias
     - 3.10, 2.24, 8.52; 0 of 30
     - 2.81, 1.05, 5.13; 14 of 30
     - 10.44, 7.40, 27.12; 21 of 30
     - 1.92, 1.10, 4.28; 5 of 30
   * - mcml_bias's mirror MNT, MNP, MNR, MNC
     - 2.65, 2.79, 17.54; 1 of 30
     - 2.82, 0.96, 5.51; 12 of 30
     - 7.84, 7.04, 39.39; 17 of 30
     - 2.07, 1.06, 5.58; 6 of 30
   * - mcml_bias's replica MRF, MRL, MRP, MRT
     - 2.39, 2.09, 8.79; 0 of 30
     - 3.57, 1.91, 7.54; 20 of 30
     - 8.58, 7.75, 35.57; 18 of 30
     - 2.21, 2.01, 7.67; 10 of 30
   * - mcml_bias's amplifier MO1 to MO9, MCB
     - 2.38, 2.27, 9.29; 0 of 30
     - 3.41, 2.19, 8.55; 18 of 30
     - 8.09, 7.53, 35.60; 18 of 30
     - 2.44, 2.14, 6.88; 10 of 30
   * - mcml_bias's swing reference MS1, MS2
     - 2.91, 2.07, 8.72; 0 of 30
     - 3.35, 2.07, 9.66; 18 of 30
     - 9.27, 7.90, 36.40; 16 of 30
     - 2.41, 1.95, 7.67; 11 of 30

Balance is the loads' alone in both cells and at both corners. Without their mismatch no sample misses, and the worst falls to 1.27 and 4.57 % for mcml_xor2 (tt and cold) and to 1.69 and 5.84 % for mcml_ao21. mcml_xor2's resting current at tt is the bias cell's, chiefly its mirror, as for mcml_buf and mcml_and2. Without the bias cell's mismatch no sample misses (2.93 % at worst), and without the mirror's alone one does (3.21 %).

mcml_ao21's resting current at tt is first its offset without mismatch. Without any mismatch it draws 2.83 % of I_tail over I_cell at tt and 1.81 % at ss and -40 C, against 1.42 and 0.91 % for mcml_xor2, on the schematic and the extraction alike (`signoff sim ... --samples 0`, 8 runs, 0.6 CPU minutes). Even without the bias cell's mismatch, 14 of 30 samples miss at tt (5.13 % at worst), though sigma halves from 2.18 to 1.05 points. The bias cell's mirror is the largest part of that spread (0.96 points without its mismatch alone). At ss and -40 C the bias cell's mismatch is the largest term of the cold resting current. Without it 5 samples miss instead of 12 and the worst falls from 8.37 to 4.28 %, and the tails' own mismatch comes next (10 samples, sigma 1.72 against 2.06 points).

The schematics' draws are not the extraction's. Here mcml_xor2's balance at tt holds in all 30 samples (9.65 % at worst) against 12.9 % on the extraction, and mcml_ao21's resting current at tt reaches 8.06 % against 6.52 %.

Two-level findings after mcml_and2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from `make test` on commit 6704021 (extraction, `.ci/run` on a clean clone).

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - finding
     - state
   * - P1
     - The filter takes its drop from a two-level stack.
     - Covered for mcml_and2. With the lower input unshifted the tail keeps 100.6 mV over its VDSAT settled and 42.5 mV at its least over every input transition at ss, 125 C and IREF 11 uA, with the filter's 58 to 65 mV in the budget (rows and2_stack_headroom and and2_stack_headroom_crossing). Open for mcml_ao21 and mcml_xor2.
   * - P4
     - A resting current that follows the data passes any filter.
     - Covered for mcml_and2's own rows: its tail stays in saturation in every state, and the resting current is printed and judged for each of the four states (and2_rest_current, 1.73 % at worst; equal across states within 0.01 uA in the study). The demonstrator's attack rows stay open.
   * - D2
     - VBN from a one-level replica does not hold a shifted two-level tail.
     - Covered for mcml_and2, which has no shift: its tail carries 19.82 to 20.35 uA over tt and ss, -40 to 125 C (and2_tail_current). Open for any shifted cell.
   * - V1
     - A two-level tail spreads by 6.7 % at a 0.2 V shift.
     - Not met by mcml_and2, which has no shift. Open for later cells that shift.
   * - V2
     - A two-level tail dips at the lower crossing.
     - Covered for mcml_and2 by and2_stack_headroom_crossing, the tail's least drain voltage over all twelve transitions against its VDSAT, 42.5 mV at worst.
   * - Q3
     - The tail's margin at the crossing is not measured.
     - Covered for mcml_and2 as V2. Open for mcml_buf (spec:stack_headroom:crossing in signoff/pending).
   * - G9
     - Series-gated two-level cells miss ripple by 2 to 4 times.
     - Covered for mcml_and2: 8.67 % at worst over fan-outs of 1, 4 and 8, tt and ss, -40 to 125 C, over every input transition, with the balancing pair (T4). The fault balance_pair_removed must fail and2_ripple, and dummy_pair_removed and2_rest_current. Its transitions at fan-out 8 and -40 C end short of 90 % (Q1, above).
   * - G10
     - Every filter must drop what the replica's drops.
     - Covered for mcml_and2, whose filter is mcml_buf's for the same current: the drop differs from the replica's by under 1 mV (filter_offset_mv of and2_swing).
   * - G11
     - balance_mismatch passes on one draw and fails on the next.
     - Open, in signoff/pending under mismatch:mcml_buf:balance_draws with both draws. mcml_and2's balance_mismatch holds at 9.67 % at worst on the row's own draw.
   * - G14
     - The ripple bench's 2 ps step buys nothing.
     - Covered for the step of every bench: each comes from a comparison at its worst point (above). `.ci/run` on a clean clone of commit 132532e took 78.8 core-minutes in its signoff phase and about 80 in all, within CI's 110 but over the library's planned share of 60 (ci:library_share in signoff/pending).
   * - G15
     - A tail of lower VDSAT must be one device for the whole library.
     - Measured and not built: the study's tails of four times the W/L raised the drivers' own peaks and would change mcml_buf and mcml_bias, and the unshifted mcml_and2 needs none.
   * - T3
     - The unshifted lower pair leaks in the heat.
     - Covered: the upper pairs were widened to 5.4 um (swing margin taken apart, above), and and2_swing_margin holds at 24.9 mV at worst (tt, 125 C, IREF 9 uA).
   * - T4
     - Three upper drains on Y against one on Y_N.
     - Fixed with the balancing pair ME, MEN on Y_N, which also took the ripple at tt, -40 C and fan-out 8 from 11.1 to 8.7 %. The fault balance_pair_removed covers it.

Coverage of the findings on the central cells
---------------------------------------------

The table takes every finding of this record, and of the plan's design review (sections Review after the first cells and Review after the gate style), that concerns mcml_bias, mcml_buf, mcml_and2, mcml_xor2, mcml_ao21 or their benches, and names the spec row, planted fault, hand check or unit test that covers it. A check covers a finding only where CI runs it and it would fail on the finding's case. The studies under study/ run outside CI. The states of the rows of mcml_xor2 and mcml_ao21 come from `.ci/run` on a clean clone of commit 6203f47, on the extraction, over every point of each row, where every row that the table names as met was met again and every miss read as its pending row states. The fault internal_load_halved is caught there (ao21_balance fails under it), as are the six earlier faults. Each row that misses is pending under a key that names its dominant term, and the section Misses of mcml_xor2 and mcml_ao21 taken apart shows how each term was found. mcml_ao21's rows judge the inner gate X and the output Y, each of its two tails and all eight input states, and its ripple bench walks the 24 single-input transitions. The bench ao21_multi, added later, walks the 32 in which two or three inputs change together, at fan-out 1 (rows ao21_multi_move and ao21_multi_ripple). mcml_abut places every ordered pair of its cells side by side in all four mirror settings and stacks every unordered pair across both rails at offsets of 0, 1 and 3 sites, with bias and supply by abutment. It holds all five central cells in 451 instances, 7,478 devices on commit 6203f47 and 7,568 since MCD joined mcml_bias, and signoff's drc, lvs, pex, lef, original and rebuilt checks passed on it in that run. Its logic item is pending as a tool item, since the array has no function to model.

.. list-table::
   :header-rows: 1
   :widths: 5 22 45 28

   * - finding
     - what it was
     - covered by
     - state
   * - F1
     - Ripple taken against I_tail alone used up the limit.
     - Rows ripple and rest_current of mcml_buf, and2_ripple and and2_rest_current, xor2_ripple and xor2_rest_current, ao21_ripple and ao21_rest_current, each against the stated I_cell of its corner (40 uA for mcml_ao21). The fault tail_gate_on_vdd must fail ripple.
     - Covered for mcml_buf, mcml_and2 and mcml_xor2. Rows ao21_ripple and ao21_rest_current run and miss (pending keys mcml:spec:ao21_ripple and mcml:spec:ao21_rest_current).
   * - F2
     - A source follower left a two-level tail below saturation.
     - No drawn cell shifts a lower input. Rows and2_stack_headroom, xor2_stack_headroom and ao21_stack_headroom hold each tail over its VDSAT in every state at ss, -40 to 125 C and IREF 9 to 11 uA, and and2_stack_headroom_crossing, xor2_stack_headroom_crossing and ao21_stack_headroom_crossing over the transitions. The hand check snic/and2check.py holds the tail's VDSAT and the lower pair's drop to hand figures in and2_swing, in xor2_swing and in the inner gate of ao21_swing.
     - Covered for mcml_and2, mcml_xor2 and mcml_ao21. The manual gives the budget table of mcml_and2 and states that the other two cells share it. The hand check does not take the outer tail of mcml_ao21.
   * - F3
     - V_sw,min came from a bare pair, and a load fault could not fail the swing rows.
     - Rows swing_margin and swing_headroom of mcml_buf, and2_swing_margin and and2_swing_headroom for both levels, xor2_swing_margin and xor2_swing_headroom for both levels, ao21_swing_margin for A1, A2, X and B and ao21_swing_headroom for the upper pair of each gate. The fault load_halved must fail balance, and internal_load_halved ao21_balance. The hand check snic/handcheck.py holds mcml_buf's swept V_sw,min to the square law. The stand-in tests of xor2_dc_switch in tests/test_two_level_benches.py and of ao21_dc_switch in tests/test_ao21_dc_switch.py.
     - Covered for mcml_buf and mcml_and2. For mcml_xor2 and mcml_ao21 the swing rows hold over their full grid, and internal_load_halved fails ao21_balance. No drawn cell drives a level through a shifter. and2_dc_switch has no stand-in test (pending key and2:bench_tests), and the stand-in test of xor2_dc_switch cannot tell which device of the upper pair is on (pending key two_level:bench_tests, whose text still says that ao21_dc_switch has none). dc_switch, and2_dc_switch and xor2_dc_switch read V_sw,min 3 to 6 mV high at 125 C, so their margins err towards a miss (pending key dc_switch:steer_divisor).
   * - F9
     - A plain mirror cannot hold one-level and two-level tails in one window.
     - Rows rest_current and tail_current of mcml_buf, and2_rest_current, and2_tail_current, xor2_rest_current, xor2_tail_current, ao21_rest_current and ao21_tail_current, at tt and ss, -40, 25 and 125 C.
     - Covered for mcml_buf, mcml_and2 and mcml_xor2, and for the tail currents of mcml_ao21. Row ao21_rest_current runs and misses (pending key mcml:spec:ao21_rest_current).
   * - S2
     - With I_cell taken from the measurement, a tail 25 % low passed every row.
     - I_cell and I_tail are corner parameters of the limits. Rows tail_current, and2_tail_current, xor2_tail_current and ao21_tail_current hold each tail to 18 to 22 uA. The fault bias_tail_low must fail tail_current.
     - Covered for mcml_bias and the four logic cells.
   * - S4
     - Different cells stacked across a rail or at a site offset could merge tap contacts.
     - tests/test_template.py::test_tap_contacts_of_two_cells_meet_on_the_same_grid. The drc of mcml_abut, which holds all five central cells and whose stacks tests/test_abut.py::test_every_pair_is_stacked_across_both_rails_at_each_offset checks.
     - Covered by the template test and by the array's drc, which passed in a copy of the tree and which CI runs.
   * - S5
     - mcml_ao21 needs three pair levels, which do not fit in 1.08 V.
     - mcml_ao21 is drawn as two two-level gates with a tail each, and its I_cell is 40 uA. ao21_tail_current, ao21_stack_headroom and ao21_stack_headroom_crossing judge each tail.
     - Covered. All three rows hold for both tails.
   * - R1
     - 3 % of a summed I_cell can exceed the ripple limit.
     - ao21_rest_current takes the offset from the summed I_cell over one I_tail, in each of the eight states. ao21_tail_current splits the cell's measured VSS current between the two tails by the shares of copies of the drawn tail at each tail's drain voltage, so a tail of another size moves the sum that both tails report and not the split between them. The terms come from study/split_terms.py, outside CI.
     - Row ao21_rest_current runs and misses, because the row counts the offset of both tails (pending key mcml:spec:ao21_rest_current). The limit of the split is pending under ao21:tail_current_copies. No fault widens a tail of mcml_ao21, and the finding's fault waits for mcml_and4 (pending key faults:tail_widened).
   * - R2
     - The rows saw only Y and Y_N, so an inner gate went unchecked.
     - ao21_balance and ao21_ripple_transitions judge X as well as Y, ao21_swing_margin the level that X drives, and ao21_swing_headroom the upper pair of each gate. The fault internal_load_halved must fail ao21_balance. tests/test_two_level_benches.py::test_ao21_swing_compares_the_low_levels_of_x_against_the_limit and tests/test_two_level_benches.py::test_ao21_ripple_gives_a_stuck_inner_gate_no_share_of_its_swing.
     - Covered by ao21_balance, which holds, and by internal_load_halved, which fails it. ao21_swing_margin and ao21_swing_headroom hold over their full grid. Row ao21_ripple_transitions runs and misses at X and at Y (pending key mcml:spec:ao21_ripple_transitions).
   * - R3
     - A contact pattern not symmetric under an x mirror fails Cnt.b over a mirrored cell.
     - tests/test_template.py::test_tap_pattern_maps_onto_itself_under_an_x_mirror. The drc of mcml_abut, whose stacks hold each pair with the flipped cell mirrored and not.
     - Covered by the template test and by the array's drc over all five cells, which passed in a copy of the tree and which CI runs.
   * - R8
     - The scope of tail_current was unclear.
     - tail_current, and2_tail_current, xor2_tail_current and ao21_tail_current judge the logic tails at tt and ss, -40, 25 and 125 C. ao21_tail_current reports each of mcml_ao21's two tails as its share of the cell's VSS current by their copies.
     - Covered for the four logic cells. A tail of mcml_ao21 drawn at another size moves both tails' figures and not the split (pending key ao21:tail_current_copies).
   * - D1
     - mcml_buf's supply current rose by 16 to 25 % of I_tail at each crossing.
     - Row ripple at fan-outs of 1, 4 and 8, which the faults filter_removed and tail_gate_on_vdd must fail. The term table comes from study/ripple_terms.py, outside CI.
     - Covered. Row ripple_stretch runs and misses (pending key stretch:mcml_buf:ripple).
   * - D2
     - VBN from a one-level replica does not hold a shifted two-level tail.
     - Rows tail_current and rest_current of mcml_buf, and the tail-current and rest-current rows of mcml_and2, mcml_xor2 and mcml_ao21. No drawn cell shifts a lower input.
     - Covered for mcml_buf, mcml_and2 and mcml_xor2. For mcml_ao21 the tail currents hold, and row ao21_rest_current runs and misses on the tails' offset over the replica (pending keys mcml:spec:ao21_rest_current and bias:two_level_tails).
   * - D3
     - A cell too slow to finish its swing could pass ripple.
     - Rows ripple_transitions, and2_ripple_transitions, xor2_ripple_transitions and ao21_ripple_transitions (X and Y). tests/test_benches.py::test_ripple_reports_the_share_of_the_swing_each_half_period_ends_with, tests/test_benches.py::test_a_gate_that_does_not_switch_has_its_ripple_judged_without_a_delay, tests/test_benches.py::test_and2_ripple_reports_the_share_of_the_swing_each_state_ends_with, tests/test_benches.py::test_and2_ripple_gives_a_stuck_gate_no_share_of_its_swing, tests/test_two_level_benches.py::test_xor2_ripple_reports_the_share_of_the_swing_each_state_ends_with, tests/test_two_level_benches.py::test_xor2_ripple_gives_a_stuck_gate_no_share_of_its_swing, tests/test_two_level_benches.py::test_ao21_ripple_reports_the_share_of_each_gate_after_each_transition and tests/test_two_level_benches.py::test_ao21_ripple_gives_a_stuck_inner_gate_no_share_of_its_swing.
     - Covered for mcml_buf. Rows and2_ripple_transitions, xor2_ripple_transitions and ao21_ripple_transitions run and miss (pending keys mcml:spec:and2_ripple_transitions, mcml:spec:xor2_ripple_transitions and mcml:spec:ao21_ripple_transitions).
   * - D4
     - The VBP loop oscillated at -40 C once the gates switched.
     - Row ripple_transitions at tt and ss, -40 C, on the ripple bench, whose switching gates take VBP from mcml_bias. No fault removes MCB.
     - Covered.
   * - D5
     - The extracted mcml_buf takes 1.6 times its schematic's delay, against a target of 1.3 times.
     - The ripple bench prints both delays. The hand check snic/delaycheck.py holds the delay at fan-out 4 to 0.69 V_sw / I_tail times the extracted load, not to the target.
     - Open (pending key layout:mcml_buf:delay).
   * - D6
     - With 0 to 2 gates at -40 C the VBP loop rang.
     - Row bias_gates at tt and ss, -40 C, 9 to 11 uA, with 0, 1 and 2 gates. No fault removes MCR or MCB.
     - Covered for those counts (pending key bias:tail_count for others).
   * - D7
     - mcml_ao21's pins of one pair lay three tracks apart.
     - tests/test_pin_pairs.py on every committed LEF.
     - Covered.
   * - D8
     - The manual dated valid data from a gate driven at the rails.
     - No check. The manual's start-up section gives the bias row's settling as the time from which data is valid.
     - Closed in the manual.
   * - D9
     - Gates switching together on a row of few gates kicked VBP past MCR.
     - Row ao21_multi_move at tt and ss, -40, 25 and 125 C, fan-out 1, which the fault mcd_removed must fail. tests/test_two_level_benches.py covers the bench's move and ripple on stand-in cells.
     - Covered for mcml_ao21. The ripple benches of mcml_and2 and mcml_xor2 walk all twelve transitions, changes of both inputs included, and their rows hold, but against I_cell, not as a move from the settled current.
   * - V1
     - A shifted two-level tail spreads by 6.7 % over the corners.
     - No drawn cell shifts a lower input. and2_tail_current, xor2_tail_current and ao21_tail_current hold the unshifted tails.
     - Does not arise in the five cells. The pending key bias:two_level_tails carries it for a shifted cell.
   * - V2
     - A two-level tail dips at the lower pair's crossing.
     - Rows and2_stack_headroom_crossing, xor2_stack_headroom_crossing and ao21_stack_headroom_crossing (each tail) at ss, -40 and 125 C, IREF 9 and 11 uA and fan-out 1. tests/test_benches.py::test_and2_ripple_crossing_headroom_follows_a_dip_of_the_tail, tests/test_two_level_benches.py::test_xor2_ripple_takes_the_tail_at_its_least_not_its_greatest, tests/test_two_level_benches.py::test_ao21_ripple_takes_each_tail_at_its_own_least and tests/test_two_level_benches.py::test_ao21_ripple_takes_the_output_tail_at_its_least_not_its_greatest.
     - Covered for mcml_and2, mcml_xor2 and mcml_ao21. In mcml_ao21 the transitions of two or three inputs at once are not covered for headroom (pending key ao21:multi_input_transitions).
   * - V3
     - The IREF pin sat too close to VDD for a PMOS mirror.
     - The benches swing, and2_swing, xor2_swing and ao21_swing take IREF from a PMOS mirror on VDD, so the rest-current and tail-current rows of every logic cell hold the pin's compliance.
     - Covered for mcml_buf, mcml_and2 and mcml_xor2, and through ao21_tail_current for mcml_ao21. Row ao21_rest_current runs and misses on the tails' offset (pending key mcml:spec:ao21_rest_current).
   * - V4
     - 50 tails on VBN slowed the replica loop.
     - Row bias judges the settling with 50 tails at tt and ss. No bench sweeps the tail count.
     - Open (pending key bias:tail_count).
   * - W1
     - C6's gain came from slower edges, so a cell without its capacitors could pass.
     - C6 was not built. For the filter that was, every ripple bench drives its cell from an mcml_buf that drives nothing else, and the fault filter_removed must fail ripple.
     - Covered for mcml_buf. No fault removes the filter of mcml_and2, mcml_xor2 or mcml_ao21 (not covered).
   * - W2
     - Ripple grew with load beyond fan-out 4.
     - Rows ripple, and2_ripple, xor2_ripple and ao21_ripple at fan-outs of 1, 4 and 8. tests/test_benches.py::test_ripple_follows_the_fan_out_above_and_below.
     - Covered for mcml_buf, mcml_and2 and mcml_xor2. Row ao21_ripple runs and misses at fan-out 8 (pending key mcml:spec:ao21_ripple). The largest load in Liberty is open (pending key views:mcml_buf:liberty).
   * - W3
     - A halved pair raised V_sw,min and cost a two-level stack headroom.
     - C6 was not built, and the lower pairs of the two-level cells are four times as wide as mcml_buf's.
     - Does not arise.
   * - W4
     - C6's tail capacitor measured 9 to 13 fF, and removing it lowered the ripple.
     - C6 was not built.
     - Does not arise.
   * - W5
     - Ripple at ff was higher than at tt.
     - The cells' configuration has no ff corner. The gate-style study ran fan-out 8 at ff (study/gate_style.py).
     - Study only, outside CI. The demonstrator's sbox_ripple at ff is open (pending key sbox:\*).
   * - W6
     - C6's capacitor did not fit the NWell strip.
     - C6 was not built.
     - Does not arise.
   * - P1
     - The filter takes its drop from a two-level stack.
     - Rows and2_stack_headroom, and2_stack_headroom_crossing, xor2_stack_headroom, xor2_stack_headroom_crossing, ao21_stack_headroom and ao21_stack_headroom_crossing, with filtered drivers and the filter's drop in the stack.
     - Covered for mcml_and2, mcml_xor2 and mcml_ao21.
   * - P2
     - A VDD step makes a filtered cell's current jump and settle slowly.
     - Row bias, with its settling after a 5 % VDD step with a row of 50 gates at tt and ss.
     - Covered for mcml_bias. The demonstrator's rows are open (pending key sbox:\*).
   * - P3
     - After a step of a driver's high level, the driven low level takes 2 to 3 ns to settle.
     - No check, since the timing views are not built.
     - Open (pending key views:mcml_buf:driver_step).
   * - P4
     - A resting current that follows the data passes any filter.
     - Rows and2_rest_current and xor2_rest_current in each of four states, ao21_rest_current in each of eight, and the stack-headroom rows in every state. The fault dummy_pair_removed must fail and2_rest_current. tests/test_benches.py::test_and2_swing_judges_the_resting_current_of_each_state, tests/test_two_level_benches.py::test_xor2_swing_judges_the_resting_current_of_each_state and tests/test_two_level_benches.py::test_ao21_swing_judges_the_resting_current_of_each_state_over_one_tail.
     - Covered for mcml_and2 and mcml_xor2. Row ao21_rest_current runs and misses (pending key mcml:spec:ao21_rest_current). The attack rows are open (pending key sbox:\*).
   * - T1
     - An mcml_and2 input loads its driver like several mcml_buf inputs.
     - No check.
     - Open for mcml_and2 (pending key and2:driver_load), and for the upper inputs of mcml_xor2 and mcml_ao21 and the inner net X of mcml_ao21 (pending key two_level:driver_load).
   * - T2
     - The load that B presents depends on A.
     - No check.
     - Open for mcml_and2 (pending key and2:driver_load), and for the upper inputs of mcml_xor2 and mcml_ao21, whose load depends on the lower input in the same way (pending key two_level:driver_load).
   * - T3
     - The unshifted lower pair leaks in the heat.
     - Rows and2_swing_margin and and2_swing_margin_mismatch, and for the same pair sizes xor2_swing_margin, xor2_swing_margin_mismatch, ao21_swing_margin and ao21_swing_margin_mismatch.
     - Covered for mcml_and2. xor2_swing_margin and ao21_swing_margin hold over their full grid, at least 21.5 and 27.7 mV at tt, 125 C and IREF 9 uA, and xor2_swing_margin_mismatch and ao21_swing_margin_mismatch hold in all 30 samples, at least 79.3 and 96.6 mV at tt. The margins of and2_dc_switch and xor2_dc_switch read low at 125 C (F3).
   * - T4
     - Three upper drains on Y against one on Y_N.
     - Row and2_ripple, which the fault balance_pair_removed must fail. Both gates of mcml_ao21 carry the same balancing pair (ME1, MEN1 and ME2, MEN2) under ao21_ripple. mcml_xor2 has two upper drains on each output.
     - Covered for mcml_and2. Row xor2_ripple holds. Row ao21_ripple runs and misses on its tails' resting offset and its loads (pending key mcml:spec:ao21_ripple), and no fault removes its balancing pairs (not covered).
   * - Q1
     - At ss and -40 C the loads leave triode, and balance spreads under mismatch.
     - Rows balance_mismatch_cold, and2_balance_mismatch_cold, xor2_balance_mismatch_cold and ao21_balance_mismatch_cold, and the ripple-transition rows of the two-level cells at fan-out 8 and -40 C.
     - All four balance rows run and miss (pending keys mcml:spec:balance_mismatch_cold, mcml:spec:and2_balance_mismatch_cold, mcml:spec:xor2_balance_mismatch_cold and mcml:spec:ao21_balance_mismatch_cold). So do the rows and2_ripple_transitions, xor2_ripple_transitions and ao21_ripple_transitions at fan-out 8, ss and -40 C (pending keys mcml:spec:and2_ripple_transitions, mcml:spec:xor2_ripple_transitions and mcml:spec:ao21_ripple_transitions).
   * - Q2
     - At ss and 125 C the OTA's output device leaves saturation.
     - No check of the OTA. The swing rows of every logic cell run at both ends of the IREF range.
     - Open (pending key bias:ota_range).
   * - Q3
     - The tail's margin at the inputs' crossing is not measured.
     - Rows and2_stack_headroom_crossing, xor2_stack_headroom_crossing and ao21_stack_headroom_crossing. mcml_buf's stack_headroom is judged settled only.
     - Covered for mcml_and2, mcml_xor2 and mcml_ao21. Open for mcml_buf (pending key spec:stack_headroom:crossing).
   * - Q4
     - The tails follow IREF, so a fixed I_cell was off at the ends of the range.
     - I_tail and I_cell are stated at 10 uA, and rest_current and tail_current are judged at the corners' IREF of 10 uA, as are the rest-current and tail-current rows of mcml_and2, mcml_xor2 and mcml_ao21.
     - Covered for mcml_buf, mcml_and2 and mcml_xor2, and for the tail currents of mcml_ao21. Row ao21_rest_current runs and misses (pending key mcml:spec:ao21_rest_current).
   * - Q5
     - The resting current misses 3 % under mismatch.
     - Rows rest_current_mismatch and rest_current_mismatch_cold of mcml_buf, and the corresponding rows of mcml_and2, mcml_xor2 and mcml_ao21. The terms come from study/mismatch_terms.py, outside CI.
     - Rows rest_current_mismatch_cold, and2_rest_current_mismatch, and2_rest_current_mismatch_cold, xor2_rest_current_mismatch, xor2_rest_current_mismatch_cold, ao21_rest_current_mismatch and ao21_rest_current_mismatch_cold run and miss (pending keys mcml:spec:ROW for each). Row rest_current_mismatch holds on the present draw of its samples and misses with --seed 1000 (manual, Mismatch).
   * - Q6
     - At start-up the swing overshoots while VBP is high and VBN low.
     - The bias bench prints when its driven gate first holds 90 % of its swing, and the overshoot, and row bias holds the settling within 1000 ns. tests/test_benches.py::test_bias_reports_the_start_up_overshoot_and_its_length.
     - Open (pending key bias:startup_overshoot).
   * - G1
     - mcml_buf missed 10 % ripple, and the loads were taken as the main term.
     - Row ripple, which the fault filter_removed must fail. The hand check snic/filtercheck.py holds the time constant of mcml_buf's filter to its drawn resistance and capacitance. The term table and the style come from study/ripple_terms.py and study/gate_style.py, outside CI.
     - Covered for mcml_buf. The filters of mcml_and2, mcml_xor2 and mcml_ao21 are judged through their ripple rows, of which ao21_ripple runs and misses (pending key mcml:spec:ao21_ripple), and no fault removes them.
   * - G2
     - Ripple was taken at fan-out 4 only, and half periods were too short at fan-out 8.
     - Rows ripple, ripple_transitions and ripple_stretch of mcml_buf, and and2_ripple, and2_ripple_transitions, xor2_ripple, xor2_ripple_transitions, ao21_ripple and ao21_ripple_transitions, at fan-outs of 1, 4 and 8. tests/test_benches.py::test_ripple_follows_the_fan_out_above_and_below.
     - Covered for mcml_buf. The transition rows of mcml_and2, mcml_xor2 and mcml_ao21 run and miss at fan-out 8 (listed under Q1), and so does row ao21_ripple (pending key mcml:spec:ao21_ripple). max_capacitance is open (pending key views:mcml_buf:liberty).
   * - G3
     - A cell's ripple depends on its driver.
     - The benches ripple, and2_ripple, xor2_ripple and ao21_ripple drive every input of the cell from an mcml_buf that drives nothing else.
     - Not covered by a check. The benches are built that way, and no test fails if a driver changes.
   * - G4
     - The extracted mcml_buf was twice as slow as its schematic.
     - The ripple bench prints both delays, and the hand check snic/delaycheck.py holds the delay at fan-out 4 to the extracted load.
     - Open (pending keys layout:mcml_buf:delay and views:datasheet).
   * - G5
     - Balance and resting current missed under mismatch, and the swing bench voided samples.
     - Rows balance_mismatch, rest_current_mismatch, swing_margin_mismatch, balance_mismatch_cold and rest_current_mismatch_cold of mcml_buf, and the corresponding rows of mcml_and2, mcml_xor2 and mcml_ao21. tests/test_benches.py::test_swing_bench_reads_the_tail_of_a_device_unlike_its_probe_copy, tests/test_two_level_benches.py::test_probe_copies_have_the_sizes_of_the_cell and tests/test_two_level_benches.py::test_ao21_swing_checks_the_tail_copies_against_the_vss_current.
     - Rows balance_mismatch, swing_margin_mismatch, and2_balance_mismatch, and2_swing_margin_mismatch and xor2_balance_mismatch hold, the last on the present draw of its samples only (manual, Mismatch). Row ao21_balance_mismatch runs and misses (pending key mcml:spec:ao21_balance_mismatch), and the other rows that run and miss are listed under Q1 and Q5. No result of xor2_swing_margin_mismatch or ao21_swing_margin_mismatch is recorded yet. The stand-in test of ao21_swing checks that the bench keeps a sample whose VSS current lies within 5 % of its tail copies, but no stand-in test gives xor2_swing a tail unlike its copy (not covered).
   * - G6
     - IREF had no range, and start-up was shown only with an ideal IREF.
     - Row bias at 9, 10 and 11 uA, with IREF ideal or from a mirror, over ramps of 10 ns and 1 us. The swing-margin, swing-headroom and stack-headroom rows of every logic cell at 9, 10 and 11 uA. The hand check snic/vbpcheck.py at 11 uA. tests/test_benches.py::test_bias_from_the_mirror_delivers_iref and tests/test_benches.py::test_bias_steps_iref_towards_the_middle_of_its_range.
     - Covered for the range and the start-up. The stack-headroom rows of mcml_xor2 and mcml_ao21 hold over the whole range, and so do their swing rows. The overshoot and the OTA's range are open (pending keys bias:startup_overshoot and bias:ota_range).
   * - G7
     - The bench tests were skipped where ngspice was missing.
     - The bench runners of tests/benchrun.py (used by tests/test_benches.py and tests/test_two_level_benches.py) and of tests/test_ao21_dc_switch.py assert that ngspice is on the path, so every bench test fails without it. tests/test_and2check.py::test_the_kit_gives_a_tail_in_saturation and tests/test_vbpcheck.py::test_the_kit_gives_a_load_in_triode fail without ngspice or the kit.
     - Covered.
   * - G8
     - The held-tail candidate failed on the extracted cell.
     - Measured by study/gate_style.py, outside CI. The held tail was not chosen.
     - Closed.
   * - G9
     - Series-gated two-level cells missed ripple by 2 to 4 times.
     - Rows and2_ripple, xor2_ripple and ao21_ripple at fan-outs of 1, 4 and 8, over all twelve transitions of mcml_and2 and mcml_xor2 and the 24 single-input transitions of mcml_ao21. The fault balance_pair_removed must fail and2_ripple, and dummy_pair_removed and2_rest_current.
     - Covered for mcml_and2 and mcml_xor2. Row ao21_ripple runs and misses (pending key mcml:spec:ao21_ripple). The transitions of two or three inputs at once in mcml_ao21 are judged at fan-out 1 by rows ao21_multi_move and ao21_multi_ripple; their swing at the end of a state and fan-outs 4 and 8 are not (pending key ao21:multi_input_transitions).
   * - G10
     - Every filter must drop what the replica's drops.
     - The stack-headroom rows of every logic cell take the filter's drop from the stack. The benches swing, and2_swing, xor2_swing and ao21_swing print filter_offset_mv, the cell's drop less the replica's, and tests/test_benches.py::test_swing_bench_takes_the_filter_drop_and_time_constant checks how the swing bench takes it.
     - The headroom is covered for mcml_buf, mcml_and2, mcml_xor2 and mcml_ao21. No row or hand check judges filter_offset_mv, so the equal drop itself is not covered.
   * - G11
     - balance_mismatch passes on one draw and fails on the next.
     - No check in CI. The fresh draw is a run at review.
     - Open (pending key mismatch:mcml_buf:balance_draws). Rows xor2_balance_mismatch and ao21_balance_mismatch run and miss on their own draw (pending keys mcml:spec:xor2_balance_mismatch and mcml:spec:ao21_balance_mismatch). No second draw is recorded for mcml_and2, mcml_xor2 or mcml_ao21 (not covered).
   * - G12
     - A load above fan-out 8 ended a half period short of its swing.
     - No check, since Liberty and its max_capacitance are not built.
     - Open (pending key views:mcml_buf:liberty).
   * - G13
     - A VDD step makes mcml_buf's current jump by 102 % of I_tail.
     - No check in the cells' configuration. The fix belongs to the demonstrator's sbox_ripple.
     - Open (pending key sbox:\*).
   * - G14
     - The ripple bench's 2 ps step bought nothing, and CI's cost grew with each cell.
     - The steps of ripple, and2_ripple, xor2_ripple, ao21_ripple, dc_switch, and2_dc_switch, bias and swing come from the comparisons at their worst points, and the single dc walk of and2_swing, xor2_swing and ao21_swing, which benches/two_level_swing.py writes, from a comparison with an operating point per state (Two-level topology of mcml_and2, above). Each phase of `make test` prints its core-minutes against its budget but does not fail on them.
     - Covered for the benches of mcml_buf, mcml_and2 and mcml_bias, and for the ripple and swing benches of mcml_xor2 and mcml_ao21, whose ripple benches run with a largest step of 50 ps, compared against 30 ps at their worst points. xor2_dc_switch and ao21_dc_switch sweep on the 2 mV step of the other dc_switch benches with no comparison of their own (not covered). CI's share is open (pending key ci:library_share).
   * - G15
     - A tail of lower VDSAT must be one device for the whole library.
     - Measured by study/two_level.py, outside CI, and not built. Every tail of mcml_buf, mcml_and2, mcml_xor2 and mcml_ao21 is the same device of 6 um by 3 um on VBN, and the stack-headroom and crossing rows hold each one.
     - Study only, outside CI, for the lower-VDSAT tail. The headroom is covered for mcml_and2, mcml_xor2 and mcml_ao21.

Findings F4, F5, F6, F7, F8, S1, S3, R4, R5, R6 and R7 concern only the demonstrator or the converters and are not listed.

Mismatch taken apart
--------------------

`python3 study/mismatch_terms.py` runs the swing and dc_switch benches over signoff's 30 mismatch samples at tt and 25 C on the schematics, once as drawn and once for each group of devices with its mismatch taken away (mm_ok=0 on those devices), outside CI, and writes its table to build/study/mismatch_terms.md. The figures below come from it on the schematics of commit 1038653, before the loads were resized, with the benches as they stood just before commit 586dbed, which differed only in a longer transient in swing.sp and 0.5 mV steps in dc_switch.sp (two runs of the study, 10 variants, about 700 runs). Taking a group's mismatch away also changes the draws of every device after it, so each figure moves by sampling alone as well, by about 0.3 points in sigma.

.. list-table:: Mismatch rows at tt and 25 C, 30 samples (mean, sigma and worst; values over the limit)
   :header-rows: 1

   * - without mismatch in
     - balance (%)
     - resting current less I_cell (% of I_tail)
     - swing margin (mV)
   * - nothing (as drawn)
     - 4.6, 3.5, 14.7; 3 of 30
     - 1.40, 1.07, 3.48; 8 of 60
     - 98, 25, 36
   * - loads MLA, MLB
     - 0.8, 0.6, 2.2; 0
     - 1.28, 0.86, 3.47; 2
     - 99, 21, 41
   * - pair MA, MB
     - 4.4, 3.3, 13.9; 3
     - 1.24, 0.83, 3.36; 2
     - 98, 23, 51
   * - tail MT
     - 4.3, 3.8, 14.4; 3
     - 1.15, 0.80, 3.20; 2
     - 99, 26, 39
   * - filter MF, MC1, MC2
     - 4.4, 3.4, 15.0; 2
     - 1.27, 0.92, 3.31; 4
     - 100, 25, 38
   * - all of mcml_bias
     - 4.4, 2.9, 9.2; 0
     - 0.59, 0.48, 2.01; 0
     - 99, 21, 55
   * - mcml_bias's mirror MNT, MNP, MNR, MNC
     - 4.4, 3.2, 13.7; 2
     - 0.70, 0.50, 1.75; 0
     - 103, 38, 36
   * - mcml_bias's replica MRF, MRL, MRP, MRT
     - 4.3, 3.4, 12.8; 3
     - 1.34, 1.04, 3.69; 6
     - 99, 26, 54
   * - mcml_bias's amplifier MO1 to MO9, MCB
     - 4.4, 3.5, 16.1; 2
     - 1.21, 1.06, 3.86; 5
     - 98, 26, 43
   * - mcml_bias's swing reference MS1, MS2
     - 4.5, 3.8, 14.2; 3
     - 1.28, 0.86, 3.49; 2
     - 99, 29, 6

Balance is the loads' alone: without their mismatch its sigma falls from 3.5 to 0.6 points. The loads run close to the edge of triode at tt (0.30 V across a load whose overdrive is about 0.4 V), so a threshold offset moves a low level two to four times as much as it would in deep triode. The resting current is mostly the bias cell's mirror, in which the diode MNT (3.05 um by 3 um) sets VBN for every tail in the row, and then each cell's own tail. MNT's area is tied to the tail's by the 2:1 current ratio at equal length, because a longer MNT changes the ratio with temperature (a 6.1 um by 6 um MNT left the tails at 17.4 to 18.7 uA at tt). The swing margin held in every variant. Its least value, 6 mV, came in the variant without the swing reference's mismatch, a draw of the pair's offset, not a term of the reference.

The loads were therefore resized to 2 um by 0.83 um, the same W/L with 2.8 times the gate area, in mcml_buf and in the replica load MRL. A finger of 1.2 um would not fit the bias cell's PMOS row, whose routing channel below the row keeps the fingers to 1 um. On the extraction, with the benches of commit 586dbed, the worst balance of the 30 samples fell from 11.9 % (1 of 30 over 10 %, mean 3.8 %) with the loads of commit 1038653 to 7.8 % (mean 2.9 %). The cost is delay, because a triode load puts about half its channel capacitance on its drain: at fan-out 4, tt and 25 C the schematic went from 156 to 202 ps and the extraction from 285 to 326 ps, at fan-out 1 the extraction from 133 to 177 ps. mcml_buf keeps its 60 sites, and mcml_bias grows by one site. The output at fan-out 8, ss and -40 C then ended a 5 ns half period of the ripple bench at 87.4 % of its swing (extraction), so the bench now toggles every 6 ns, which the plan's rule for the half period asks for. The resting current was left as drawn and its rows stay open.

VBP loop taken apart
--------------------

`python3 study/bias_loop.py FOLDER` takes the extracted mcml_bias and mcml_buf from a folder of netlists that `signoff sim` leaves, opens the VBP loop at MRL's gates, holds the operating point through a 1 MH inductor, drives the gates through 1 F and takes the loop gain as -v(VBP) over v(MRL gate) from 1 kHz to 10 GHz. Each term replaces one element by an ideal one, and the same netlist runs the transient of the bench bias_gates with the loop closed, over 800 ns with VBP read over the last 300 ns. The figures come from the netlists of `signoff sim signoff/mcml.toml bias_gates` on commit 0823db3, at ss, 1.08 V, -40 C and IREF 9 uA, with no gate and with one gate on the row.

.. list-table:: VBP loop, phase margin (degrees), crossover (MHz) and VBP peak to peak after the IREF step (mV)
   :header-rows: 1

   * - term made ideal
     - no gate
     - one gate
   * - nothing (as drawn)
     - -19.2, 85.8, 36.0
     - -12.8, 80.0, 23.6
   * - OTA mirrors MO3, MO4 and MO6 to MO9, as current copies with the drawn output resistance
     - 29.4, 114.1, 0.00
     - 32.7, 104.7, 0.00
   * - replica output LOW, as an amplifier of the replica's DC gain from VBP to MO2's gate
     - 16.7, 132.8, 0.00
     - 22.5, 122.1, 0.00
   * - swing reference at MO1's gate
     - -33.1, 99.2, 51.6
     - -26.7, 93.1, 41.5
   * - replica supply VDDF (MRF removed)
     - -19.1, 92.2, 31.3
     - -12.5, 86.0, 18.5
   * - VBN (MNR removed)
     - -22.5, 87.7, 41.1
     - -16.1, 81.7, 30.9

The loop's DC gain is 48 dB here, the replica giving -12.5 from MRL's gate to LOW and the OTA 21 into 0.43 MOhm at VBP, against 37 dB at tt and 25 C, because MRL runs past its saturation voltage in the cold. With only MCB and MRL's gates on VBP the output pole puts the crossover at 86 MHz, where the OTA's mirrors and the replica's output node each add a pole. Either one made ideal leaves the loop stable, so both are terms. The swing reference moves with LOW and lowers the loop gain a little, and VDDF and VBN are not terms. As a second simulation of the method, `--second` compares the opened loop with the closed one at the as-drawn point without a gate: the opened loop's phase turns by 180 degrees at 65.2 MHz with 4.5 dB of gain, and the closed loop rings at 70.0 MHz.

VBP kick in multi-input transitions taken apart
-----------------------------------------------

Row ao21_multi_move missed with the mcml_bias of commit 98b2ae0 (12.70 % at worst, ss, -40 C, in the transition from 001 to 110 of A1 A2 B, where B falls as A1 and A2 rise and Y stays high). The table takes it apart on the decks of `signoff sim signoff/mcml.toml ao21_multi` on commit f591e99 with the bench added, at fan-out 1 and IREF 10 uA, extracted cells. Each deck was run by hand with one element made ideal. A held net is an ideal source at its settled voltage, 0.199 V (VBP) and 0.499 V (VBN) at ss and -40 C, 0.344 and 0.455 V at tt and 25 C.

.. list-table:: mcml_ao21 at fan-out 1: worst move from the settled current (%), and the peaks above and below I_cell (%)
   :header-rows: 1

   * - term made ideal
     - ss, -40 C: move
     - ss, -40 C: above / below
     - tt, 25 C: move
     - tt, 25 C: above / below
   * - nothing (as drawn)
     - 12.70
     - 12.62 / 9.53
     - 12.02
     - 15.21 / 5.91
   * - MCR, as a wire
     - 8.88
     - 7.92 / 9.27
     - 8.92
     - 10.93 / 5.70
   * - VBP at every gate
     - 8.75
     - 7.05 / 9.20
     - 8.77
     - 10.16 / 5.62
   * - VBP at the cell under test alone
     - 8.73
     - 8.19 / 9.14
     - 8.70
     - 11.27 / 5.59
   * - VBP at the three drivers and the fan-out alone
     - 9.63
     - 8.36 / 10.02
     - 8.76
     - 11.52 / 5.75
   * - VBN at every gate
     - 13.92
     - 13.94 / 10.34
     - 13.18
     - 16.41 / 6.33

The kick of VBP is the term. Held at every gate, or with MCR a wire so that MCB sits on VBP itself, the worst move falls to 8.7 to 8.9 % at both points. The kick reaches the cell under test through its own loads' gates, and most of it comes from the three drivers, which switch together. VBN is not a term: held, it loses a move that partly offsets VBP's. What is left, 8.7 to 8.9 %, is the cell's own. The peak above I_cell keeps the two tails' resting offset of about 2.5 points (row ao21_rest_current), so it stays over 10 % at tt with VBP held. The bench steps by at most 100 ps. At ss and -40 C the as-drawn worst move read 12.58 % with steps of 20 ps and 12.91 % with Gear integration and 5 ps.

Review of the matching and IREF change
--------------------------------------

An independent review took the resized loads, the IREF range of 9 to 11 uA, the start-up from a mirror, the 6 ns half period and the mismatch rows against the plan alone. It worked them on the schematics with testbenches of its own at tt, ss (-40 and 125 C) and ff (-40 C). It ran no extracted netlist, no ripple bench and no mismatch at ff or at the ends of the IREF range.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - Q1
     - At ss and -40 C the loads leave triode at every IREF: the on load's drain voltage exceeds its saturation voltage by 38, 28 and 18 mV at 9, 10 and 11 uA, and MRL does the same. Under 30 mismatch samples balance then has a sigma of 8.9 points and reaches 21.5 % (6 of 30 over 10 %), and 9 of 30 with the old loads (schematic). On the extraction of commit 586dbed it reaches 16.4 %, 9 of 30 over 10 %.
     - high
     - Open. Keep the loads' saturation voltage 30 mV above the swing at ss and -40 C, either by a swing reference that rises less in the cold (0.310 V at 125 C, 0.337 V at -40 C) or by more overdrive, within the OTA's range (Q2).
     - Rows balance_mismatch_cold and rest_current_mismatch_cold (ss, -40 C, 30 samples), in signoff/pending.
   * - Q2
     - At ss and 125 C the OTA's output device MO9 sits 39 and 79 mV below its saturation voltage at 10 and 11 uA (VBP 0.129 and 0.094 V). The replica's low level misses the reference by 12.6 and 22.9 mV, so the swing runs above it.
     - medium
     - Open. Four times wider MO8 and MO9 cut the swing's excess only from 13.2 to 8.4 mV at 10 uA and from 24.1 to 17.4 mV at 11 uA on the schematic (`signoff sim ... bias --schematic`), so they were not built.
     - bias:ota_range in signoff/pending. The swing rows hold at both ends of the IREF range.
   * - Q3
     - At 11 uA, ss and 125 C the tail's margin over its saturation voltage was 11 mV settled on the review's schematic, and in a fan-out 8 transient it fell to 3.9 mV in the cell and -6.2 mV in a load gate at the inputs' crossing.
     - medium
     - Partly covered. On the extraction the settled margin at 11 uA is 49 mV (swing bench), and stack_headroom now runs at 9, 10 and 11 uA. The margin at the crossing is not measured for mcml_buf.
     - stack_headroom at both ends of the IREF range; spec:stack_headroom:crossing in signoff/pending.
   * - Q4
     - The tails follow IREF (18.13, 20.06 and 21.99 uA at tt for 9, 10 and 11 uA), so against a fixed I_cell of 20 uA the resting current is off by 9 to 10 % at the ends of the range, and the tail reaches 17.73 uA (ss, -40 C, 9 uA) and 22.78 uA (ff, -40 C, 11 uA).
     - high
     - Fixed in the manual: I_tail and I_cell are stated at IREF = 10 uA and scale with IREF, and the rows rest_current and tail_current are judged there. The ripple of a block is taken against the sum of its cells' I_cell at the IREF that it is given.
     - rest_current and tail_current at 10 uA.
   * - Q5
     - The resting current misses 3 % in 4 of 30 samples at tt (3.3 % at worst; 3.9 % over 40 samples), 2 of 30 at ss and 125 C and 4 of 30 at ss and -40 C (-5.9 %). The MT and MNT mirror alone gives a sigma of 1.1 points.
     - medium
     - Open. Four times the area of MT and MNT, with MNT's drain voltage matched to the tail's (0.41 against 0.52 V), which adds capacitance on VBN and slows start-up.
     - rest_current_mismatch and rest_current_mismatch_cold, in signoff/pending.
   * - Q6
     - At start-up MCB and the loads' gates pull VBP to 0.96 to 1.20 V, and the OTA that brings it back is biased from VBN, which IREF charges slowly into about 930 um2 of tail gates. After a 10 ns ramp the swing stays under 10 % of its final value for 100 to 350 ns and then peaks at 0.94 to 1.21 V. The swing is within its band 290 to 463 ns after VDD reaches 90 %, 40 % later than with the old loads at ss and -40 C. No state stuck.
     - medium
     - Open. Pull VBP down while VBN is low, and state the power-up time.
     - The bias bench prints when its driven gate first holds 90 % of its swing, and the overshoot, and the bias row holds the settling within 1000 ns at both ends of the IREF range; bias:startup_overshoot in signoff/pending.

Cases that showed no fault: a 6 ns half period takes the output at fan-out 8, ss and -40 C to 94.5 to 97.1 % of its swing on the schematic (94.4 % at 5 ns there, 87.4 % at 5 ns on the extraction); balance at tt reached 9.3 % at worst over the review's 30 samples (sigma 3.8 points against 5.9 with the old loads) and 6.1 % at ss and 125 C; the loads stay in triode at tt, ss and 125 C and ff and -40 C by 24 mV or more; the OTA keeps control at ss and -40 C and at ff and -40 C; a driven gate's swing matches the replica within 1 mV; and with the inputs crossing the tail keeps 82 mV or more at -40 C.

Review after the first cells
----------------------------

The plan's review of the first two cells (G1 to G10) is repeated here with what now covers each finding. Findings whose fix belongs to a later piece of work stay open and have a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - finding
     - state
   * - G1
     - mcml_buf misses 10 % ripple at every point, and the loads were wrongly taken as the main term.
     - Covered for mcml_buf. The term table above names the driven gates' tail nodes as the main term and corrects D1. The supply filter chosen by measurement (Gate style) holds the ripple to 4.6 % at worst over fan-outs of 1, 4 and 8, and the fault filter_removed, which leaves out the filter's PMOS, fails the row.
   * - G2
     - The ripple bench ran at fan-out 4 only, and 4 ns half periods did not finish the swing at fan-out 8.
     - Covered. The rows ripple, ripple_transitions and ripple_stretch run at fan-outs of 1, 4 and 8, tt and ss, -40, 25 and 125 C, with 5 ns half periods (90.6 % of the swing at worst on commit f925ed7). Liberty's max_capacitance comes with the timing views.
   * - G3
     - A cell's ripple depends on its driver.
     - Covered for mcml_buf: the bench drives the cell from an mcml_buf that drives nothing else. The converters' rows come with the converters.
   * - G4
     - The extracted mcml_buf was twice as slow as its schematic.
     - Partly covered. The redrawn cell is 8 % faster, and the rest is traced to the template's pin pairs (D5). The datasheet's delay columns come with the timing views.
   * - G5
     - Balance and resting current miss under mismatch, and the swing bench voids a mismatch sample.
     - Partly covered. The benches' probe copies carry the copied device's own current without mismatch of their own, so no sample is voided (tests on a stand-in tail 10 % narrower and wider than the copy). The rows balance_mismatch, rest_current_mismatch and swing_margin_mismatch judge every one of 30 samples at tt, and the cold rows at ss and -40 C. Balance holds at tt (7.8 % at worst) since the loads grew (Mismatch taken apart). The resting current at tt (3.17 %) and both cold rows (Q1, Q5) stand in signoff/pending.
   * - G6
     - IREF has no stated range, and start-up was shown only with an ideal IREF.
     - Covered for the range and the start-up. The manual states 9 to 11 uA, and the bias row, swing_margin, swing_headroom and stack_headroom run at both ends at tt and ss. The bias bench also starts from a PMOS mirror on the rising VDD over ramps of 10 ns and 1 us, and prints when its driven gate first holds 90 % of its swing, and the overshoot. The VBP hand check holds the upper end to the load's triode equation. The overshoot itself is open (Q6), and the OTA's range at ss and 125 C (Q2).
   * - G7
     - The bench tests are skipped where ngspice is missing.
     - Covered. The bench tests fail when ngspice or the kit's models are missing, and `make` sets up its own Python environment, so `make test` on a fresh clone needs no step before it.
   * - G8
     - The held-tail candidate fails on the extracted cell.
     - Closed. The held tail was measured again on the redrawn extraction (Gate style): it met at most 6 of 13 points and ended its half periods short of 90 % of the swing, so it was not chosen.
   * - G9
     - Series-gated two-level cells miss ripple by 2 to 4 times.
     - Open. The two-level prototypes behind the filter (Two-level prototypes, below the gate style) show that with a 0.22 to 0.23 V shift the series-gated tail is below saturation at every corner, and no topology met 10 % everywhere. The two-level cells stand in signoff/pending.
   * - G10
     - An in-cell supply filter takes its drop from the stack, and every filter must drop the same voltage.
     - Partly covered. MRF in mcml_bias drops within 1 mV of a cell's MF (review of the supply filter), and mcml_buf's stack_headroom at ss includes the drop (0.074 V at 125 C). Open for the two-level cells (P1).
