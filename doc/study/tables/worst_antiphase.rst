.. Written by study/run.tcl -set corners

.. list-table::
   :header-rows: 1

   * - Figure over the 45 points
     - Worst
     - Point
   * - least Gmax/Gmin at 1 MHz
     - 1.264
     - sf_cap_high_125_1p98
   * - greatest Gmax/Gmin at 20 MHz
     - 1.024
     - sf_cap_high_m40_1p62
   * - greatest static ratio at 20 MHz
     - 1.005
     - sf_cap_high_m40_1p62
   * - greatest pinch residual (%)
     - 0.0275
     - sf_cap_high_m40_1p62
   * - greatest lobe_step_max
     - 0.7149
     - sf_cap_high_m40_1p62
   * - largest resistor residue (nA)
     - 0.546
     - ff_cap_low_125_1p62
   * - spread of d (greatest over least)
     - 1.72
     - fs_cap_low_m40_1p62 over ss_cap_high_125_1p98
