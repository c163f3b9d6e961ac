.. Written by study/run.tcl -set mismatch

.. list-table::
   :header-rows: 1

   * - Seed
     - Gmax/Gmin 1 MHz inc
     - Gmax/Gmin 1 MHz dec
     - pinch (%)
     - DC into node, inc (nA)
   * - 1
     - 1.399
     - 1.371
     - 0.021
     - -0.14
   * - 2
     - 1.373
     - 1.365
     - 0.021
     - -0.14
   * - 3
     - 1.352
     - 1.365
     - 0.020
     - -0.14
   * - 4
     - 1.374
     - 1.376
     - 0.020
     - -0.14
   * - 5
     - 1.388
     - 1.364
     - 0.021
     - -0.14
   * - 6
     - 1.372
     - 1.378
     - 0.021
     - -0.14
   * - 7
     - 1.380
     - 1.377
     - 0.021
     - -0.14
   * - 8
     - 1.389
     - 1.378
     - 0.021
     - -0.15
   * - 9
     - 1.389
     - 1.361
     - 0.021
     - -0.14
   * - 10
     - 1.382
     - 1.367
     - 0.021
     - -0.14
   * - 11
     - 1.388
     - 1.368
     - 0.021
     - -0.14
   * - 12
     - 1.381
     - 1.369
     - 0.021
     - -0.14
   * - 13
     - 1.380
     - 1.381
     - 0.021
     - -0.14
   * - 14
     - 1.380
     - 1.368
     - 0.021
     - -0.14
   * - 15
     - 1.383
     - 1.385
     - 0.021
     - -0.14
   * - 16
     - 1.363
     - 1.365
     - 0.020
     - -0.14
   * - 17
     - 1.377
     - 1.378
     - 0.021
     - -0.14
   * - 18
     - 1.389
     - 1.361
     - 0.021
     - -0.14
   * - 19
     - 1.388
     - 1.372
     - 0.021
     - -0.14
   * - 20
     - 1.369
     - 1.370
     - 0.020
     - -0.14
   * - 21
     - 1.381
     - 1.376
     - 0.021
     - -0.14
   * - 22
     - 1.388
     - 1.363
     - 0.021
     - -0.14
   * - 23
     - 1.370
     - 1.379
     - 0.021
     - -0.14
   * - 24
     - 1.372
     - 1.366
     - 0.020
     - -0.14
   * - 25
     - 1.372
     - 1.367
     - 0.020
     - -0.14
   * - 26
     - 1.375
     - 1.383
     - 0.021
     - -0.14
   * - 27
     - 1.382
     - 1.368
     - 0.021
     - -0.14
   * - 28
     - 1.381
     - 1.358
     - 0.021
     - -0.14
   * - 29
     - 1.373
     - 1.386
     - 0.021
     - -0.14
   * - 30
     - 1.372
     - 1.370
     - 0.020
     - -0.14
   * - 31
     - 1.382
     - 1.385
     - 0.021
     - -0.14
   * - 32
     - 1.364
     - 1.377
     - 0.021
     - -0.14
   * - 33
     - 1.393
     - 1.367
     - 0.021
     - -0.14
   * - 34
     - 1.387
     - 1.382
     - 0.021
     - -0.14
   * - 35
     - 1.389
     - 1.378
     - 0.021
     - -0.14
   * - 36
     - 1.390
     - 1.378
     - 0.021
     - -0.14
   * - 37
     - 1.382
     - 1.376
     - 0.021
     - -0.14
   * - 38
     - 1.394
     - 1.381
     - 0.021
     - -0.14
   * - 39
     - 1.379
     - 1.364
     - 0.021
     - -0.14
   * - 40
     - 1.386
     - 1.381
     - 0.021
     - -0.14
   * - least / greatest
     - 1.352
     - 
     - 0.021
     - 
