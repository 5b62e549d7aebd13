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

Only sg13_lv_nmos and sg13_lv_pmos devices are used, with ntap1 and ptap1 taps. Each gate has one NMOS tail biased from VBN, one or two levels of NMOS differential pairs, and two PMOS loads biased in triode from VBP.
