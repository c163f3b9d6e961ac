.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.386
     - 1.364
     - 0.071
     - -12.38
   * - 2
     - 1.413
     - 1.389
     - 0.074
     - -12.83
   * - 3
     - 1.409
     - 1.384
     - 0.073
     - -12.10
   * - 4
     - 1.402
     - 1.379
     - 0.073
     - -12.63
   * - 5
     - 1.388
     - 1.365
     - 0.073
     - -12.01
   * - 6
     - 1.388
     - 1.365
     - 0.072
     - -12.09
   * - 7
     - 1.402
     - 1.378
     - 0.073
     - -12.50
   * - 8
     - 1.409
     - 1.384
     - 0.073
     - -12.21
   * - 9
     - 1.423
     - 1.397
     - 0.075
     - -12.25
   * - 10
     - 1.399
     - 1.375
     - 0.072
     - -12.47
   * - 11
     - 1.391
     - 1.369
     - 0.072
     - -12.76
   * - 12
     - 1.401
     - 1.377
     - 0.073
     - -12.48
   * - 13
     - 1.404
     - 1.380
     - 0.073
     - -12.98
   * - 14
     - 1.417
     - 1.391
     - 0.074
     - -12.70
   * - 15
     - 1.389
     - 1.366
     - 0.073
     - -12.20
   * - 16
     - 1.405
     - 1.380
     - 0.073
     - -12.00
   * - 17
     - 1.397
     - 1.374
     - 0.072
     - -12.41
   * - 18
     - 1.413
     - 1.389
     - 0.074
     - -13.06
   * - 19
     - 1.422
     - 1.396
     - 0.074
     - -12.60
   * - 20
     - 1.390
     - 1.367
     - 0.072
     - -12.78
   * - 21
     - 1.408
     - 1.383
     - 0.073
     - -12.02
   * - 22
     - 1.398
     - 1.374
     - 0.072
     - -12.30
   * - 23
     - 1.402
     - 1.378
     - 0.073
     - -12.31
   * - 24
     - 1.400
     - 1.376
     - 0.073
     - -12.69
   * - 25
     - 1.404
     - 1.379
     - 0.073
     - -12.45
   * - 26
     - 1.409
     - 1.385
     - 0.073
     - -12.65
   * - 27
     - 1.416
     - 1.390
     - 0.074
     - -12.26
   * - 28
     - 1.396
     - 1.372
     - 0.073
     - -12.38
   * - 29
     - 1.405
     - 1.380
     - 0.073
     - -12.09
   * - 30
     - 1.392
     - 1.369
     - 0.072
     - -12.38
   * - 31
     - 1.399
     - 1.375
     - 0.073
     - -12.49
   * - 32
     - 1.405
     - 1.382
     - 0.073
     - -13.07
   * - 33
     - 1.386
     - 1.363
     - 0.071
     - -11.70
   * - 34
     - 1.393
     - 1.370
     - 0.073
     - -12.18
   * - 35
     - 1.409
     - 1.384
     - 0.074
     - -12.24
   * - 36
     - 1.401
     - 1.377
     - 0.073
     - -12.29
   * - 37
     - 1.398
     - 1.374
     - 0.072
     - -11.97
   * - 38
     - 1.403
     - 1.379
     - 0.073
     - -12.57
   * - 39
     - 1.394
     - 1.371
     - 0.072
     - -12.87
   * - 40
     - 1.397
     - 1.374
     - 0.073
     - -12.93
   * - least / greatest
     - 1.363
     - 
     - 0.075
     - 
