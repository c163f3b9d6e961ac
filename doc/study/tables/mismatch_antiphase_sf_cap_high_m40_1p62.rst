.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.483
     - 1.480
     - 0.028
     - -0.23
   * - 2
     - 1.462
     - 1.446
     - 0.028
     - -0.30
   * - 3
     - 1.475
     - 1.445
     - 0.028
     - -0.30
   * - 4
     - 1.464
     - 1.418
     - 0.028
     - -0.23
   * - 5
     - 1.469
     - 1.448
     - 0.028
     - -0.31
   * - 6
     - 1.442
     - 1.456
     - 0.028
     - -0.24
   * - 7
     - 1.439
     - 1.444
     - 0.028
     - -0.24
   * - 8
     - 1.421
     - 1.451
     - 0.028
     - -0.25
   * - 9
     - 1.443
     - 1.420
     - 0.027
     - -0.27
   * - 10
     - 1.462
     - 1.455
     - 0.028
     - -0.29
   * - 11
     - 1.420
     - 1.438
     - 0.027
     - -0.30
   * - 12
     - 1.463
     - 1.440
     - 0.028
     - -0.28
   * - 13
     - 1.436
     - 1.455
     - 0.028
     - -0.30
   * - 14
     - 1.448
     - 1.475
     - 0.028
     - -0.26
   * - 15
     - 1.491
     - 1.461
     - 0.028
     - -0.35
   * - 16
     - 1.458
     - 1.434
     - 0.027
     - -0.29
   * - 17
     - 1.466
     - 1.432
     - 0.028
     - -0.27
   * - 18
     - 1.441
     - 1.411
     - 0.027
     - -0.27
   * - 19
     - 1.487
     - 1.460
     - 0.028
     - -0.28
   * - 20
     - 1.488
     - 1.444
     - 0.028
     - -0.25
   * - 21
     - 1.439
     - 1.464
     - 0.028
     - -0.30
   * - 22
     - 1.462
     - 1.453
     - 0.028
     - -0.28
   * - 23
     - 1.486
     - 1.471
     - 0.028
     - -0.28
   * - 24
     - 1.450
     - 1.442
     - 0.027
     - -0.31
   * - 25
     - 1.474
     - 1.466
     - 0.028
     - -0.28
   * - 26
     - 1.467
     - 1.437
     - 0.028
     - -0.27
   * - 27
     - 1.437
     - 1.443
     - 0.028
     - -0.25
   * - 28
     - 1.455
     - 1.441
     - 0.028
     - -0.23
   * - 29
     - 1.469
     - 1.400
     - 0.028
     - -0.31
   * - 30
     - 1.469
     - 1.467
     - 0.028
     - -0.24
   * - 31
     - 1.459
     - 1.436
     - 0.028
     - -0.26
   * - 32
     - 1.425
     - 1.441
     - 0.028
     - -0.28
   * - 33
     - 1.433
     - 1.474
     - 0.028
     - -0.31
   * - 34
     - 1.463
     - 1.426
     - 0.028
     - -0.24
   * - 35
     - 1.465
     - 1.445
     - 0.028
     - -0.30
   * - 36
     - 1.435
     - 1.444
     - 0.028
     - -0.29
   * - 37
     - 1.456
     - 1.471
     - 0.028
     - -0.26
   * - 38
     - 1.470
     - 1.404
     - 0.028
     - -0.33
   * - 39
     - 1.477
     - 1.429
     - 0.028
     - -0.26
   * - 40
     - 1.472
     - 1.461
     - 0.028
     - -0.25
   * - least / greatest
     - 1.400
     - 
     - 0.028
     - 
