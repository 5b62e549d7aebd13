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
   * - tail current of a unit gate
     - I_tail
     - 20 uA, 18 to 22 uA at every corner and temperature
   * - reference current into mcml_bias
     - IREF
     - 10 uA, one source for each mcml_bias
   * - stated supply current of a cell
     - I_cell
     - sum of the cell's tails and level-shifter sources, a design value per cell
   * - differential swing
     - V_sw
     - about 0.30 V, held by the replica loop in mcml_bias
   * - supply ripple
     - ripple
     - at most 10 % of I_tail, 5 % as a stretch goal
   * - drop of the supply filter
     - V_f
     - 27 mV (ff, 1.32 V, -40 C) to 58 mV (ss, 1.08 V, 125 C) in every cell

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

`python3 -m snic.layout --abutment mcml_buf mcml_bias` lays the drawn cells into build/gds/abutment.gds: every ordered pair side by side in all four mirror settings, and every pair stacked across a shared VSS rail and a shared VDD rail, mirrored or not, at offsets of 0, 1 and 3 sites (104 placements). The kit's run_drc.py with its main and extra rules (density left out) found no marker in it for the cells of commit f925ed7. The array has no schematic yet, so signoff does not judge it, and the library cell mcml_abut is still to be built.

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

MCB holds VBP still while the row switches. It is an NMOS gate capacitor between VBP and VDD, with its channel on VBP and its gate on VDD, so it stays inverted over the whole range of VBP and fits the NMOS row. Without it, the loads' gate-drain capacitance kicked VBP by up to 60 mV at ss and -40 C, and the low level of a switching gate wandered by 0.2 V, because the OTA's output is a high-impedance node.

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
     - 1.2 / 0.5, 2; 1.8 / 0.13, 4; 6 / 3, 2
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
     - 2 / 0.5, 1; 2 / 0.5, 1; 1 / 1, 1
     - OTA input pair and its tail
   * - MO3, MO4, MO6, MO7
     - sg13_lv_pmos
     - 4 / 1, 4
     - OTA mirrors
   * - MO8, MO9
     - sg13_lv_nmos
     - 4 / 1, 2
     - OTA output mirror
   * - MCB
     - sg13_lv_nmos
     - 8 / 3, 2
     - VBP decoupling capacitor to VDD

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
     - 1.2 / 0.5, 2
     - triode loads on VBP, sources on VDDF
   * - MF
     - sg13_lv_pmos
     - 1 / 0.13, 1
     - supply filter from VDD to VDDF, gate on VSS
   * - MC1, MC2
     - sg13_lv_nmos
     - 12 / 3, 3 each
     - filter capacitor, gate on VDDF

The tail is long so that its current changes little with its drain voltage, and wide so that its saturation voltage stays at 0.25 to 0.30 V when hot. The pair is the narrowest and shortest that keeps V_sw,min below the swing at tt and 125 C, because a wider or longer pair lowers V_sw,max. The loads stay in triode at ss and -40 C. With the filter's drop on their sources VBP comes down to 0.12 V at ss and 125 C (mcml_bias figures).

The layout is drawn for speed, because the wiring on the outputs and on the driven inputs sets most of the delay. The pair devices have four fingers of 0.45 um, the tallest that fits between the tail's poly and the NWell, so each gate bar is short. The sources face the middle and meet the tail's drain column through one strip under the pairs. Each load sits directly above its own pair, and a short Metal1 strip over the pair's gate bar joins its two drain columns to the load. The inputs take the two middle tracks, with the gate contacts under the pins. Y lands on its strip from track 12. Y_N reaches track 13 through one Metal2 run above the input pins' ends, so Y_N carries about 0.3 fF more wire than Y and the two outputs no longer run side by side. The rest of the coupling between Y and Y_N is that of the two pins, which the template places on adjacent tracks.

