Snic MCML cell library
======================

Snic is a MOS current-mode logic (MCML) library for IHP SG13G2. Every gate steers a constant tail current through a network of NMOS differential pairs into two PMOS loads. The current drawn from VDD therefore stays flat whatever the data, which is what a key-dependent block next to an RF front end needs. The cell style follows the MCML gate of *A simulation-based methodology for evaluating the DPA-resistance of cryptographic functional units, with application to CMOS and MCML technologies* (section IV). The figures of that study belong to a 0.18 um process and are not limits here.

Circuit style
-------------

Every logic signal is a pair of wires, X and X_N. Logic 1 puts X at the high level and X_N at the low level. The high level is VDD, because a load carries no current on the side that is off. The low level is VDD minus the swing, because the whole tail current flows through the load on the side that is on. An inverter costs nothing, since crossing the two wires inverts the signal.

.. list-table:: Operating point
   :header-rows: 1

   * - quantity
     - symbol
     - value
   * - supply
     - VDD
     - 1.20 V typical (tt, 25 C), 1.08 V slow (ss, 125 C)
   * - reference current into mcml_bias
     - IREF
     - 10 uA within 10 % (9 to 11 uA), one source for each mcml_bias
   * - tail current of a unit gate
     - I_tail
     - 2 x IREF, so 20 uA at IREF = 10 uA, and then 18 to 22 uA at every corner and temperature
   * - stated supply current of a cell
     - I_cell
     - sum of the cell's tails and level-shifter sources, a design value per cell at IREF = 10 uA that scales with IREF
   * - differential swing
     - V_sw
     - about 0.30 V, held by the replica loop in mcml_bias
   * - supply ripple
     - ripple
     - at most 10 % of I_tail, 5 % as a stretch goal
   * - drop of the supply filter
     - V_f
     - 27 mV (ff, 1.32 V, -40 C) to 58 mV (ss, 1.08 V, 125 C) in every cell
   * - conditions of the specification
     -
     - tt at 1.20 V and ss at 1.08 V, -40 to 125 C, IREF 9 to 11 uA

The cells' configuration judges every row at those conditions, at the temperatures and IREF that each row names. At ff the ripple of the two-level cells exceeds the 10 % limit, and every cell's ripple rises with its fan-out, so mcml_xor2 at 1.20 V exceeds it at fan-out 8 only.

