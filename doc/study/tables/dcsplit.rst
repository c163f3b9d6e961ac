.. Written by study/run.tcl -set dcsplit

.. list-table::
   :header-rows: 1

   * - Cell and point
     - resistor residue (nA)
     - node switches (nA)
     - gate switch (nA)
     - sum, ideal DVCC (nA)
     - 2 mV X offset (nA)
     - 10 nA Z offset (nA)
     - gate drift (mV/us)
   * - antiphase, tt, 27 C, 1.8 V
     - -0.14
     - 0.0001
     - 0.13
     - -0.01
     - -17.8
     - 9.5
     - 0.063
   * - antiphase, ff_cap_low, 125 C, 1.98 V
     - -0.52
     - -0.0204
     - 3.25
     - 2.71
     - -22.7
     - 9.4
     - 1.760
   * - antiphase, sf_cap_high, 125 C, 1.98 V
     - -0.29
     - -0.0178
     - 3.20
     - 2.90
     - -19.4
     - 9.6
     - 1.370
   * - bootstrap, tt, 27 C, 1.8 V
     - -12.42
     - 0.0891
     - 0.11
     - -12.22
     - -18.0
     - 9.5
     - 0.068
   * - bootstrap, ff_cap_low, 125 C, 1.98 V
     - -13.21
     - 0.0779
     - 3.10
     - -10.03
     - -23.8
     - 9.4
     - 1.705
   * - bootstrap, sf_cap_high, 125 C, 1.98 V
     - -9.87
     - 0.0446
     - 2.81
     - -7.01
     - -19.8
     - 9.6
     - 1.215
