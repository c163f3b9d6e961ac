.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.478
     - 1.419
     - 0.077
     - -7.82
   * - 2
     - 1.538
     - 1.417
     - 0.079
     - -3.78
   * - 3
     - 1.489
     - 1.444
     - 0.078
     - -3.79
   * - 4
     - 1.469
     - 1.430
     - 0.077
     - -7.51
   * - 5
     - 1.519
     - 1.429
     - 0.079
     - -2.68
   * - 6
     - 1.484
     - 1.412
     - 0.077
     - -4.25
   * - 7
     - 1.475
     - 1.421
     - 0.077
     - -6.84
   * - 8
     - 1.492
     - 1.449
     - 0.080
     - -6.21
   * - 9
     - 1.515
     - 1.433
     - 0.079
     - -5.37
   * - 10
     - 1.538
     - 1.415
     - 0.080
     - -2.05
   * - 11
     - 1.484
     - 1.435
     - 0.077
     - -6.94
   * - 12
     - 1.510
     - 1.440
     - 0.078
     - -4.32
   * - 13
     - 1.522
     - 1.484
     - 0.082
     - -6.51
   * - 14
     - 1.530
     - 1.439
     - 0.079
     - -5.70
   * - 15
     - 1.487
     - 1.432
     - 0.077
     - -6.40
   * - 16
     - 1.483
     - 1.447
     - 0.078
     - -4.03
   * - 17
     - 1.522
     - 1.419
     - 0.078
     - -2.67
   * - 18
     - 1.480
     - 1.430
     - 0.078
     - 0.44
   * - 19
     - 1.507
     - 1.433
     - 0.078
     - -5.43
   * - 20
     - 1.480
     - 1.422
     - 0.077
     - -4.37
   * - 21
     - 1.487
     - 1.404
     - 0.076
     - -1.28
   * - 22
     - 1.517
     - 1.444
     - 0.080
     - -2.62
   * - 23
     - 1.475
     - 1.442
     - 0.078
     - -3.94
   * - 24
     - 1.543
     - 1.420
     - 0.080
     - -4.21
   * - 25
     - 1.508
     - 1.440
     - 0.078
     - -0.62
   * - 26
     - 1.460
     - 1.412
     - 0.077
     - -4.86
   * - 27
     - 1.516
     - 1.433
     - 0.078
     - -2.76
   * - 28
     - 1.509
     - 1.423
     - 0.079
     - -1.41
   * - 29
     - 1.475
     - 1.479
     - 0.081
     - -6.01
   * - 30
     - 1.501
     - 1.420
     - 0.078
     - -8.76
   * - 31
     - 1.490
     - 1.394
     - 0.078
     - -8.95
   * - 32
     - 1.512
     - 1.452
     - 0.079
     - -2.07
   * - 33
     - 1.518
     - 1.443
     - 0.079
     - -6.44
   * - 34
     - 1.486
     - 1.412
     - 0.076
     - -2.59
   * - 35
     - 1.513
     - 1.424
     - 0.077
     - -4.83
   * - 36
     - 1.489
     - 1.422
     - 0.077
     - -3.28
   * - 37
     - 1.482
     - 1.400
     - 0.076
     - -5.41
   * - 38
     - 1.494
     - 1.444
     - 0.079
     - -6.00
   * - 39
     - 1.469
     - 1.430
     - 0.078
     - -4.02
   * - 40
     - 1.491
     - 1.438
     - 0.078
     - -7.87
   * - least / greatest
     - 1.394
     - 
     - 0.082
     - 