.. list-table:: Ripple at ff, -40 C and IREF 10 uA over fan-outs of 1, 4 and 8 (the ripple benches' decks of commit 4e0c587 on the ff models, run outside CI)
   :header-rows: 1

   * - cell
     - 1.20 V (%)
     - 1.32 V (%)
   * - mcml_buf
     - 3.6 to 5.6
     - 6.0 to 8.3
   * - mcml_and2
     - 10.1 to 11.6
     - 13.0 to 14.6
   * - mcml_xor2
     - 8.2 to 10.4
     - 10.9 to 13.3
   * - mcml_ao21
     - 11.9 to 13.1
     - 16.3 to 17.9

Only sg13_lv_nmos and sg13_lv_pmos devices are used, with ntap1 and ptap1 taps. Each gate has one NMOS tail biased from VBN, one or two levels of NMOS differential pairs, two PMOS loads biased in triode from VBP, and a supply filter.

Supply filter
-------------

Every cell takes its VDD through a filter of its own. MF, a PMOS with its gate on VSS, works in triode from VDD to the cell's inner supply VDDF, and MC, an NMOS gate capacitor, holds VDDF against VSS. The loads have their sources on VDDF and their bulk, the row's NWell, on VDD. For each 20 uA of the cell's current the filter takes a PMOS of 1 um by 0.13 um and 72 um2 of capacitor. It drops V_f and has a time constant of 1.8 to 2.7 ns, so the current that the cell draws from VDD moves little while its outputs cross and the charge of each crossing is drawn over a few nanoseconds. A cell of N unit currents takes N times both, so that every filter drops the same voltage as the replica in mcml_bias, which sets VBP for loads whose sources sit on a filtered supply. The drop is taken from each cell's stack headroom.

Without the filter, mcml_buf's supply current rose by 9 to 25 % of I_tail at each crossing of its outputs, mostly from the charge that the driven gates' tail nodes draw through the outputs. The filter was chosen among the candidates that keep the circuit style by measuring each on the extracted cell in the ripple bench (design review, Gate style). A capacitor on the tail node met at most 6 of 13 points. With a 1 um PMOS the filter met all of them from 54 um2 of capacitor on, with the worst point at ff and fan-out 8, and a filter with half the drop needed twice the capacitor. None changed the delay.

Template
--------

Every cell is one row high and a whole number of sites wide. The numbers below are held once, in snic/template.py, which every layout source, the LEF writer and the tests read.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height
     - 7.56 um (18 tracks of 0.42 um)
   * - site
     - 0.48 um, at least 3 sites
   * - VSS
     - Metal1 rail centred on y = 0, 0.44 um wide
   * - VDD
     - Metal1 rail centred on y = 7.56, 0.44 um wide
   * - VBN
     - Metal3 track centred on y = 0.84, 0.20 um wide, across the whole cell
   * - VBP
     - Metal3 track centred on y = 6.72, 0.20 um wide, across the whole cell
   * - VDDC (converters)
     - Metal3 track centred on y = 6.30
   * - signal pins
     - Metal2, vertical, 0.20 um wide, on site centres (x = 0.24 + 0.48 k), X and X_N on adjacent tracks
   * - pin span
     - y = 2.10 to 5.46
   * - NWell and pSD edge
     - y = 5.04, NWell up to the top edge
   * - taps
     - a ptap1 under VSS and an ntap1 under VDD, one contact on every site centre but the first and last
   * - edge keep-out
     - half the spacing rule of the layer from every edge, rails, wells and taps excepted
   * - VDDC well (converters)
     - 0.90 um from every edge

The rails, bias tracks and wells run through a row of abutted cells without wiring. Alternate rows are flipped so that they share rails, which puts VBN and VBP of a flipped row at mirrored heights. Because the tap contacts sit on site centres, the pattern maps onto itself under a mirror in x, and any two cells abut side by side or across a shared rail at any whole-site offset.

PMOS loads sit under VDD in the NWell, the differential pairs in the middle, and the tails above VSS. The pins span the middle of the cell, so a router can land on any free Metal3 track between the bias tracks.

Layout flow
-----------

Each cell's layout source, cells/NAME/layout.py, lists its devices with their sizes and places them on the template. snic/devices.py writes a Magic script that draws every distinct device with the kit's generators (sg13g2::sg13_lv_nmos_draw and sg13g2::sg13_lv_pmos_draw) and writes each as GDS. A size past a kit limit is refused before Magic runs. snic/layout.py reads the devices with klayout.db, places them, and draws the wires, vias, rails, bias tracks, taps and pin labels into build/gds/NAME.gds. Before it writes the cell, it compares the drawn devices with the schematic and checks the edge keep-out. snic/lef.py writes the abstract (CLASS BLOCK) from the layout, with a PIN for every labelled port and an OBS for every other shape of metal. The kit's standard cells and KLayout PCells are not used.

.. code-block:: sh

   make views        # build/gds/*.gds and build/lef/*.lef
   make lef-update   # copies the rebuilt abstracts into lef/

mcml_abut is the abutment array. Signoff's own abutment check covers row cells only, and these cells are blocks, so the array is a library cell of its own that the drc, lvs, pex and lef checks judge like any other. `make views` lays the cells named in ABUT_CELLS (mcml_buf, mcml_and2, mcml_xor2, mcml_ao21 and mcml_bias) out of their GDS into build/gds/mcml_abut.gds and writes the array's schematic, which is committed as cells/mcml_abut/mcml_abut.cdl. `make abut-update` copies a rebuilt schematic over it, as `make lef-update` does for the abstracts. Every row is continuous, so VDD, VSS, VBN and VBP reach each instance by abutment alone, and the array draws labels but no wire. Row 0 follows an Eulerian circuit through every cell in both mirror settings, which puts every ordered pair of cells side by side in all four mirror settings. Rows 1 to 7 repeat one sequence of stacks that holds every unordered pair of cells, a cell with itself included, with the flipped cell mirrored or not. Rows 4 and 6 start one and three sites left of the others, so every pair meets across a shared VSS rail and a shared VDD rail at offsets of 0, 1 and 3 sites. In the schematic all rails are one VDD and one VSS net, each row has its own VBN_r and VBP_r, and every other pin is a net of its instance alone. For n cells row 0 holds (2n)^2 + 1 instances and each stack row 2n^2, which makes 451 instances for the five central cells, 7028.64 um by 60.48 um with 7,568 devices. Its abstract is a blanket: on each metal layer the array uses, the OBS covers the outline less each pin grown by the layer's spacing, so the LEF stays small and the pins stay reachable.

Cells
-----

mcml_bias
~~~~~~~~~

mcml_bias sets VBN and VBP for one row of cells. It sits near the middle of its row and takes its own IREF, because two bias cells on one reference would split it.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - layer
     - function
   * - IREF
     - input
     - Metal2
     - reference current, 10 uA into the cell
   * - VBN
     - output
     - Metal3 track
     - gate bias of every tail in the row
   * - VBP
     - output
     - Metal3 track
     - gate bias of every PMOS load in the row
   * - VDD, VSS
     - supply
     - Metal1 rails
     - MCML supply and ground

VBN comes from a replica of mcml_buf's stack. IREF flows through MNP, a half-size copy of the pair device with its gate at VDD, into MNT, one half of a tail, whose gate sits on the IREF pin. The stack is thus a diode that carries exactly IREF, and a unit tail, twice MNT, carries 2 x IREF. The pin sits one gate-source voltage above VSS, which leaves at least 0.5 V below VDD for the reference block's current source. MNT is drawn 3.05 um wide instead of 3 um, because at tt MNP runs out of saturation and the replica's tail sees a lower drain voltage than mcml_buf's. MNR, an NMOS with its gate at VDD, passes the pin voltage to VBN and keeps the row's gate capacitance off the pin. MNC is a gate capacitor on the pin.

VBP comes from a replica half-gate (MRL, MRP and MRT, exact copies of one side of mcml_buf) and a two-stage OTA (MO1 to MO9). The OTA holds the replica's low level at the swing reference REF, so every load in the row drops the same swing at I_tail. The swing reference is the source-gate voltage of the PMOS diode MS1, stacked over the diode MS2 down to the replica's tail node. MRL and MS1 sit on the replica's own inner supply behind MRF, a copy of a unit gate's MF, and the whole replica tail current flows through it, so the replica's VDDF drops exactly as a cell's does. MRP and MNP take their gates on that VDDF, the high level of a driving gate. The replica carries no capacitor, because it does not switch. It is about half the pair's gate-source voltage, so the swing follows V_sw,max of the pair over corners and temperature. IREF always forces current into the replica, so the cell has no zero-current state and needs no start-up circuit.

MCD, MCB and MCR hold VBP still while the row switches and keep the VBP loop stable with few gates on the row. All three are NMOS devices with their gates on VDD, so each stays inverted over the whole range of VBP and fits the NMOS row. MCD, a gate capacitor of 36 um2, sits on VBP itself. MCB, 96 um2, sits behind MCR, an NMOS of 1 um by 0.8 um that joins VBPC to VBP as a resistor of a few kilohms. Together they make VBP the loop's dominant pole even with no gate on the row, and MCR adds a zero that takes back part of the phase of the two poles next to the crossover, at the OTA's mirror nodes and at the replica's output (design review, VBP loop taken apart). At the speed of a switching edge MCR keeps MCB off VBP, so MCD takes the charge that the loads' gate-drain capacitance puts on VBP when several gates on a row of few gates switch together. Without MCD, mcml_ao21's supply current moved by up to 12.7 % of I_tail in a transition where B falls as A1 and A2 rise, on a bias cell that carried only the cell, its three drivers and its load (design review, VBP kick in multi-input transitions taken apart). Without any capacitor, the loads' gate-drain capacitance kicked VBP by up to 60 mV at ss and -40 C, and the low level of a switching gate wandered by 0.2 V, because the OTA's output is a high-impedance node.

The OTA's tail MO5 carries 15 uA, three quarters of I_tail, so that at power-up the OTA pulls VBP down from VDD against MCD, MCB and a row of loads within the settling limit, and MO8 and MO9 are sized for that current.

`python3 study/bias_loop.py FOLDER --sweep` opens the loop at MRL's gates on the extraction and gives its phase margin over tt, ss and ff, -40, 25 and 125 C, 9 and 11 uA, and 0, 1, 2, 5, 10, 20, 52 and 200 gates on the row. On the netlists of commit 83c6b23 with MCD added the least margin is 51.3 degrees (ss, -40 C, 9 uA, 1 gate, crossover at 51 MHz), 51.4 degrees with no gate there, and the loop gain at DC is 13.8 dB (ss, 125 C, 11 uA, where MO9 leaves saturation) to 46.4 dB.

The benches judge one bias cell with 0, 1 and 2 gates on its row at -40 C (bias_gates, tt and ss, 9 to 11 uA), where VBP must stay within 1 mV peak to peak from 300 to 500 ns after a 5 % step of IREF, and with a row of 52 gates at tt and 25 C and at ss and 125 C (bias), where VBN, VBP and the swing must settle within 1000 ns. No bench judges settling with another number of gates per bias cell. The bench ao21_multi, with five gates on its bias cell, judges how far the kick of gates that switch together moves mcml_ao21's supply current (see mcml_ao21).

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - w / l (um), fingers
     - role
   * - MNP
     - sg13_lv_nmos
     - 0.9 / 0.13, 2
     - half pair device, gate at VDD
   * - MNT
     - sg13_lv_nmos
     - 3.05 / 3, 1
     - half tail of the replica, diode on IREF
   * - MNR
     - sg13_lv_nmos
     - 2 / 0.5, 1
     - pass device to VBN
   * - MNC
     - sg13_lv_nmos
     - 4 / 4, 1
     - capacitor on IREF
   * - MRL, MRP, MRT
     - as mcml_buf's MLA, MA, MT
     - 2 / 0.83, 2; 1.8 / 0.13, 4; 6 / 3, 2
     - replica half-gate
   * - MRF
     - as mcml_buf's MF
     - 1 / 0.13, 1
     - replica's supply filter, gate on VSS
   * - MS1, MS2
     - sg13_lv_pmos
     - 1 / 0.5, 1 and 2 / 0.5, 2
     - swing reference
   * - MO1, MO2, MO5
     - sg13_lv_nmos
     - 2 / 0.5, 1; 2 / 0.5, 1; 1.5 / 1, 1
     - OTA input pair and its tail
   * - MO3, MO4, MO6, MO7
     - sg13_lv_pmos
     - 4 / 1, 4
     - OTA mirrors
   * - MO8, MO9
     - sg13_lv_nmos
     - 8 / 1, 2
     - OTA output mirror
   * - MCD
     - sg13_lv_nmos
     - 12 / 3, 3
     - VBP capacitor to VDD
   * - MCR
     - sg13_lv_nmos
     - 1 / 0.8, 1
     - resistor from VBP to MCB, gate on VDD
   * - MCB
     - sg13_lv_nmos
     - 20 / 4.8, 5
     - VBP capacitor to VDD, channel on VBPC

mcml_buf
~~~~~~~~

mcml_buf is the unit gate, Y = A. Crossing Y and Y_N gives the inverter.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - layer
     - function
   * - A, A_N
     - input
     - Metal2, tracks 8 and 9
     - differential input
   * - Y, Y_N
     - output
     - Metal2, tracks 12 and 13
     - differential output
   * - VBN, VBP
     - input
     - Metal3 tracks
     - bias from mcml_bias
   * - VDD, VSS
     - supply
     - Metal1 rails
     - MCML supply and ground

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - w / l (um), fingers
     - role
   * - MT
     - sg13_lv_nmos
     - 6 / 3, 2
     - tail, 20 uA from VBN
   * - MA, MB
     - sg13_lv_nmos
     - 1.8 / 0.13, 4
     - differential pair
   * - MLA, MLB
     - sg13_lv_pmos
     - 2 / 0.83, 2
     - triode loads on VBP, sources on VDDF
   * - MF
     - sg13_lv_pmos
     - 1 / 0.13, 1
     - supply filter from VDD to VDDF, gate on VSS
   * - MC1, MC2
     - sg13_lv_nmos
     - 12 / 3, 3 each
     - filter capacitor, gate on VDDF

The tail is long so that its current changes little with its drain voltage, and wide so that its saturation voltage stays at 0.25 to 0.30 V when hot. The pair is the narrowest and shortest that keeps V_sw,min below the swing at tt and 125 C, because a wider or longer pair lowers V_sw,max. The loads are sized for matching (see Mismatch), with the W/L that the swing needs and 2.8 times the gate area of the first cut (1.2 um by 0.5 um). They stay in triode at tt and ss at 125 C, at tt and 25 C, and at ff at -40 and 25 C. They leave triode at -40 C at both tt and ss, and in the two-level cells also at ss and 25 C at the low end of the IREF range. The on load's drain voltage then exceeds its saturation voltage (the model's VDSS) by the figures below, which the matched rows do not see but the mismatch rows do (design review Q1). With the filter's drop on their sources VBP comes down to 0.13 V at ss and 125 C (mcml_bias figures).

