.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.427
     - 1.417
     - 0.027
     - -0.23
   * - 2
     - 1.482
     - 1.469
     - 0.028
     - -0.23
   * - 3
     - 1.485
     - 1.472
     - 0.028
     - -0.24
   * - 4
     - 1.468
     - 1.455
     - 0.028
     - -0.25
   * - 5
     - 1.460
     - 1.449
     - 0.028
     - -0.31
   * - 6
     - 1.450
     - 1.439
     - 0.027
     - -0.25
   * - 7
     - 1.478
     - 1.466
     - 0.028
     - -0.31
   * - 8
     - 1.480
     - 1.468
     - 0.028
     - -0.27
   * - 9
     - 1.511
     - 1.497
     - 0.029
     - -0.25
   * - 10
     - 1.449
     - 1.437
     - 0.027
     - -0.26
   * - 11
     - 1.447
     - 1.436
     - 0.027
     - -0.25
   * - 12
     - 1.474
     - 1.462
     - 0.028
     - -0.25
   * - 13
     - 1.475
     - 1.462
     - 0.028
     - -0.25
   * - 14
     - 1.501
     - 1.488
     - 0.029
     - -0.31
   * - 15
     - 1.448
     - 1.436
     - 0.027
     - -0.36
   * - 16
     - 1.461
     - 1.449
     - 0.028
     - -0.22
   * - 17
     - 1.453
     - 1.442
     - 0.027
     - -0.27
   * - 18
     - 1.483
     - 1.470
     - 0.028
     - -0.27
   * - 19
     - 1.518
     - 1.504
     - 0.029
     - -0.27
   * - 20
     - 1.447
     - 1.435
     - 0.027
     - -0.29
   * - 21
     - 1.480
     - 1.468
     - 0.028
     - -0.26
   * - 22
     - 1.455
     - 1.443
     - 0.028
     - -0.28
   * - 23
     - 1.457
     - 1.445
     - 0.028
     - -0.23
   * - 24
     - 1.465
     - 1.453
     - 0.028
     - -0.31
   * - 25
     - 1.472
     - 1.460
     - 0.028
     - -0.27
   * - 26
     - 1.475
     - 1.462
     - 0.028
     - -0.30
   * - 27
     - 1.491
     - 1.478
     - 0.028
     - -0.27
   * - 28
     - 1.465
     - 1.453
     - 0.028
     - -0.30
   * - 29
     - 1.465
     - 1.453
     - 0.028
     - -0.26
   * - 30
     - 1.447
     - 1.435
     - 0.027
     - -0.26
   * - 31
     - 1.475
     - 1.463
     - 0.028
     - -0.29
   * - 32
     - 1.463
     - 1.450
     - 0.028
     - -0.30
   * - 33
     - 1.411
     - 1.401
     - 0.026
     - -0.26
   * - 34
     - 1.457
     - 1.445
     - 0.028
     - -0.29
   * - 35
     - 1.493
     - 1.480
     - 0.028
     - -0.29
   * - 36
     - 1.470
     - 1.458
     - 0.028
     - -0.22
   * - 37
     - 1.456
     - 1.444
     - 0.028
     - -0.28
   * - 38
     - 1.462
     - 1.450
     - 0.028
     - -0.27
   * - 39
     - 1.456
     - 1.444
     - 0.027
     - -0.27
   * - 40
     - 1.465
     - 1.452
     - 0.028
     - -0.32
   * - least / greatest
     - 1.401
     - 
     - 0.029
     - 
