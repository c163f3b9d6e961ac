.. Written by study/run.tcl -set tt

.. list-table::
   :header-rows: 1

   * - Figure at tt, 27 C, 1.8 V
     - antiphase
     - bootstrapped
   * - d at 1 MHz (from Gmax/Gmin, incremental)
     - 0.159
     - 0.166
   * - Gmax/Gmin at 1 MHz, incremental / decremental
     - 1.379 / 1.373
     - 1.397 / 1.374
   * - Gmax/Gmin at 20 MHz, incremental / decremental
     - 1.0178 / 1.0135
     - 1.0374 / 1.0396
   * - static ratio at 20 MHz (integrator in reset)
     - 1.0021
     - 1.0022
   * - pinch residual at 1 MHz, worse mode (%)
     - 0.021
     - 0.072
   * - lobe_step_max over 1, 2, 5, 10 MHz (.meas / Python)
     - 0.642 / 0.642
     - 10.000 / 10.000
   * - Cin on IN at 1 MHz (fF)
     - 23.5
     - 82.4
   * - W0 at the operating point (uS)
     - 563
     - 563
   * - supply current of the periphery (nA)
     - 0.007
     - 0.094
   * - DC error into the node, incremental: resistor residue (nA)
     - -0.14
     - -12.42
   * - DC error: leakage of the node's two switches (nA)
     - 0.0001
     - 0.0891
   * - DC error: multiplier-gate switch through Cls (nA)
     - 0.13
     - 0.11
   * - DC error with an ideal DVCC, sum of the above (nA)
     - -0.01
     - -12.22
   * - DC error: DVCC X offset of 2 mV (nA)
     - -17.8
     - -18.0
   * - DC error: DVCC Z offset of 10 nA (nA)
     - 9.5
     - 9.5
   * - drift of the integrating node (mV/us)
     - -0.002
     - -2.989
   * - drift of the multiplier gate against the node (mV/us)
     - 0.063
     - 0.068