.. list-table:: The on load's drain voltage less its VDSS, in mV at IREF 9, 10 and 11 uA, the largest over the input states (the swing benches' decks of commit 4e0c587 with a copy of each load at its own terminal voltages, run outside CI; a positive value leaves triode)
   :header-rows: 1

   * - corner
     - mcml_buf
     - mcml_and2, mcml_xor2, mcml_ao21
   * - tt, 1.20 V, -40 C
     - 7, -4, -14
     - 30, 18, 6
   * - ss, 1.08 V, -40 C
     - 39, 30, 20
     - 93, 80, 67
   * - ss, 1.08 V, 25 C
     - -19, -30, -41
     - 8, -5, -18
   * - ff, 1.32 V, -40 C
     - -29, -40, -51
     - -17, -30, -42

The layout is drawn for speed, because the wiring on the outputs and on the driven inputs sets most of the delay. The pair devices have four fingers of 0.45 um, the tallest that fits between the tail's poly and the NWell, so each gate bar is short. The sources face the middle and meet the tail's drain column through one strip under the pairs. The loads sit side by side over the pairs, each 0.3 um from the middle so that its poly clears the input contacts, and a Metal1 strip over each pair's gate bar joins the pair's two drain columns and reaches out under its load's drain. Each load takes its gate contact over its inner finger. The inputs take the two middle tracks, with the gate contacts under the pins. Y lands on its strip from track 12. Y_N reaches track 13 through one Metal2 run above the input pins' ends, so Y_N carries about 0.3 fF more wire than Y and the two outputs no longer run side by side. The rest of the coupling between Y and Y_N is that of the two pins, which the template places on adjacent tracks.

The filter capacitor is drawn in two halves of three fingers, 4 um wide and 3 um long, one on each side of the tail, so the inputs keep the two middle tracks. Each half has its gates joined on top and taken up to a Metal2 bus at y = 6.20 um, which runs between the Y_N run and the VBP stacks and collects the loads' sources. MF sits in the NWell over the right half, with its source bridged to the VDD straps and its gate taken down to the capacitor's outer VSS column. The core of tail, pairs and loads takes 18 sites and each half of the capacitor 21, so the cell is 60 sites wide.

mcml_and2
~~~~~~~~~

mcml_and2 is Y = A AND B. Crossing Y and Y_N gives NAND2, crossing both inputs and the output gives OR2, and crossing the inputs alone gives NOR2. It is series-gated over one tail with no level shifter. A drives the lower pair straight from its driver's outputs, B drives the upper pair on the A branch, and a dummy pair on the A_N branch has both drains on Y, so that with A low the cell pulls Y low whatever B is and B sees the same gates on both branches.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - A, A_N
     - input
     - lower level, unshifted
   * - B, B_N
     - input
     - upper level
   * - Y, Y_N
     - output
     - Y = A B
   * - VBN, VBP, VDD, VSS
     - bias and supply
     - as mcml_buf

.. list-table:: Devices
   :header-rows: 1

   * - device
     - model
     - W / L (um), fingers
     - role
   * - MT
     - sg13_lv_nmos
     - 6 / 3, 2
     - tail, the library's tail device
   * - MA, MAN
     - sg13_lv_nmos
     - 7.2 / 0.13, 4
     - lower pair (A), four times mcml_buf's pair
   * - MB, MBN
     - sg13_lv_nmos
     - 5.4 / 0.13, 6
     - upper pair (B) on the A branch
   * - MD, MDN
     - sg13_lv_nmos
     - 5.4 / 0.13, 6
     - dummy upper pair on the A_N branch, both drains on Y
   * - ME, MEN
     - sg13_lv_nmos
     - 5.4 / 0.13, 6
     - balancing pair, both drains on Y_N, sources on a node of their own (S3) that carries no current
   * - MLA, MLB
     - sg13_lv_pmos
     - 2 / 0.83, 2
     - loads, as mcml_buf
   * - MF, MC1, MC2
     - sg13_lv_pmos, sg13_lv_nmos
     - 1 / 0.13, 1 and 12 / 3, 3 each
     - supply filter, as mcml_buf, since the cell draws one tail

I_cell is I_tail, 20 uA at IREF = 10 uA, so the filter drops what the replica's drops.

The lower inputs are not shifted. Fully switched, the on device of the lower pair sits in triode with 21 to 26 mV across it, and the tail keeps the headroom of a one-level stack less that drop. The lower pair is four times as wide as mcml_buf's to keep that drop small. The upper pairs are three times as wide, which raises their common-source node and with it the tail node. That keeps the tail above saturation at the crossing of B and keeps the lower pair's off device from leaking into the other branch in the heat (see the design review, swing margin of mcml_and2 taken apart). The dummy pair puts three drains on Y against one on Y_N, so the balancing pair adds two more on Y_N, and both outputs carry the same devices. Without it the current that charges Y at its rising edges is not matched by the discharge of Y_N: on the extraction at tt, -40 C and fan-out 8 the ripple was 11.1 % without the balancing pair and 8.7 % with it. Every tail of the library stays one device on the one VBN track, so mcml_bias is unchanged. The topology was chosen from the schematic study below and the independent review in the design review table.

