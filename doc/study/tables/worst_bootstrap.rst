.. Written by study/run.tcl -set corners

.. list-table::
   :header-rows: 1

   * - Figure over the 45 points
     - Worst
     - Point
   * - least Gmax/Gmin at 1 MHz
     - 1.266
     - sf_cap_high_125_1p62
   * - greatest Gmax/Gmin at 20 MHz
     - 1.185
     - sf_cap_high_m40_1p62
   * - greatest static ratio at 20 MHz
     - 1.079
     - sf_cap_high_m40_1p62
   * - greatest pinch residual (%)
     - 0.0815
     - sf_cap_high_m40_1p8
   * - greatest lobe_step_max
     - 10
     - tt_27_1p62
   * - largest resistor residue (nA)
     - 15.24
     - fs_cap_low_m40_1p62
   * - spread of d (greatest over least)
     - 1.74
     - ff_cap_low_m40_1p98 over ss_cap_high_125_1p62
