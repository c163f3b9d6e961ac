.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.369
     - 1.364
     - 0.020
     - -0.14
   * - 2
     - 1.390
     - 1.383
     - 0.021
     - -0.14
   * - 3
     - 1.391
     - 1.385
     - 0.021
     - -0.14
   * - 4
     - 1.384
     - 1.378
     - 0.021
     - -0.14
   * - 5
     - 1.382
     - 1.376
     - 0.021
     - -0.14
   * - 6
     - 1.378
     - 1.372
     - 0.020
     - -0.14
   * - 7
     - 1.389
     - 1.382
     - 0.021
     - -0.14
   * - 8
     - 1.389
     - 1.383
     - 0.021
     - -0.14
   * - 9
     - 1.400
     - 1.393
     - 0.021
     - -0.14
   * - 10
     - 1.377
     - 1.371
     - 0.021
     - -0.14
   * - 11
     - 1.377
     - 1.371
     - 0.020
     - -0.14
   * - 12
     - 1.387
     - 1.381
     - 0.021
     - -0.14
   * - 13
     - 1.387
     - 1.381
     - 0.021
     - -0.14
   * - 14
     - 1.397
     - 1.390
     - 0.021
     - -0.14
   * - 15
     - 1.377
     - 1.371
     - 0.020
     - -0.14
   * - 16
     - 1.381
     - 1.374
     - 0.021
     - -0.14
   * - 17
     - 1.380
     - 1.374
     - 0.020
     - -0.14
   * - 18
     - 1.390
     - 1.383
     - 0.021
     - -0.14
   * - 19
     - 1.402
     - 1.395
     - 0.021
     - -0.14
   * - 20
     - 1.377
     - 1.371
     - 0.020
     - -0.14
   * - 21
     - 1.389
     - 1.383
     - 0.021
     - -0.14
   * - 22
     - 1.380
     - 1.373
     - 0.021
     - -0.14
   * - 23
     - 1.379
     - 1.373
     - 0.021
     - -0.14
   * - 24
     - 1.384
     - 1.377
     - 0.021
     - -0.14
   * - 25
     - 1.386
     - 1.379
     - 0.021
     - -0.14
   * - 26
     - 1.388
     - 1.381
     - 0.021
     - -0.14
   * - 27
     - 1.393
     - 1.386
     - 0.021
     - -0.14
   * - 28
     - 1.384
     - 1.377
     - 0.021
     - -0.14
   * - 29
     - 1.384
     - 1.377
     - 0.021
     - -0.14
   * - 30
     - 1.377
     - 1.370
     - 0.021
     - -0.14
   * - 31
     - 1.388
     - 1.381
     - 0.021
     - -0.14
   * - 32
     - 1.382
     - 1.376
     - 0.021
     - -0.14
   * - 33
     - 1.363
     - 1.357
     - 0.020
     - -0.14
   * - 34
     - 1.381
     - 1.374
     - 0.021
     - -0.14
   * - 35
     - 1.394
     - 1.387
     - 0.021
     - -0.14
   * - 36
     - 1.385
     - 1.379
     - 0.021
     - -0.14
   * - 37
     - 1.380
     - 1.373
     - 0.021
     - -0.14
   * - 38
     - 1.382
     - 1.375
     - 0.021
     - -0.14
   * - 39
     - 1.381
     - 1.375
     - 0.020
     - -0.14
   * - 40
     - 1.384
     - 1.377
     - 0.021
     - -0.14
   * - least / greatest
     - 1.357
     - 
     - 0.021
     - 