.. list-table:: Headroom budget, state 11, ss and 1.08 V (schematic with device probes, mV)
   :header-rows: 1

   * - term
     - -40 C, 10 uA
     - -40 C, 11 uA
     - 125 C, 10 uA
     - 125 C, 11 uA
   * - filter drop
     - 50
     - 56
     - 58
     - 65
   * - load (the swing)
     - 376
     - 378
     - 327
     - 343
   * - upper pair VDS (VDSAT)
     - 285 (128)
     - 287 (131)
     - 258 (173)
     - 250 (176)
   * - lower pair VDS, in triode (VDSAT)
     - 21 (144)
     - 22 (148)
     - 26 (186)
     - 26 (190)
   * - tail VDS (VDSAT)
     - 348 (189)
     - 337 (196)
     - 410 (304)
     - 396 (315)
   * - tail headroom
     - 159
     - 141
     - 106
     - 81

The level shift of both inputs is zero. The budget comes from an operating point of the schematic cell with upper pairs of 3.6 um, driven by two mcml_buf drivers from their extractions, with mcml_bias extracted, at IREF 10 and 11 uA. The wider upper pairs of the drawn cell lower the upper pair's VDS and raise the tail's by the difference of their gate-source voltages.

.. list-table:: Two-level topologies on the schematic (`python3 study/two_level.py`)
   :header-rows: 1

   * - topology
     - I_cell (uA)
     - gate area (um2)
     - worst ripple (%)
     - tail headroom at ss 125 C, 11 uA, settled / least in transient (mV)
     - delay at fan-out 4 from A / B (ps)
   * - unshifted, mcml_buf's pairs and tail
     - 20
     - 95
     - 7.6
     - -18 / -52
     - 426 to 467 / 347 to 382
   * - unshifted, lower pair 4 times as wide
     - 20
     - 96
     - 7.1
     - 29 / -15
     - 493 to 532 / 348 to 386
   * - the same with upper pairs twice as wide
     - 20
     - 97
     - 5.9
     - 67 / 16
     - 492 to 545 / 361 to 395
   * - the same in 4 fingers
     - 20
     - 97
     - 5.7
     - 81 / 29
     - 494 to 546 / 363 to 394
   * - the same with upper pairs three times as wide, 6 fingers (drawn, less the balancing pair)
     - 20
     - 98
     - 6.5
     - 97 / 44
     - 503 to 564 / 380 to 412
   * - unshifted, tails of four times the W/L in the whole library
     - 20
     - 149
     - 8.2
     - 84 / 47
     - 403 to 451 / 325 to 368
   * - small shift (about 70 mV), keep-alive sinks, tails of four times the W/L
     - 39
     - 288
     - 28.0
     - 64 / 5
     - 776 to 856 / 339 to 390
   * - unshifted, filter of half the drop in every cell
     - 20
     - 167
     - 7.2
     - 12 / -23
     - 429 to 469 / 354 to 386
   * - single-level triple tail with a restoring pair
     - 50
     - 235
     - 6.8
     - -45 / -45
     - 640 to 668 / 520 to 597

The study builds each candidate as a schematic with the extracted mcml_buf's wire capacitance copied onto each pair, drives it from extracted mcml_buf gates and loads it with them, and runs fan-outs of 1, 4 and 8 at tt 25 C and ss -40 and 125 C with 10 ps steps. Its pairs have 8 fingers where the drawn cell has 4. The tails of four times the W/L lowered every tail's VDSAT but raised the drivers' own peaks to 11 to 18 % of I_tail, partly an offset of their resting current, and they would change mcml_buf and mcml_bias. The small shift with keep-alive sinks missed ripple by three times and its sinks' fingers were narrower than the tail's. The filter of half the drop doubles every cell's capacitor. The triple-tail gate needs a mid-level reference and a restoring pair, draws 50 uA and leaves its tail below saturation at ss and 125 C.

The layout is generated by the two-row router of mcml_bias. Every NMOS device sits in one row, the capacitor halves at the left, then the tail, the lower pair and the upper pairs, so that S1, S2 and the outputs stay short. The loads and the filter PMOS sit in the NWell row above the upper pairs, and each net runs on a Metal2 track of its row with Metal3 risers between the rows. A and A_N take the two leftmost pin tracks, B, B_N, Y and Y_N the four rightmost. A pin's own net reaches it on a track inside the pin span only where it is the pin next to the devices, and otherwise on the lowest NMOS track or on a PMOS track above the span, so no other wire crosses a pin. The inputs A and A_N run over the capacitor, which puts about 11 fF of wire on each. The cell is 133 sites wide, 63.84 um by 7.56 um (482.6 um2), 2.2 times mcml_buf.

mcml_xor2
~~~~~~~~~

mcml_xor2 is Y = A XOR B, and crossing Y and Y_N gives XNOR2. It is the key-addition cell of the demonstrator. It takes mcml_and2's stack with no level shifter: A drives the lower pair straight from its driver, and each lower branch carries an upper pair of B whose drains are crossed between the branches. Each output therefore carries two upper drains, the cell needs neither the dummy nor the balancing pair of mcml_and2, and its two outputs see the same devices in every state.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - A, A_N
     - input
     - lower level, unshifted
   * - B, B_N
     - input
     - upper level
   * - Y, Y_N
     - output
     - Y = A XOR B
   * - VBN, VBP, VDD, VSS
     - bias and supply
     - as mcml_buf

.. list-table:: Devices
   :header-rows: 1

   * - device
     - model
     - W / L (um), fingers
     - role
   * - MT
     - sg13_lv_nmos
     - 6 / 3, 2
     - tail, the library's tail device
   * - MA, MAN
     - sg13_lv_nmos
     - 7.2 / 0.13, 4
     - lower pair (A), as mcml_and2
   * - MB, MBN
     - sg13_lv_nmos
     - 5.4 / 0.13, 6
     - upper pair (B) on the A branch, MB to Y
   * - MD, MDN
     - sg13_lv_nmos
     - 5.4 / 0.13, 6
     - upper pair (B) on the A_N branch, MD to Y_N
   * - MLA, MLB
     - sg13_lv_pmos
     - 2 / 0.83, 2
     - loads, as mcml_buf
   * - MF, MC1, MC2
     - sg13_lv_pmos, sg13_lv_nmos
     - 1 / 0.13, 1 and 12 / 3, 3 each
     - supply filter, as mcml_buf

I_cell is I_tail, 20 uA. The pairs and the tail have mcml_and2's sizes, so the headroom budget and the level shifts (zero) are those of mcml_and2. B drives two 5.4 um gates on each wire, where it drives three in mcml_and2.

The layout is mcml_and2's without the balancing pair, from the same router, with the same pin order. The cell is 116 sites wide, 55.68 um by 7.56 um (420.9 um2).

mcml_ao21
~~~~~~~~~

mcml_ao21 is Y = A1 A2 + B, and crossing Y and Y_N gives AOI21. It is the first split cell: two gates of mcml_and2's topology, each on a tail of its own, in one layout with one supply filter. The inner gate forms X = A1 A2 with A1 on its lower pair and A2 on its upper pairs. The outer gate forms Y = X + B as Y_N = X_N B_N, an AND with both sides crossed, with X on its lower pair and B on its upper pairs. A1 and A2 therefore reach the output through both gates, and B through the outer gate alone. X drives the outer gate's lower pair, one 7.2 um gate on each wire, which loads the inner gate about as four mcml_buf inputs do. B drives the outer gate's upper pairs, three 5.4 um gates on each wire, as B does in mcml_and2.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - A1, A1_N
     - input
     - inner gate, lower level, unshifted
   * - A2, A2_N
     - input
     - inner gate, upper level
   * - B, B_N
     - input
     - outer gate, upper level
   * - Y, Y_N
     - output
     - Y = A1 A2 + B
   * - VBN, VBP, VDD, VSS
     - bias and supply
     - as mcml_buf

