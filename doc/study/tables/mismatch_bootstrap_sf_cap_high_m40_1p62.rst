.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.469
     - 1.407
     - 0.076
     - -4.77
   * - 2
     - 1.540
     - 1.469
     - 0.080
     - -7.36
   * - 3
     - 1.537
     - 1.457
     - 0.080
     - -2.94
   * - 4
     - 1.514
     - 1.445
     - 0.079
     - -6.31
   * - 5
     - 1.485
     - 1.414
     - 0.078
     - -2.77
   * - 6
     - 1.480
     - 1.412
     - 0.077
     - -3.00
   * - 7
     - 1.514
     - 1.444
     - 0.079
     - -5.81
   * - 8
     - 1.535
     - 1.457
     - 0.079
     - -3.47
   * - 9
     - 1.578
     - 1.491
     - 0.082
     - -3.76
   * - 10
     - 1.502
     - 1.434
     - 0.077
     - -5.32
   * - 11
     - 1.481
     - 1.420
     - 0.077
     - -7.36
   * - 12
     - 1.513
     - 1.442
     - 0.079
     - -5.47
   * - 13
     - 1.512
     - 1.448
     - 0.080
     - -8.87
   * - 14
     - 1.553
     - 1.478
     - 0.081
     - -6.94
   * - 15
     - 1.483
     - 1.415
     - 0.078
     - -3.83
   * - 16
     - 1.528
     - 1.449
     - 0.080
     - -2.32
   * - 17
     - 1.498
     - 1.430
     - 0.077
     - -4.94
   * - 18
     - 1.536
     - 1.469
     - 0.080
     - -9.45
   * - 19
     - 1.573
     - 1.493
     - 0.082
     - -6.40
   * - 20
     - 1.477
     - 1.417
     - 0.077
     - -7.51
   * - 21
     - 1.536
     - 1.455
     - 0.080
     - -2.29
   * - 22
     - 1.505
     - 1.434
     - 0.078
     - -4.29
   * - 23
     - 1.517
     - 1.443
     - 0.079
     - -4.49
   * - 24
     - 1.505
     - 1.438
     - 0.079
     - -7.01
   * - 25
     - 1.521
     - 1.448
     - 0.080
     - -5.15
   * - 26
     - 1.530
     - 1.459
     - 0.079
     - -6.47
   * - 27
     - 1.556
     - 1.474
     - 0.080
     - -4.05
   * - 28
     - 1.498
     - 1.430
     - 0.078
     - -5.00
   * - 29
     - 1.524
     - 1.447
     - 0.079
     - -2.74
   * - 30
     - 1.489
     - 1.422
     - 0.077
     - -4.82
   * - 31
     - 1.507
     - 1.438
     - 0.079
     - -5.69
   * - 32
     - 1.514
     - 1.451
     - 0.079
     - -9.29
   * - 33
     - 1.473
     - 1.403
     - 0.075
     - -0.13
   * - 34
     - 1.494
     - 1.424
     - 0.078
     - -3.72
   * - 35
     - 1.536
     - 1.459
     - 0.080
     - -4.06
   * - 36
     - 1.515
     - 1.442
     - 0.079
     - -4.38
   * - 37
     - 1.509
     - 1.434
     - 0.078
     - -2.23
   * - 38
     - 1.516
     - 1.446
     - 0.079
     - -6.11
   * - 39
     - 1.485
     - 1.425
     - 0.077
     - -8.01
   * - 40
     - 1.495
     - 1.433
     - 0.079
     - -8.82
   * - least / greatest
     - 1.403
     - 
     - 0.082
     - 