The filter capacitor is drawn in two halves of three fingers, 4 um wide and 3 um long, one on each side of the tail, so the inputs keep the two middle tracks. Each half has its gates joined on top and taken up to a Metal2 bus at y = 6.20 um, which runs between the Y_N run and the VBP stacks and collects the loads' sources. MF sits in the NWell over the right half, with its source bridged to the VDD straps and its gate taken down to the capacitor's outer VSS column. The core of tail, pairs and loads takes 18 sites and each half of the capacitor 21, so the cell is 60 sites wide.

Figures
-------

The figures below come from `make signoff` on commit f925ed7 (last line SIGNOFF OPEN, with toggle_rate and the Verilog model open), on the netlists that signoff extracts from the layouts, with the kit's models at tt (1.20 V) and ss (1.08 V). The cells take VBN and VBP from an mcml_bias fed by a 10 uA IREF source in every bench. In the swing bench that source is a PMOS mirror on VDD (4 um by 2 um), so the tail and resting currents include the bias cell's compliance at its IREF pin. Rows without a temperature sweep run at 25 C at tt and 125 C at ss only, and the table says so.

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
     - 0.345
     - 0.336
     - 0.324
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
     - 0.099
     - 0.040
     - 0.169
     - 0.141
     - 0.091
   * - swing headroom (V)
     - 0.203
     - 0.174
     - 0.121
     - 0.223
     - 0.194
     - 0.136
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
     - 1.76
     - 1.89
     - 2.02
     - 2.45
     - 2.60
     - 2.73

The swing bench steps the cell's own VDD by 10 mV after both static states and takes the filter's time constant as the time for VDDF to cover 63 % of its step. The tail's headroom at ss is 47 to 54 mV less than without the filter, close to the filter's drop.

The ripple bench drives the cell from an mcml_buf that drives nothing else and loads each output with 1, 4 or 8 mcml_buf inputs, as one instance with a multiplier. The inputs toggle every 5 ns, and the first period is left out. Ripple is the peak of the cell's own VDD current above and below I_cell (20 uA), over I_tail, and both peaks are judged. The peaks below I_cell at ss include the resting current's offset of 1.8 to 2.1 %.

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
     - 1.1
     - 1.2
     - 1.4
     - 0.8
     - 0.8
     - 0.8
   * - fan-out 1, below I_cell
     - 2.2
     - 1.7
     - 0.9
     - 4.6
     - 4.2
     - 3.7
   * - fan-out 4, above I_cell
     - 2.4
     - 2.2
     - 2.1
     - 0.1
     - 0.0
     - 0.1
   * - fan-out 4, below I_cell
     - 1.4
     - 0.9
     - 0.2
     - 3.6
     - 3.3
     - 2.9
   * - fan-out 8, above I_cell
     - 3.1
     - 3.0
     - 2.8
     - 0.5
     - 0.4
     - 0.4
   * - fan-out 8, below I_cell
     - 1.8
     - 1.2
     - 0.3
     - 3.7
     - 3.4
     - 2.9
   * - swing at the end of each half period, fan-out 8 (% of static)
     - 93.7
     - 96.8
     - 99.1
     - 90.6
     - 94.1
     - 97.6

The ripple limit of 10 % and the stretch goal of 5 % are met at every point, 4.6 % at worst (ss, fan-out 1, -40 C). Without the filter the same bench gave 2.4 to 25.2 % (commit e3136e3). At ff, 1.32 V and -40 C, which the cells' configuration does not run, the same bench on the same netlists gave 8.5 % above I_cell at fan-out 8. The swing at the end of each half period is 97.6 % or more at fan-out 1 and 4, and 90.6 % at worst at fan-out 8 (ss, -40 C), against a limit of 90 %.