.. list-table:: Devices
   :header-rows: 1

   * - device
     - model
     - W / L (um), fingers
     - role
   * - MT1, MA1, MAN1, MB1, MBN1, MD1, MDN1, ME1, MEN1, MLA1, MLB1
     - as mcml_and2
     - as mcml_and2
     - inner gate, X = A1 A2 on the inner nets X and X_N
   * - MT2, MA2, MAN2, MB2, MBN2, MD2, MDN2, ME2, MEN2, MLA2, MLB2
     - as mcml_and2
     - as mcml_and2
     - outer gate, Y_N = X_N B_N, with MA2 on X_N and MAN2 on X
   * - MF1, MF2
     - sg13_lv_pmos
     - 1 / 0.13, 1 each
     - supply filter device, two of mcml_buf's in parallel for the cell's two tails
   * - MC1 to MC4
     - sg13_lv_nmos
     - 12 / 3, 3 each
     - filter capacitor, twice mcml_buf's

I_cell is the sum of both tails, 40 uA, and the filter is scaled with it, so it drops what the replica's does and keeps mcml_buf's time constant. The resting-current rows take the offset from I_cell over one I_tail, so each tail's offset counts twice against the same limit. The headroom budget of each gate is mcml_and2's, and no input is shifted.

The ripple bench ao21_ripple walks the 24 transitions in which one input changes, at fan-outs of 1, 4 and 8. The bench ao21_multi walks the other 32, in which two or three inputs change at once, at fan-out 1. Each input comes from an mcml_buf of its own, and the bench's one mcml_bias carries only the cell, its three drivers and its load, as a row of few gates would. Row ao21_multi_move takes, in each transition, the largest move of the cell's VDD current from its value settled before the transition, and holds it to 10 % of I_tail. The worst move is 9.58 % at tt and -40 C, from 000 to 110 of A1 A2 B, and 9.00 % at ss and -40 C, from 001 to 110, where B falls as A1 and A2 rise and Y stays high. Row ao21_multi_ripple takes the ripple over the same walk as the manual defines it, against I_cell. Over all 56 transitions mcml_ao21's ripple is 11.79 % at tt (above I_cell, fan-out 1, 125 C, in the walk of ao21_multi) and 9.31 % at ss (below I_cell, fan-out 1, -40 C, in the same walk), so the cell fails the 10 % limit at tt. It fails at every temperature run at tt. About 2.5 to 3.5 points of the peak are the two tails' resting offset above I_cell (row ao21_rest_current). The figures come from `signoff run signoff/mcml.toml` on commit 83c6b23 with MCD added.

The layout comes from the two-row router. The four capacitor halves sit at the left, then the inner gate and the outer gate, each in mcml_and2's order, with the filter PMOS and the inner loads above the inner gate's upper pairs and the outer loads above the outer gate's. The left pin tracks hold A2, A2_N, A1 and A1_N from the cell edge inward, so each pair stands on adjacent tracks. A1 reaches its pin on the lowest NMOS track, which passes under A1_N, and A1_N, next to the devices, on a track inside the pin span, so the two wires of A1 run on either side of VDDF over the capacitor halves. A2 and A2_N reach their tracks inside the span over Metal3 jumps that pass over A1 and A1_N. The jumps' Via2 cuts stand a riser pitch apart, because Magic joins Via2 cuts at the minimum space. B, B_N, Y and Y_N take the four rightmost pin tracks. The inner nets X and X_N carry text labels on their NMOS tracks, with no pin, so that benches can probe them under a layout fault. The cell is 258 sites wide, 123.84 um by 7.56 um (936.2 um2).

Figures
-------

The figures below come from `make signoff` on commit 586dbed (last line SIGNOFF OPEN, with the Verilog model, toggle_rate and three mismatch rows open), on the netlists that signoff extracts from the layouts, with the kit's models at tt (1.20 V) and ss (1.08 V). The cells take VBN and VBP from an mcml_bias fed by a 10 uA IREF source in every bench. In the swing bench that source is a PMOS mirror on VDD (4 um by 2 um), so the tail and resting currents include the bias cell's compliance at its IREF pin. Rows without a temperature sweep run at 25 C at tt and 125 C at ss only, and the table says so. IREF is 10 uA unless a figure names another value.

.. list-table:: mcml_buf
   :header-rows: 1

   * - figure
     - tt -40 C
     - tt 25 C
     - tt 125 C
     - ss -40 C
     - ss 25 C
     - ss 125 C
   * - swing (V)
     - 0.318
     - 0.306
     - 0.285
     - 0.344
     - 0.336
     - 0.323
   * - V_sw,min (V)
     - 0.188
     - 0.207
     - 0.245
     - 0.176
     - 0.196
     - 0.233
   * - V_sw,max (V)
     - 0.521
     - 0.480
     - 0.406
     - 0.568
     - 0.530
     - 0.460
   * - swing margin (V)
     - 0.130
     - 0.098
     - 0.039
     - 0.168
     - 0.140
     - 0.090
   * - swing headroom (V)
     - 0.203
     - 0.174
     - 0.121
     - 0.224
     - 0.194
     - 0.137
   * - tail current (uA)
     - 20.08
     - 20.12
     - 20.20
     - 19.58
     - 19.59
     - 19.64
   * - resting current less I_cell (% of I_tail)
     - 0.38
     - 0.58
     - 1.00
     - 2.12
     - 2.04
     - 1.81
   * - balance (%)
     - not run
     - below 0.001
     - not run
     - not run
     - not run
     - below 0.001
   * - tail VDS over VDSAT (V)
     - not run
     - not run
     - not run
     - 0.130
     - 0.110
     - 0.074
   * - drop of the supply filter (mV)
     - 36.2
     - 39.4
     - 43.1
     - 49.6
     - 53.7
     - 57.6
   * - time constant of the supply filter (ns)
     - 1.81
     - 1.94
     - 2.07
     - 2.51
     - 2.68
     - 2.79

The swing bench steps the cell's own VDD by 10 mV after both static states and takes the filter's time constant as the time for VDDF to cover 63 % of its step. The tail's headroom at ss is 47 to 54 mV less than without the filter, close to the filter's drop. At the ends of the IREF range it is 0.099 V (9 uA) and 0.049 V (11 uA) at ss and 125 C, and the swing margin and headroom stay within 11 mV of the figures above at both ends, the most at ss and 125 C, where the swing rises with IREF (0.086 to 0.100 V of margin and 0.142 to 0.127 V of headroom from 9 to 11 uA). The cell's drop and the replica's in mcml_bias differ by 0.1 mV at most when matched.

The ripple bench drives the cell from an mcml_buf that drives nothing else and loads each output with 1, 4 or 8 mcml_buf inputs, as one instance with a multiplier. The inputs toggle every 6 ns, and the first period is left out. Ripple is the peak of the cell's own VDD current above and below I_cell (20 uA), over I_tail, and both peaks are judged. The peaks below I_cell at ss include the resting current's offset of 1.8 to 2.1 %.

