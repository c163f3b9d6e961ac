.. Written by study/run.tcl -set drift

.. list-table::
   :header-rows: 1

   * - Point
     - gate switch
     - Cls
     - switch current (nA)
     - gate drift (mV/us)
     - Gmax/Gmin 1 MHz inc
   * - ff_cap_low, 125 C, 1.98 V
     - W=0.42 L=4
     - 25 x 25 um
     - 3.26
     - 2.876
     - 1.347
   * - ff_cap_low, 125 C, 1.98 V
     - W=0.42 L=4
     - 32 x 32 um
     - 3.25
     - 1.760
     - 1.347
   * - ff_cap_low, 125 C, 1.98 V
     - W=0.42 L=6
     - 25 x 25 um
     - 2.53
     - 2.225
     - 1.340
   * - ff_cap_low, 125 C, 1.98 V
     - W=0.42 L=6
     - 32 x 32 um
     - 2.42
     - 1.309
     - 1.343
   * - ff_cap_low, 125 C, 1.98 V
     - W=0.42 L=8
     - 25 x 25 um
     - 2.12
     - 1.865
     - 1.335
   * - ff_cap_low, 125 C, 1.98 V
     - W=0.42 L=8
     - 32 x 32 um
     - 1.97
     - 1.061
     - 1.339
   * - sf_cap_high, 125 C, 1.98 V
     - W=0.42 L=4
     - 25 x 25 um
     - 3.20
     - 2.230
     - 1.273
   * - sf_cap_high, 125 C, 1.98 V
     - W=0.42 L=4
     - 32 x 32 um
     - 3.20
     - 1.370
     - 1.272
   * - sf_cap_high, 125 C, 1.98 V
     - W=0.42 L=6
     - 25 x 25 um
     - 2.41
     - 1.670
     - 1.267
   * - sf_cap_high, 125 C, 1.98 V
     - W=0.42 L=6
     - 32 x 32 um
     - 2.32
     - 0.993
     - 1.269
   * - sf_cap_high, 125 C, 1.98 V
     - W=0.42 L=8
     - 25 x 25 um
     - 1.98
     - 1.367
     - 1.263
   * - sf_cap_high, 125 C, 1.98 V
     - W=0.42 L=8
     - 32 x 32 um
     - 1.85
     - 0.791
     - 1.266
