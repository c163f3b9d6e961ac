.. Written by study/run.tcl -set options

.. list-table::
   :header-rows: 1

   * - Option
     - least Gmax/Gmin 1 MHz
     - greatest Gmax/Gmin 20 MHz
     - greatest static 20 MHz
     - d
     - spread of d
     - greatest gate drift (mV/us)
   * - antiphase, gate reset 0.1 V lower
     - 1.211
     - 1.0173
     - 1.0033
     - 0.099 to 0.151
     - 1.52
     - 6.95
   * - bootstrapped, gate reset 0.1 V lower
     - 1.211
     - 1.1144
     - 1.0516
     - 0.103 to 0.159
     - 1.54
     - 6.79
   * - fallback, gate on the node
     - 1.644
     - 1.1470
     - 1.0802
     - 0.247 to 0.703
     - 2.84
     - 0.00