.. list-table:: mcml_buf ripple (% of I_tail)
   :header-rows: 1

   * - figure
     - tt -40 C
     - tt 25 C
     - tt 125 C
     - ss -40 C
     - ss 25 C
     - ss 125 C
   * - fan-out 1, above I_cell
     - 1.4
     - 1.4
     - 1.6
     - 0.5
     - 0.5
     - 0.6
   * - fan-out 1, below I_cell
     - 2.7
     - 2.4
     - 1.6
     - 5.2
     - 5.0
     - 4.6
   * - fan-out 4, above I_cell
     - 2.4
     - 2.3
     - 2.1
     - 0.2
     - 0.1
     - 0.0
   * - fan-out 4, below I_cell
     - 1.8
     - 1.4
     - 0.7
     - 4.1
     - 3.8
     - 3.5
   * - fan-out 8, above I_cell
     - 3.1
     - 3.0
     - 2.7
     - 0.6
     - 0.5
     - 0.4
   * - fan-out 8, below I_cell
     - 1.9
     - 1.4
     - 0.6
     - 4.0
     - 3.7
     - 3.3
   * - swing at the end of each half period, fan-out 8 (% of static)
     - 94.1
     - 97.4
     - 99.4
     - 90.9
     - 94.8
     - 98.3

The ripple limit of 10 % is met at every point, 5.2 % at worst (ss, fan-out 1, -40 C), which is also the one point that misses the stretch goal of 5 %. It was 4.6 % before the loads grew for matching. Without the filter the same bench gave 2.4 to 25.2 % (commit e3136e3, 5 ns half periods). The swing at the end of each half period is 97.3 % or more at fan-out 1 and 4, and 90.9 % at worst at fan-out 8 (ss, -40 C), against a limit of 90 %.

The delay runs from the crossing of the driver's outputs to the crossing of the cell's outputs. The table gives the slower of the two edges, which differ by 11 ps at most. The schematic runs are `signoff sim signoff/mcml.toml ripple --schematic --at fanout=1,4` on the same commit.

.. list-table:: mcml_buf delay (ps)
   :header-rows: 1

   * - figure
     - tt -40 C
     - tt 25 C
     - tt 125 C
     - ss -40 C
     - ss 25 C
     - ss 125 C
   * - fan-out 1, extracted
     - 174
     - 178
     - 183
     - 175
     - 182
     - 191
   * - fan-out 4, extracted
     - 326
     - 326
     - 327
     - 335
     - 340
     - 347
   * - fan-out 4, schematic
     - 202
     - 202
     - 203
     - 203
     - 205
     - 210
   * - fan-out 8, extracted
     - 535
     - 535
     - 526
     - 553
     - 562
     - 569

The loads sized for matching cost delay, because a triode load puts about half of its channel capacitance on its drain. At fan-out 4, tt and 25 C the extracted cell went from 285 to 326 ps and its schematic from 156 to 202 ps, and at fan-out 1 the extracted cell from 133 to 178 ps (commit f925ed7 against 586dbed). The filter itself did not change the delay. The extracted cell is 1.62 times slower than its schematic at tt and 1.65 times at ss, against a target of 1.3. Before the loads grew, the Metal2 pins alone, two adjacent pairs over the whole pin span as the template places them, made 221 ps at tt and 233 ps at ss (design review D5).

.. list-table:: mcml_bias, IREF ideal from t = 0 and a 10 ns ramp (`signoff sim signoff/mcml.toml bias --corner tt,ss` on commit 83c6b23 with MCD added)
   :header-rows: 1

   * - figure
     - tt 25 C, 9 uA
     - tt 25 C, 10 uA
     - tt 25 C, 11 uA
     - ss 125 C, 9 uA
     - ss 125 C, 10 uA
     - ss 125 C, 11 uA
   * - VBN (V)
     - 0.442
     - 0.455
     - 0.467
     - 0.485
     - 0.504
     - 0.521
   * - VBP (V)
     - 0.374
     - 0.344
     - 0.315
     - 0.167
     - 0.129
     - 0.094
   * - swing reference (V)
     - 0.304
     - 0.308
     - 0.311
     - 0.306
     - 0.310
     - 0.314
   * - swing of a driven gate (V)
     - 0.298
     - 0.304
     - 0.309
     - 0.313
     - 0.323
     - 0.338
   * - settling from VDD at 90 % (ns)
     - 647
     - 631
     - 618
     - 807
     - 791
     - 784
   * - settling after a 10 % step of IREF (ns)
     - 218
     - 222
     - 235
     - 385
     - 397
     - 420
   * - settling after a 5 % step of VDD (ns)
     - 33
     - 32
     - 33
     - 96
     - 118
     - 96

Settling is counted until VBN stays within 2 mV, VBP within 5 mV and the swing within 3 mV of their settled values, with a row of 50 unit gates on VBN and VBP, and the table gives the slowest of the three. It runs from VDD at 90 % for power-up and from each step's instant, and a signal that never leaves its band counts as settled at once. The IREF step goes towards the middle of the range (9 to 9.9, 10 to 11 and 11 to 9.9 uA). The limit is 1000 ns, and with IREF from the mirror the slowest case is 870 ns (ss, 9 uA, 10 ns ramp, `signoff run signoff/mcml.toml` on commit 83c6b23 with MCD added). Power-up is set by how fast the OTA pulls VBP down from VDD against MCD, MCB and the row's loads. VBP sits 46 to 69 mV lower than without the filter, because the loads' sources sit lower by the filter's drop. At ss and 125 C the OTA's output device MO9 works in triode, so the swing of a driven gate runs 13 mV above its reference at 10 uA and 25 mV at 11 uA (design review Q2). The swing rows still hold there.

.. list-table:: Area (mcml_bias on commit 83c6b23 with MCD added)
   :header-rows: 1

   * - cell
     - sites
     - size (um)
     - area (um2)
   * - mcml_buf
     - 60
     - 28.80 x 7.56
     - 217.7
   * - mcml_bias
     - 162
     - 77.76 x 7.56
     - 587.9

signoff's area figure takes the outer halves of the rails as well (230.4 and 622.1 um2). The filter takes 42 of mcml_buf's 60 sites.

Four hand checks run after each sign-off run. The V_sw,min check compares the swept 0.207 V at tt and 25 C, the input that steers 98 % of the tail to one side, with the square law. The pair's overdrive, taken as 2 I_D / g_m at balance, is 0.138 V, so the square law puts the 98 % point at 1.2 x 0.138 = 0.166 V, a ratio of 1.25. The check fails outside 1 / 1.4 to 1.4, so a factor of 2 in the sweep is caught.

The filter check (`python3 -m snic.filtercheck`) takes the swing run at tt and 25 C and compares the filter's time constant with R x C by hand. R is the drop at rest over the cell's resting current, and C is the gate oxide capacitance of the capacitor devices on VDDF in the schematic (2.24 nm of oxide, 15.41 fF/um2, over 72 um2). On commit 586dbed that is 39.4 mV / 20.12 uA x 1.11 pF = 2.17 ns against 1.94 ns simulated, a ratio of 0.89. The check fails outside 1 / 1.4 to 1.4, so a missing half of the capacitor, or a filter PMOS of twice the width, is caught.

The delay check (`python3 -m snic.delaycheck`) takes the ripple run at tt, 25 C and fan-out 4 and compares its slower edge with 0.69 x (V_sw / I_tail) x C_load. C_load is read from the netlist that the run simulated: the wire capacitance on Y, with the coupling to Y_N counted twice, and for each load the wire capacitance on A, with the coupling to A_N counted twice, plus the gate oxide capacitance of one pair device (2.24 nm of oxide over 1.8 um by 0.13 um). On commit 586dbed that is 0.69 x 0.303 V / 20 uA x 25.33 fF = 266.3 ps against 326.2 ps simulated, a ratio of 1.22. The check fails outside 1 / 1.3 to 1.3. It leaves out the cell's own drain and load capacitance, which the larger loads raised, so it holds at fan-out 4 and 8 (1.07 at fan-out 8) and reads 2.11 at fan-out 1.

