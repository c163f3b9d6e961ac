.. Written by study/run.tcl -set corners

.. list-table::
   :header-rows: 1

   * - Point
     - d
     - Gmax/Gmin 1 MHz inc / dec
     - Gmax/Gmin 20 MHz inc / dec
     - static 20 MHz
     - pinch (%)
     - lobe_step_max
     - Cin (fF)
     - W0 (uS)
     - residue (nA)
     - gate drift (mV/us)
     - node at release (mV from VREF)
     - node range (V)
   * - tt, -40 C, 1.62 V
     - 0.200
     - 1.501 / 1.456
     - 1.0785 / 1.0501
     - 1.0101
     - 0.067
     - 0.998
     - 71.4
     - 447
     - -10.28
     - 0.012
     - 0.017
     - 0.836 to 0.963
   * - tt, -40 C, 1.8 V
     - 0.201
     - 1.505 / 1.456
     - 1.0554 / 1.0579
     - 1.0039
     - 0.071
     - 0.989
     - 75.1
     - 447
     - -9.76
     - 0.012
     - 0.000
     - 0.835 to 0.964
   * - tt, -40 C, 1.98 V
     - 0.202
     - 1.507 / 1.458
     - 1.0532 / 1.0578
     - 1.0051
     - 0.071
     - 0.989
     - 75.0
     - 447
     - -9.24
     - 0.012
     - 0.000
     - 0.834 to 0.965
   * - tt, 27 C, 1.62 V
     - 0.165
     - 1.396 / 1.373
     - 1.0407 / 1.0387
     - 1.0005
     - 0.071
     - 10.000
     - 81.6
     - 563
     - -12.52
     - 0.067
     - 0.000
     - 0.820 to 0.980
   * - tt, 27 C, 1.8 V
     - 0.166
     - 1.397 / 1.374
     - 1.0374 / 1.0396
     - 1.0022
     - 0.072
     - 10.000
     - 82.4
     - 563
     - -12.42
     - 0.068
     - 0.000
     - 0.819 to 0.980
   * - tt, 27 C, 1.98 V
     - 0.166
     - 1.398 / 1.374
     - 1.0365 / 1.0402
     - 1.0032
     - 0.072
     - 10.000
     - 83.3
     - 563
     - -12.32
     - 0.069
     - 0.000
     - 0.819 to 0.980
   * - tt, 125 C, 1.62 V
     - 0.138
     - 1.321 / 1.304
     - 1.0300 / 1.0260
     - 1.0011
     - 0.072
     - 10.000
     - 89.5
     - 662
     - -11.24
     - 0.769
     - 0.001
     - 0.803 to 0.999
   * - tt, 125 C, 1.8 V
     - 0.138
     - 1.322 / 1.305
     - 1.0288 / 1.0269
     - 1.0002
     - 0.073
     - 10.000
     - 90.6
     - 662
     - -11.24
     - 0.781
     - 0.000
     - 0.803 to 0.999
   * - tt, 125 C, 1.98 V
     - 0.139
     - 1.322 / 1.305
     - 1.0282 / 1.0276
     - 1.0002
     - 0.073
     - 10.000
     - 90.3
     - 662
     - -11.23
     - 0.794
     - 0.000
     - 0.802 to 0.999
   * - ss_cap_high, -40 C, 1.62 V
     - 0.189
     - 1.467 / 1.418
     - 1.0919 / 1.0643
     - 1.0097
     - 0.073
     - 1.087
     - 68.5
     - 362
     - -8.25
     - 0.007
     - 0.207
     - 0.845 to 0.955
   * - ss_cap_high, -40 C, 1.8 V
     - 0.190
     - 1.469 / 1.417
     - 1.0642 / 1.0637
     - 1.0031
     - 0.079
     - 10.000
     - 72.9
     - 362
     - -7.72
     - 0.007
     - 0.000
     - 0.843 to 0.956
   * - ss_cap_high, -40 C, 1.98 V
     - 0.191
     - 1.472 / 1.418
     - 1.0614 / 1.0612
     - 1.0032
     - 0.080
     - 10.000
     - 73.3
     - 362
     - -7.20
     - 0.007
     - 0.000
     - 0.843 to 0.956
   * - ss_cap_high, 27 C, 1.62 V
     - 0.153
     - 1.360 / 1.335
     - 1.0383 / 1.0461
     - 1.0050
     - 0.078
     - 10.000
     - 79.4
     - 477
     - -10.64
     - 0.028
     - 0.002
     - 0.831 to 0.968
   * - ss_cap_high, 27 C, 1.8 V
     - 0.153
     - 1.361 / 1.336
     - 1.0410 / 1.0417
     - 1.0011
     - 0.080
     - 10.000
     - 81.1
     - 477
     - -10.55
     - 0.030
     - 0.000
     - 0.831 to 0.969
   * - ss_cap_high, 27 C, 1.98 V
     - 0.153
     - 1.362 / 1.337
     - 1.0380 / 1.0422
     - 1.0022
     - 0.079
     - 10.000
     - 81.3
     - 477
     - -10.44
     - 0.029
     - 0.000
     - 0.830 to 0.969
   * - ss_cap_high, 125 C, 1.62 V
     - 0.124
     - 1.284 / 1.268
     - 1.0302 / 1.0270
     - 1.0008
     - 0.079
     - 10.000
     - 88.3
     - 579
     - -9.68
     - 0.377
     - 0.001
     - 0.817 to 0.984
   * - ss_cap_high, 125 C, 1.8 V
     - 0.124
     - 1.284 / 1.268
     - 1.0299 / 1.0265
     - 1.0010
     - 0.080
     - 10.000
     - 89.3
     - 579
     - -9.66
     - 0.382
     - 0.000
     - 0.816 to 0.984
   * - ss_cap_high, 125 C, 1.98 V
     - 0.124
     - 1.284 / 1.269
     - 1.0279 / 1.0281
     - 1.0007
     - 0.080
     - 10.000
     - 88.9
     - 579
     - -9.65
     - 0.387
     - 0.000
     - 0.816 to 0.984
   * - sf_cap_high, -40 C, 1.62 V
     - 0.200
     - 1.500 / 1.431
     - 1.1854 / 1.0068
     - 1.0787
     - 0.078
     - 1.123
     - 67.7
     - 308
     - -5.08
     - 0.009
     - 0.010
     - 0.850 to 0.949
   * - sf_cap_high, -40 C, 1.8 V
     - 0.201
     - 1.503 / 1.431
     - 1.0772 / 1.0729
     - 1.0026
     - 0.081
     - 10.000
     - 71.0
     - 308
     - -4.00
     - 0.007
     - 0.000
     - 0.849 to 0.950
   * - sf_cap_high, -40 C, 1.98 V
     - 0.202
     - 1.507 / 1.433
     - 1.0749 / 1.0727
     - 1.0036
     - 0.081
     - 10.000
     - 70.2
     - 308
     - -3.17
     - 0.007
     - 0.000
     - 0.848 to 0.951
   * - sf_cap_high, 27 C, 1.62 V
     - 0.154
     - 1.363 / 1.335
     - 1.0482 / 1.0422
     - 1.0016
     - 0.077
     - 10.000
     - 76.7
     - 461
     - -10.02
     - 0.112
     - 0.001
     - 0.836 to 0.963
   * - sf_cap_high, 27 C, 1.8 V
     - 0.154
     - 1.364 / 1.336
     - 1.0434 / 1.0453
     - 1.0032
     - 0.078
     - 10.000
     - 79.6
     - 461
     - -9.84
     - 0.114
     - 0.000
     - 0.836 to 0.963
   * - sf_cap_high, 27 C, 1.98 V
     - 0.155
     - 1.366 / 1.336
     - 1.0412 / 1.0456
     - 1.0039
     - 0.077
     - 10.000
     - 78.8
     - 461
     - -9.67
     - 0.116
     - 0.000
     - 0.835 to 0.964
   * - sf_cap_high, 125 C, 1.62 V
     - 0.125
     - 1.285 / 1.266
     - 1.0306 / 1.0274
     - 1.0013
     - 0.077
     - 10.000
     - 87.8
     - 592
     - -9.90
     - 1.183
     - 0.001
     - 0.821 to 0.982
   * - sf_cap_high, 125 C, 1.8 V
     - 0.125
     - 1.285 / 1.266
     - 1.0291 / 1.0279
     - 1.0004
     - 0.078
     - 10.000
     - 87.0
     - 592
     - -9.88
     - 1.199
     - 0.001
     - 0.820 to 0.982
   * - sf_cap_high, 125 C, 1.98 V
     - 0.125
     - 1.286 / 1.267
     - 1.0285 / 1.0290
     - 1.0010
     - 0.077
     - 10.000
     - 87.5
     - 592
     - -9.87
     - 1.215
     - 0.000
     - 0.820 to 0.982
   * - ff_cap_low, -40 C, 1.62 V
     - 0.214
     - 1.544 / 1.504
     - 1.0598 / 1.0518
     - 1.0017
     - 0.061
     - 0.915
     - 74.6
     - 549
     - -12.86
     - 0.024
     - 0.003
     - 0.825 to 0.975
   * - ff_cap_low, -40 C, 1.8 V
     - 0.215
     - 1.547 / 1.506
     - 1.0503 / 1.0531
     - 1.0036
     - 0.064
     - 0.916
     - 77.3
     - 549
     - -12.34
     - 0.023
     - 0.000
     - 0.823 to 0.975
   * - ff_cap_low, -40 C, 1.98 V
     - 0.216
     - 1.551 / 1.507
     - 1.0494 / 1.0532
     - 1.0042
     - 0.063
     - 0.916
     - 76.0
     - 549
     - -11.83
     - 0.023
     - 0.000
     - 0.822 to 0.975
   * - ff_cap_low, 27 C, 1.62 V
     - 0.181
     - 1.442 / 1.420
     - 1.0391 / 1.0359
     - 1.0004
     - 0.064
     - 0.900
     - 82.8
     - 663
     - -14.80
     - 0.175
     - 0.000
     - 0.806 to 0.994
   * - ff_cap_low, 27 C, 1.8 V
     - 0.181
     - 1.443 / 1.421
     - 1.0373 / 1.0368
     - 1.0012
     - 0.066
     - 0.906
     - 86.1
     - 663
     - -14.70
     - 0.180
     - 0.000
     - 0.805 to 0.994
   * - ff_cap_low, 27 C, 1.98 V
     - 0.182
     - 1.445 / 1.422
     - 1.0364 / 1.0376
     - 1.0017
     - 0.065
     - 0.907
     - 84.4
     - 663
     - -14.61
     - 0.184
     - 0.000
     - 0.804 to 0.994
   * - ff_cap_low, 125 C, 1.62 V
     - 0.157
     - 1.372 / 1.352
     - 1.0307 / 1.0260
     - 1.0017
     - 0.066
     - 10.000
     - 89.2
     - 753
     - -13.19
     - 1.648
     - 0.001
     - 0.788 to 1.017
   * - ff_cap_low, 125 C, 1.8 V
     - 0.157
     - 1.373 / 1.353
     - 1.0297 / 1.0268
     - 1.0007
     - 0.067
     - 10.000
     - 91.3
     - 753
     - -13.20
     - 1.676
     - 0.000
     - 0.787 to 1.018
   * - ff_cap_low, 125 C, 1.98 V
     - 0.157
     - 1.374 / 1.354
     - 1.0291 / 1.0272
     - 1.0004
     - 0.067
     - 10.000
     - 90.9
     - 753
     - -13.21
     - 1.705
     - 0.000
     - 0.787 to 1.018
   * - fs_cap_low, -40 C, 1.62 V
     - 0.214
     - 1.545 / 1.514
     - 1.0332 / 1.0699
     - 1.0187
     - 0.062
     - 0.895
     - 75.5
     - 572
     - -15.24
     - 0.021
     - 0.004
     - 0.816 to 0.983
   * - fs_cap_low, -40 C, 1.8 V
     - 0.215
     - 1.548 / 1.515
     - 1.0484 / 1.0481
     - 1.0016
     - 0.065
     - 0.895
     - 79.8
     - 572
     - -15.06
     - 0.020
     - 0.000
     - 0.815 to 0.984
   * - fs_cap_low, -40 C, 1.98 V
     - 0.216
     - 1.550 / 1.517
     - 1.0455 / 1.0492
     - 1.0036
     - 0.066
     - 0.898
     - 80.3
     - 572
     - -14.76
     - 0.020
     - 0.000
     - 0.814 to 0.984
   * - fs_cap_low, 27 C, 1.62 V
     - 0.184
     - 1.450 / 1.430
     - 1.0389 / 1.0337
     - 1.0016
     - 0.066
     - 0.890
     - 84.2
     - 655
     - -14.92
     - 0.052
     - 0.000
     - 0.799 to 1.001
   * - fs_cap_low, 27 C, 1.8 V
     - 0.184
     - 1.451 / 1.431
     - 1.0372 / 1.0352
     - 1.0000
     - 0.068
     - 0.897
     - 87.5
     - 655
     - -14.86
     - 0.053
     - 0.000
     - 0.799 to 1.001
   * - fs_cap_low, 27 C, 1.98 V
     - 0.184
     - 1.452 / 1.432
     - 1.0359 / 1.0360
     - 1.0010
     - 0.068
     - 0.900
     - 86.6
     - 655
     - -14.79
     - 0.053
     - 0.000
     - 0.798 to 1.001
   * - fs_cap_low, 125 C, 1.62 V
     - 0.157
     - 1.372 / 1.356
     - 1.0308 / 1.0255
     - 1.0020
     - 0.068
     - 10.000
     - 90.4
     - 725
     - -12.76
     - 0.538
     - 0.000
     - 0.782 to 1.020
   * - fs_cap_low, 125 C, 1.8 V
     - 0.157
     - 1.373 / 1.357
     - 1.0299 / 1.0261
     - 1.0013
     - 0.069
     - 10.000
     - 92.1
     - 725
     - -12.76
     - 0.548
     - 0.000
     - 0.782 to 1.020
   * - fs_cap_low, 125 C, 1.98 V
     - 0.157
     - 1.373 / 1.358
     - 1.0292 / 1.0267
     - 1.0007
     - 0.069
     - 10.000
     - 91.1
     - 725
     - -12.77
     - 0.558
     - 0.000
     - 0.781 to 1.021
   * - fs_cap_high, -40 C, 1.62 V (crossing)
     - 0.172
     - 1.414 / 1.385
     - 1.0298 / 1.0657
     - 1.0189
     - 0.062
     - 0.969
     - 75.5
     - 572
     - -12.28
     - 0.010
     - 0.005
     - 0.829 to 0.970
   * - fs_cap_high, -40 C, 1.8 V (crossing)
     - 0.172
     - 1.415 / 1.385
     - 1.0453 / 1.0451
     - 1.0018
     - 0.065
     - 0.969
     - 79.8
     - 572
     - -12.14
     - 0.011
     - 0.000
     - 0.829 to 0.971
   * - fs_cap_high, -40 C, 1.98 V (crossing)
     - 0.172
     - 1.417 / 1.386
     - 1.0421 / 1.0460
     - 1.0036
     - 0.066
     - 0.973
     - 80.3
     - 572
     - -11.88
     - 0.010
     - 0.000
     - 0.828 to 0.971
   * - fs_cap_high, 27 C, 1.62 V (crossing)
     - 0.147
     - 1.344 / 1.326
     - 1.0362 / 1.0317
     - 1.0018
     - 0.066
     - 10.000
     - 84.2
     - 655
     - -12.15
     - 0.027
     - 0.000
     - 0.816 to 0.984
   * - fs_cap_high, 27 C, 1.8 V (crossing)
     - 0.147
     - 1.345 / 1.326
     - 1.0348 / 1.0322
     - 1.0003
     - 0.068
     - 10.000
     - 87.5
     - 655
     - -12.09
     - 0.027
     - 0.000
     - 0.816 to 0.984
   * - fs_cap_high, 27 C, 1.98 V (crossing)
     - 0.147
     - 1.345 / 1.327
     - 1.0330 / 1.0331
     - 1.0009
     - 0.068
     - 10.000
     - 86.6
     - 655
     - -12.04
     - 0.027
     - 0.000
     - 0.815 to 0.984
   * - fs_cap_high, 125 C, 1.62 V (crossing)
     - 0.125
     - 1.286 / 1.273
     - 1.0282 / 1.0230
     - 1.0022
     - 0.068
     - 10.000
     - 90.4
     - 725
     - -10.42
     - 0.317
     - 0.000
     - 0.803 to 0.999
   * - fs_cap_high, 125 C, 1.8 V (crossing)
     - 0.125
     - 1.286 / 1.273
     - 1.0275 / 1.0235
     - 1.0014
     - 0.069
     - 10.000
     - 92.1
     - 725
     - -10.42
     - 0.322
     - 0.000
     - 0.802 to 0.999
   * - fs_cap_high, 125 C, 1.98 V (crossing)
     - 0.125
     - 1.287 / 1.274
     - 1.0267 / 1.0241
     - 1.0007
     - 0.069
     - 10.000
     - 91.1
     - 725
     - -10.43
     - 0.326
     - 0.000
     - 0.802 to 0.999
   * - sf_cap_low, -40 C, 1.62 V (crossing)
     - 0.250
     - 1.666 / 1.578
     - 1.1888 / 1.0107
     - 1.0786
     - 0.077
     - 1.036
     - 67.7
     - 308
     - -6.30
     - 0.016
     - 0.008
     - 0.842 to 0.957
   * - sf_cap_low, -40 C, 1.8 V (crossing)
     - 0.252
     - 1.673 / 1.579
     - 1.0810 / 1.0761
     - 1.0024
     - 0.081
     - 1.016
     - 71.0
     - 308
     - -5.11
     - 0.014
     - 0.000
     - 0.840 to 0.958
   * - sf_cap_low, -40 C, 1.98 V (crossing)
     - 0.254
     - 1.680 / 1.580
     - 1.0791 / 1.0757
     - 1.0034
     - 0.080
     - 1.011
     - 70.2
     - 308
     - -4.14
     - 0.013
     - 0.000
     - 0.839 to 0.959
   * - sf_cap_low, 27 C, 1.62 V (crossing)
     - 0.192
     - 1.476 / 1.443
     - 1.0499 / 1.0449
     - 1.0007
     - 0.077
     - 10.000
     - 76.7
     - 461
     - -12.34
     - 0.185
     - 0.001
     - 0.825 to 0.975
   * - sf_cap_low, 27 C, 1.8 V (crossing)
     - 0.193
     - 1.478 / 1.444
     - 1.0451 / 1.0480
     - 1.0032
     - 0.078
     - 10.000
     - 79.6
     - 461
     - -12.13
     - 0.189
     - 0.000
     - 0.824 to 0.975
   * - sf_cap_low, 27 C, 1.98 V (crossing)
     - 0.194
     - 1.480 / 1.446
     - 1.0442 / 1.0482
     - 1.0039
     - 0.077
     - 10.000
     - 78.8
     - 461
     - -11.94
     - 0.193
     - 0.000
     - 0.823 to 0.975
   * - sf_cap_low, 125 C, 1.62 V (crossing)
     - 0.157
     - 1.372 / 1.348
     - 1.0330 / 1.0299
     - 1.0006
     - 0.078
     - 10.000
     - 87.8
     - 592
     - -12.15
     - 1.801
     - 0.001
     - 0.805 to 0.998
   * - sf_cap_low, 125 C, 1.8 V (crossing)
     - 0.157
     - 1.373 / 1.349
     - 1.0324 / 1.0302
     - 1.0004
     - 0.078
     - 10.000
     - 87.0
     - 592
     - -12.12
     - 1.831
     - 0.001
     - 0.805 to 0.999
   * - sf_cap_low, 125 C, 1.98 V (crossing)
     - 0.158
     - 1.374 / 1.349
     - 1.0313 / 1.0313
     - 1.0011
     - 0.077
     - 10.000
     - 87.5
     - 592
     - -12.11
     - 1.864
     - 0.000
     - 0.804 to 0.999
   * - ss_cap_low, -40 C, 1.62 V (crossing)
     - 0.236
     - 1.618 / 1.560
     - 1.0965 / 1.0675
     - 1.0093
     - 0.073
     - 1.007
     - 68.5
     - 362
     - -10.29
     - 0.015
     - 0.093
     - 0.836 to 0.964
   * - ss_cap_low, -40 C, 1.8 V (crossing)
     - 0.238
     - 1.624 / 1.559
     - 1.0675 / 1.0657
     - 1.0022
     - 0.079
     - 0.986
     - 72.9
     - 362
     - -9.65
     - 0.013
     - 0.000
     - 0.834 to 0.965
   * - ss_cap_low, -40 C, 1.98 V (crossing)
     - 0.239
     - 1.628 / 1.561
     - 1.0646 / 1.0646
     - 1.0034
     - 0.080
     - 0.984
     - 73.3
     - 362
     - -9.05
     - 0.013
     - 0.000
     - 0.832 to 0.966
   * - ff_cap_high, 125 C, 1.62 V (crossing)
     - 0.125
     - 1.285 / 1.269
     - 1.0281 / 1.0236
     - 1.0015
     - 0.066
     - 10.000
     - 89.2
     - 753
     - -10.73
     - 1.016
     - 0.001
     - 0.807 to 0.997