The delay runs from the crossing of the driver's outputs to the crossing of the cell's outputs. The table gives the slower of the two edges, which differ by 11 ps at most. The schematic runs are `signoff sim signoff/mcml.toml ripple --schematic --at fanout=4` on the same commit.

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
     - 131
     - 133
     - 135
     - 132
     - 136
     - 142
   * - fan-out 4, extracted
     - 289
     - 285
     - 281
     - 300
     - 300
     - 302
   * - fan-out 4, schematic
     - 159
     - 156
     - 153
     - 162
     - 161
     - 161
   * - fan-out 8, extracted
     - 503
     - 498
     - 484
     - 524
     - 528
     - 528

The filter does not change the delay: the drawn cell takes 285 ps at fan-out 4, tt and 25 C, against 284 ps before it. The extracted cell is 1.83 times slower than its schematic at tt and 1.88 times at ss, against a target of 1.3. The Metal2 pins alone, two adjacent pairs over the whole pin span as the template places them, make 221 ps at tt and 233 ps at ss (design review D5).

.. list-table:: mcml_bias
   :header-rows: 1

   * - figure
     - tt 25 C
     - ss 125 C
   * - VBN (V)
     - 0.455
     - 0.504
   * - VBP (V)
     - 0.335
     - 0.122
   * - swing reference (V)
     - 0.308
     - 0.310
   * - settling after power-up (ns)
     - 194
     - 495
   * - settling after a 10 % step of IREF (ns)
     - 207
     - 389
   * - settling after a 5 % step of VDD (ns)
     - 28
     - 114

Settling is counted from the event until VBN stays within 2 mV, VBP within 5 mV and the swing within 3 mV of their settled values, with a row of 50 unit gates on VBN and VBP, and the table gives the slowest of the three. A signal that never leaves its band counts as settled at once. The limit is 1000 ns. The swing reference is now taken from the replica's inner supply. VBP sits 46 to 69 mV lower than without the filter, because the loads' sources sit lower by the filter's drop, and at ss and 125 C it is 0.12 V, where the OTA's output device MO9 works in triode. The swing still follows the reference there (0.323 V against 0.310 V).

.. list-table:: Area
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
     - 139
     - 66.72 x 7.56
     - 504.4

signoff's area figure takes the outer halves of the rails as well (230.4 and 533.8 um2). The filter takes 42 of mcml_buf's 60 sites.

Three hand checks run after each sign-off run. The V_sw,min check compares the swept 0.207 V at tt and 25 C with the square law. The pair's overdrive, taken as 2 I_D / g_m at balance, is 0.138 V, so the square law puts the 98 % point at 1.2 x 0.138 = 0.166 V, a ratio of 1.25. The check fails outside 1 / 1.4 to 1.4, so a factor of 2 in the sweep is caught.

The filter check (`python3 -m snic.filtercheck`) takes the swing run at tt and 25 C and compares the filter's time constant with R x C by hand. R is the drop at rest over the cell's resting current, and C is the gate oxide capacitance of the capacitor devices on VDDF in the schematic (2.24 nm of oxide, 15.41 fF/um2, over 72 um2). On commit f925ed7 that is 39.4 mV / 20.12 uA x 1.11 pF = 2.17 ns against 1.89 ns simulated, a ratio of 0.87. The check fails outside 1 / 1.4 to 1.4, so a missing half of the capacitor, or a filter PMOS of twice the width, is caught.

The delay check (`python3 -m snic.delaycheck`) takes the ripple run at tt, 25 C and fan-out 4 and compares its slower edge with 0.69 x (V_sw / I_tail) x C_load. C_load is read from the netlist that the run simulated: the wire capacitance on Y, with the coupling to Y_N counted twice, and for each load the wire capacitance on A, with the coupling to A_N counted twice, plus the gate oxide capacitance of one pair device (2.24 nm of oxide over 1.8 um by 0.13 um). On commit f925ed7 that is 0.69 x 0.304 V / 20 uA x 25.34 fF = 267.3 ps against 285.1 ps simulated, a ratio of 1.07. The check fails outside 1 / 1.3 to 1.3. It leaves out the cell's own drain capacitance, so it holds at fan-out 4 and 8 (1.00 at fan-out 8) and reads 1.57 at fan-out 1.