The VBP check (`python3 -m snic.vbpcheck`) takes the bias run at tt, 25 C and the upper end of the IREF range (11 uA) and puts the driven gate's tail current through one load by the triode equation, I = beta (V_SG - V_T - V_SD / 2) V_SD, with V_SD the swing and the source on the gate's VDDF. Beta and V_T come from two operating points of the load device alone (2 um by 0.83 um) at V_SG of 0.7 and 1.0 V with the same V_SD, on the kit's tt models. On commit 586dbed that gives beta = 230.2 uA/V2 and V_T = 0.378 V, so 22.01 uA across 0.310 V needs VBP = 0.3157 V, against 0.3154 V simulated. The check fails beyond 15 mV, so a factor of 2 in the tail current (0.31 V of gate drive) or VBP taken from the wrong rail is caught.

Figures of mcml_and2
~~~~~~~~~~~~~~~~~~~~

The figures below come from `make test` on commit 6704021 (`.ci/run` on a clean clone), on the extraction, with IREF at 10 uA unless a figure names another value.

.. list-table:: mcml_and2
   :header-rows: 1

   * - figure
     - tt
     - ss
     - row
   * - swing, 25 C / 125 C / -40 C at ss (V)
     - 0.316
     - 0.334 / 0.393
     - reported
   * - worst ripple over fan-outs of 1, 4 and 8 and -40 to 125 C (% of I_tail)
     - 8.67 (fan-out 8, -40 C)
     - 7.60 (fan-out 1, -40 C)
     - and2_ripple, max 10
   * - least share of the swing at the end of a state (%)
     - 88.5 (fan-out 8, -40 C)
     - 80.6 (fan-out 8, -40 C)
     - and2_ripple_transitions, min 90, open (Q1)
   * - resting current less I_cell, worst state (% of I_tail)
     - 1.73 (125 C)
     - 0.93
     - and2_rest_current, max 3
   * - tail current (uA)
     - 20.26 to 20.35
     - 19.82 to 19.85
     - and2_tail_current, 18 to 22
   * - tail headroom, settled and least over the transitions, 125 C and 11 uA (mV)
     -
     - 100.6 and 42.5
     - and2_stack_headroom, and2_stack_headroom_crossing, min 0
   * - swing margin, worst level and state (mV)
     - 24.9 (125 C, 9 uA)
     -
     - and2_swing_margin, min 0
   * - swing headroom (mV)
     - 52.3 (125 C, 11 uA)
     -
     - and2_swing_headroom, min 0
   * - balance under mismatch, 30 samples, commit 98b2ae0 (%)
     - 9.14 at worst
     - 30.4 at worst at -40 C
     - and2_balance_mismatch, and2_balance_mismatch_cold (open, Q1)
   * - resting current under mismatch, 30 samples, commit 98b2ae0 (% of I_tail)
     - 4.47 at worst
     - 3.54 at worst at -40 C
     - and2_rest_current_mismatch, and2_rest_current_mismatch_cold (both open)
   * - delay at fan-out 4 from A, B and both, rising and falling output (ps)
     - 842, 852; 606, 587; 886, 624
     - 921, 938; 663, 636; 979, 675
     - reported

Beside the kit's sg13g2_and2_1 (area 9.07 um2, delay from A at 0.0966 ns of input slew and 23.4 fF of load 168 ps rising and 147 ps falling in its typical Liberty file), mcml_and2 takes 53 times the area and about five times the delay at tt, for a supply current that does not follow its inputs.

Figures of mcml_xor2 and mcml_ao21
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from `.ci/run` on a clean clone of commit 6203f47, on the extraction, with IREF at 10 uA unless a figure names another value. The rows of mcml_ao21 judge both gates and both tails; where a figure of the inner gate is the worse, it is the one given.

.. list-table:: mcml_xor2 and mcml_ao21
   :header-rows: 1

   * - figure
     - mcml_xor2, tt / ss
     - mcml_ao21, tt / ss
     - row
   * - swing, 25 C at tt, 125 C and -40 C at ss (V)
     - 0.315 / 0.331, 0.393
     - 0.316 / 0.333, 0.393
     - reported
   * - worst ripple over fan-outs of 1, 4 and 8 and -40 to 125 C (% of I_tail)
     - 7.63 (fan-out 8, -40 C) / 7.64 (fan-out 1, -40 C)
     - 11.79 (fan-out 1, 125 C) / 9.31 (fan-out 1, -40 C), over all 56 transitions, commit 83c6b23 with MCD added; fails at tt
     - xor2_ripple, ao21_ripple and ao21_multi_ripple, max 10 (ao21 fails)
   * - largest move of the supply current from its settled value, two or three inputs at once, fan-out 1 (% of I_tail)
     - not run
     - 9.58 (-40 C) / 9.00 (-40 C), commit 83c6b23 with MCD added
     - ao21_multi_move, max 10
   * - least share of the swing at the end of a state (%)
     - 90.8 / 83.6 (fan-out 8, -40 C)
     - 88.1 / 80.3 (fan-out 8, -40 C)
     - xor2_ripple_transitions, ao21_ripple_transitions, min 90 (open, Q1)
   * - resting current less I_cell, worst state (% of I_tail)
     - 1.73 (125 C) / 0.92
     - 3.45 (125 C) / 1.85
     - xor2_rest_current, ao21_rest_current, max 3 (ao21 open)
   * - tail current (uA)
     - 20.26 to 20.35 / 19.82 to 19.85
     - 20.26 to 20.35 / 19.81 to 19.85, each tail
     - xor2_tail_current, ao21_tail_current, 18 to 22
   * - tail headroom at ss, 125 C and 11 uA, settled and least over the transitions (mV)
     - 100.9 and 42.7
     - 100.4 and 37.9
     - stack_headroom and stack_headroom_crossing rows, min 0
   * - swing margin, worst level and state (mV)
     - 21.5 (tt, 125 C, 9 uA)
     - 27.7 (tt, 125 C, 9 uA)
     - xor2_swing_margin, ao21_swing_margin, min 0
   * - swing headroom (mV)
     - 61.3 (ss, 125 C, 11 uA)
     - 60.2 (ss, 125 C, 11 uA)
     - xor2_swing_headroom, ao21_swing_headroom, min 0
   * - balance (%)
     - 0.003 / 0.0001
     - 0.74 / 1.28
     - xor2_balance, ao21_balance, max 10
   * - balance under mismatch, 30 samples, commit 98b2ae0 (%)
     - 7.00 / 28.0 at -40 C
     - 10.9 / 43.5 at -40 C
     - the balance mismatch rows (open but xor2 at tt)
   * - resting current under mismatch, 30 samples, commit 98b2ae0 (% of I_tail)
     - 3.67 / 3.41 at -40 C
     - 5.32 / 5.59 at -40 C
     - the resting-current mismatch rows (all open)
   * - delay at fan-out 4, rising and falling output (ps)
     - from A 750 to 796, from B 450 to 457 / from A 828 to 874, from B 490 to 502
     - from A1 1714, 1656, from A2 1465, 1469, from B 560 to 572 / from A1 1879, 1831, from A2 1606, 1613, from B 613 to 625
     - reported

Beside the kit's cells, at tt, the kit's delays from its typical Liberty at 0.0966 ns of input slew and 23.4 fF of load, and this library's from the ripple benches at fan-out 4 of mcml_buf inputs (not the same bench, and not the same load):

