.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.396
     - 1.376
     - 0.073
     - -12.48
   * - 2
     - 1.379
     - 1.371
     - 0.072
     - -11.81
   * - 3
     - 1.388
     - 1.386
     - 0.074
     - -12.33
   * - 4
     - 1.390
     - 1.373
     - 0.072
     - -12.04
   * - 5
     - 1.393
     - 1.372
     - 0.072
     - -13.20
   * - 6
     - 1.392
     - 1.383
     - 0.073
     - -12.24
   * - 7
     - 1.392
     - 1.382
     - 0.072
     - -12.35
   * - 8
     - 1.392
     - 1.387
     - 0.073
     - -12.28
   * - 9
     - 1.405
     - 1.386
     - 0.074
     - -12.35
   * - 10
     - 1.403
     - 1.361
     - 0.073
     - -12.42
   * - 11
     - 1.401
     - 1.373
     - 0.073
     - -12.35
   * - 12
     - 1.405
     - 1.371
     - 0.073
     - -12.85
   * - 13
     - 1.408
     - 1.375
     - 0.073
     - -12.59
   * - 14
     - 1.417
     - 1.371
     - 0.074
     - -12.25
   * - 15
     - 1.393
     - 1.367
     - 0.072
     - -12.50
   * - 16
     - 1.388
     - 1.370
     - 0.072
     - -11.66
   * - 17
     - 1.375
     - 1.364
     - 0.072
     - -12.87
   * - 18
     - 1.390
     - 1.365
     - 0.072
     - -11.95
   * - 19
     - 1.386
     - 1.376
     - 0.073
     - -12.90
   * - 20
     - 1.378
     - 1.366
     - 0.072
     - -12.35
   * - 21
     - 1.386
     - 1.363
     - 0.072
     - -12.73
   * - 22
     - 1.396
     - 1.367
     - 0.072
     - -12.52
   * - 23
     - 1.394
     - 1.359
     - 0.072
     - -12.14
   * - 24
     - 1.399
     - 1.374
     - 0.072
     - -12.05
   * - 25
     - 1.388
     - 1.364
     - 0.072
     - -12.53
   * - 26
     - 1.398
     - 1.389
     - 0.073
     - -12.40
   * - 27
     - 1.392
     - 1.386
     - 0.074
     - -11.77
   * - 28
     - 1.389
     - 1.370
     - 0.072
     - -12.43
   * - 29
     - 1.396
     - 1.371
     - 0.072
     - -12.62
   * - 30
     - 1.400
     - 1.377
     - 0.073
     - -12.63
   * - 31
     - 1.405
     - 1.377
     - 0.073
     - -12.77
   * - 32
     - 1.395
     - 1.379
     - 0.074
     - -12.34
   * - 33
     - 1.413
     - 1.373
     - 0.073
     - -12.39
   * - 34
     - 1.394
     - 1.374
     - 0.072
     - -12.53
   * - 35
     - 1.391
     - 1.392
     - 0.074
     - -12.44
   * - 36
     - 1.387
     - 1.369
     - 0.073
     - -12.32
   * - 37
     - 1.397
     - 1.373
     - 0.072
     - -11.85
   * - 38
     - 1.404
     - 1.360
     - 0.073
     - -12.06
   * - 39
     - 1.404
     - 1.382
     - 0.073
     - -12.50
   * - 40
     - 1.415
     - 1.373
     - 0.073
     - -12.43
   * - least / greatest
     - 1.359
     - 
     - 0.074
     - 
