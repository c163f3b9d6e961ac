.. Written by study/run.tcl -set dvcc

.. list-table::
   :header-rows: 1

   * - DVCC macro-model
     - tt, 27 C, 1.8 V
     - sf_cap_high, 125 C, 1.98 V
     - fs_cap_low, -40 C, 1.98 V
   * - as in the study (50 MHz, gain 1, 1 kohm)
     - 1.373 / 1.0178
     - 1.264 / 1.0143
     - 1.497 / 1.0230
   * - pole at 20 MHz
     - 1.375 / 1.0127
     - 1.265 / 1.0104
     - 1.501 / 1.0162
   * - pole at 100 MHz
     - 1.372 / 1.0187
     - 1.264 / 1.0148
     - 1.496 / 1.0240
   * - X and Z gain 0.97
     - 1.360 / 1.0173
     - 1.255 / 1.0139
     - 1.479 / 1.0224
   * - X and Z gain 1.03
     - 1.386 / 1.0183
     - 1.273 / 1.0146
     - 1.516 / 1.0236
   * - X output 1.6 kohm
     - 1.370 / 1.0177
     - 1.262 / 1.0142
     - 1.494 / 1.0228