.. list-table:: The central cells beside the kit's nearest cells
   :header-rows: 1

   * - cell
     - area (um2)
     - delay (ps)
     - supply power
     - worst ripple (% of I_tail)
   * - mcml_buf / sg13g2_buf_1
     - 217.7 / 7.26
     - 326, 325 / 149, 142
     - 24 uW at any rate / 2.3 uW at 10^8 output transitions per second
     - 5.22 / not run
   * - mcml_and2 / sg13g2_and2_1
     - 482.6 / 9.07
     - from A 840, 851 / 168, 147
     - 24 uW / 2.3 uW
     - 8.67 / not run
   * - mcml_xor2 / sg13g2_xor2_1
     - 420.9 / 14.52
     - from A 750 to 796 / 224 to 242, 176 to 179
     - 24 uW / 2.2 uW
     - 7.64 / not run
   * - mcml_ao21 / sg13g2_a21o_1
     - 936.2 / 12.70
     - from A1 1714, 1656 / 188, 186; from B 560 to 572 / 148 to 155, 158 to 188
     - 48 uW / 2.5 uW
     - 11.79 (commit 83c6b23 with MCD added), over the 10 % limit / not run
   * - mcml_bias
     - 587.9
     -
     - not given
     -

The MCML power is VDD times I_cell at 1.2 V, whatever the data. The kit cells' power is their internal energy at that slew and load from the typical Liberty (5.8, 6.2, 5.0 and 7.9 fJ a transition) plus half of 23.4 fF times VDD squared a transition, at 10^8 output transitions per second; their leakage is under 0.2 nW. At that rate the MCML cells draw 10 to 20 times the power, and they match the kit cells between 10^9 and 2 x 10^9 transitions per second. The kit cells were not run on the ripple bench, so their ripple is not given here.

Reference current and start-up
------------------------------

The library works with IREF from 9 to 11 uA (10 uA within 10 %). Every tail follows IREF one to one, so I_tail is 2 x IREF and a cell's I_cell scales with IREF. The figures that name a current (I_tail, I_cell, the resting current and the ripple) are stated at 10 uA, where the rows rest_current and tail_current are judged. At the ends of the range the bias row, swing_margin, swing_headroom and stack_headroom run as well, at tt and ss, and all hold (tables above). At 11 uA, ss and -40 C VBP is 0.172 V, and at 11 uA, ss and 125 C it is 0.094 V, where the OTA no longer holds the swing exactly to its reference (design review Q2). Outside the range the headroom goes first: at 11 uA, ss and 125 C the tail keeps 49 mV over its saturation voltage settled, and the margin at the inputs' crossing is not measured for mcml_buf (design review Q3).

The bias bench starts the row in two ways: with IREF ideal and present from t = 0, and with IREF from a PMOS mirror (two 4 um by 2 um devices) on the same rising VDD, whose input sink needs about 0.1 V as a reference block's NMOS would. VDD ramps from 0 in 10 ns or in 1 us, and times run from VDD at 90 %. While VBP is still high the loads are off and VBN has already come up, so a gate's outputs are not at their levels. The swing of the bench's driven gate, whose driver has its inputs at VDD and VSS, peaks at 2.6 to 4.0 times its settled value and stays above 110 % of it for 58 to 488 ns (tt at 25 C and ss at 125 C, `signoff run signoff/mcml.toml` on commit 83c6b23 with MCD added). Inside a block every gate is driven at MCML levels and loaded by its fan-out, and its logic value, like its levels, is valid once the bias row has settled. That takes 870 ns after VDD reaches 90 % at worst, at ss and 125 C with 9 uA from the mirror and a 10 ns ramp (mcml_bias figures), and 863 ns at ss and -40 C (`signoff sim signoff/mcml.toml bias --corner ss,tt --at temp=-40` on commit 83c6b23 with MCD added, run outside CI). The bench also prints valid_ns, the time at which the driven gate's output first holds 90 % of its settled swing with the right sign. It is taken with the driver's inputs at the rails and no load on the driven gate, so it does not tell when data inside a block is valid. The bench does not run the ff corner.

Mismatch
--------

The rows balance_mismatch, rest_current_mismatch and swing_margin_mismatch run the swing and dc_switch benches over 30 fixed mismatch samples at tt and 25 C with the kit's mismatch models, and balance_mismatch_cold and rest_current_mismatch_cold do the same at ss and -40 C. Every sample must hold the matched row's limit, because each instance is one draw: its own low levels feed its own fan-out, its own offset adds to its own ripple against the stated I_cell, and a gate that does not steer fails its logic. The probe copies in the benches, which give the tail's and the pair's saturation voltages, carry the copied device's current at its own terminal voltages and have no mismatch of their own, so no sample is voided. The reference's PMOS mirror in the swing bench has no mismatch either, because IREF's own accuracy is the IREF range's business.

The cold resting-current rows of mcml_and2 and mcml_xor2 miss on the present draw of their 30 samples, 3.54 and 3.77 % at worst. On other sets of 30 samples (`signoff sim` with --seed 1000 to 4000 for mcml_and2, 1000 and 2000 for mcml_xor2) they missed with the mcml_bias of commit 7c2a9fb as well, in 11 of 120 and 5 of 60 samples, against 10 of 120 and 5 of 60 with that of commit 98b2ae0, so about one instance in twelve exceeds 3 % there. The rows rest_current_mismatch of mcml_buf and xor2_balance_mismatch hold on the present draw (2.37 and 7.21 %). With --seed 1000 the first missed with the mcml_bias of commit 98b2ae0 (3.08 %) and held with that of commit 7c2a9fb (2.70 %), and the second missed with both (10.28 and 10.55 %). These rows sit at their limits, and the draw decides them. A change to the number of mcml_bias's devices or to their order in its extraction changes the draws of every sample, because the kit's models draw each device's mismatch in netlist order.

.. list-table:: Mismatch rows, 30 samples (commit 586dbed, extracted)
   :header-rows: 1

   * - row
     - corner
     - mean
     - sigma
     - worst
     - over the limit
   * - balance (%)
     - tt, 25 C
     - 2.9
     - 2.0
     - 7.8
     - 0 of 30
   * - resting current less I_cell (% of I_tail)
     - tt, 25 C
     - 1.0
     - 0.7
     - 3.17
     - 2 of 60 values
   * - swing margin (V)
     - tt, 25 C
     - 0.095
     - 0.020
     - 0.053
     - 0 of 60
   * - balance (%)
     - ss, -40 C
     - 7.2
     - 4.7
     - 16.4
     - 9 of 30
   * - resting current less I_cell (% of I_tail)
     - ss, -40 C
     - 2.1
     - 1.1
     - 4.15
     - 15 of 60 values

Sigma is that of the printed figure, which for balance and the resting current is an absolute value. Signed, the tail current sits 0.69 % above 20 uA with a sigma of 1.02 % at tt, and 2.03 % below with a sigma of 1.22 % at ss and -40 C. The resting current is taken in both states, so each sample gives two values. The cell's filter drop differs from the replica's by a sigma of 1.2 mV at tt (2.9 mV at worst) and 1.4 mV at ss and -40 C (3.6 mV at worst).

The loads were sized for the balance row (design review, Mismatch taken apart), which costs delay and VBP settling but no area in mcml_buf. The resting current misses 3 % in one sample at tt and in many at ss and -40 C, where the matched offset is already 2.12 %, and balance misses at ss and -40 C, where the loads come out of triode. Those three rows stand in signoff/pending. With the loads of commit 1038653 the same benches on the extraction gave balance 11.9 % at worst at tt (1 of 30) and a resting current of 2.70 % at worst. The loads do not set the resting current, so the difference in that row is that of the draws, which change with every device of the netlist, and shows how near the limit the row sits.
