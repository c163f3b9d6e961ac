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
     - 0.188
     - 1.463 / 1.453
     - 1.0224 / 1.0152
     - 1.0035
     - 0.023
     - 0.657
     - 23.9
     - 447
     - -0.15
     - 0.002
     - 0.017
     - 0.847 to 0.953
   * - tt, -40 C, 1.8 V
     - 0.188
     - 1.463 / 1.452
     - 1.0215 / 1.0163
     - 1.0025
     - 0.022
     - 0.655
     - 23.9
     - 447
     - -0.12
     - 0.003
     - 0.000
     - 0.846 to 0.953
   * - tt, -40 C, 1.98 V
     - 0.187
     - 1.461 / 1.449
     - 1.0212 / 1.0164
     - 1.0023
     - 0.022
     - 0.655
     - 22.3
     - 447
     - -0.09
     - 0.003
     - 0.000
     - 0.846 to 0.952
   * - tt, 27 C, 1.62 V
     - 0.160
     - 1.380 / 1.374
     - 1.0187 / 1.0125
     - 1.0031
     - 0.021
     - 0.642
     - 23.5
     - 563
     - -0.16
     - 0.063
     - 0.000
     - 0.829 to 0.970
   * - tt, 27 C, 1.8 V
     - 0.159
     - 1.379 / 1.373
     - 1.0178 / 1.0135
     - 1.0021
     - 0.021
     - 0.642
     - 23.5
     - 563
     - -0.14
     - 0.063
     - 0.000
     - 0.829 to 0.970
   * - tt, 27 C, 1.98 V
     - 0.159
     - 1.378 / 1.372
     - 1.0179 / 1.0134
     - 1.0023
     - 0.021
     - 0.642
     - 23.5
     - 563
     - -0.12
     - 0.065
     - 0.000
     - 0.829 to 0.970
   * - tt, 125 C, 1.62 V
     - 0.132
     - 1.303 / 1.297
     - 1.0148 / 1.0106
     - 1.0021
     - 0.019
     - 0.641
     - 23.6
     - 662
     - -0.34
     - 0.836
     - 0.001
     - 0.815 to 0.987
   * - tt, 125 C, 1.8 V
     - 0.131
     - 1.302 / 1.296
     - 1.0148 / 1.0106
     - 1.0021
     - 0.019
     - 0.641
     - 22.4
     - 662
     - -0.32
     - 0.846
     - 0.000
     - 0.815 to 0.987
   * - tt, 125 C, 1.98 V
     - 0.131
     - 1.302 / 1.296
     - 1.0147 / 1.0105
     - 1.0020
     - 0.019
     - 0.641
     - 23.6
     - 662
     - -0.30
     - 0.859
     - 0.000
     - 0.815 to 0.987
   * - ss_cap_high, -40 C, 1.62 V
     - 0.175
     - 1.424 / 1.416
     - 1.0218 / 1.0125
     - 1.0032
     - 0.026
     - 0.697
     - 23.9
     - 362
     - -0.32
     - 0.001
     - 0.207
     - 0.857 to 0.942
   * - ss_cap_high, -40 C, 1.8 V
     - 0.175
     - 1.425 / 1.415
     - 1.0216 / 1.0143
     - 1.0039
     - 0.026
     - 0.694
     - 23.9
     - 362
     - -0.11
     - 0.001
     - 0.000
     - 0.856 to 0.943
   * - ss_cap_high, -40 C, 1.98 V
     - 0.175
     - 1.423 / 1.413
     - 1.0217 / 1.0139
     - 1.0038
     - 0.026
     - 0.694
     - 23.9
     - 362
     - -0.08
     - 0.001
     - 0.000
     - 0.856 to 0.943
   * - ss_cap_high, 27 C, 1.62 V
     - 0.147
     - 1.345 / 1.340
     - 1.0196 / 1.0097
     - 1.0041
     - 0.023
     - 0.675
     - 22.3
     - 477
     - -0.12
     - 0.024
     - 0.002
     - 0.842 to 0.958
   * - ss_cap_high, 27 C, 1.8 V
     - 0.147
     - 1.344 / 1.339
     - 1.0176 / 1.0116
     - 1.0030
     - 0.023
     - 0.675
     - 23.6
     - 477
     - -0.12
     - 0.025
     - 0.000
     - 0.841 to 0.958
   * - ss_cap_high, 27 C, 1.98 V
     - 0.147
     - 1.344 / 1.338
     - 1.0176 / 1.0115
     - 1.0030
     - 0.023
     - 0.675
     - 23.6
     - 477
     - -0.10
     - 0.026
     - 0.000
     - 0.841 to 0.958
   * - ss_cap_high, 125 C, 1.62 V
     - 0.119
     - 1.270 / 1.265
     - 1.0141 / 1.0089
     - 1.0026
     - 0.021
     - 0.673
     - 23.6
     - 579
     - -0.22
     - 0.421
     - 0.001
     - 0.828 to 0.972
   * - ss_cap_high, 125 C, 1.8 V
     - 0.119
     - 1.269 / 1.265
     - 1.0144 / 1.0089
     - 1.0027
     - 0.021
     - 0.673
     - 23.6
     - 579
     - -0.20
     - 0.427
     - 0.000
     - 0.828 to 0.972
   * - ss_cap_high, 125 C, 1.98 V
     - 0.118
     - 1.269 / 1.264
     - 1.0142 / 1.0087
     - 1.0027
     - 0.021
     - 0.673
     - 23.6
     - 579
     - -0.18
     - 0.432
     - 0.000
     - 0.828 to 0.972
   * - sf_cap_high, -40 C, 1.62 V
     - 0.185
     - 1.453 / 1.442
     - 1.0245 / 1.0141
     - 1.0052
     - 0.028
     - 0.715
     - 22.7
     - 308
     - -0.27
     - 0.006
     - 0.010
     - 0.863 to 0.936
   * - sf_cap_high, -40 C, 1.8 V
     - 0.184
     - 1.452 / 1.440
     - 1.0227 / 1.0158
     - 1.0034
     - 0.027
     - 0.712
     - 23.5
     - 308
     - -0.09
     - 0.006
     - 0.000
     - 0.863 to 0.936
   * - sf_cap_high, -40 C, 1.98 V
     - 0.184
     - 1.450 / 1.438
     - 1.0224 / 1.0157
     - 1.0033
     - 0.027
     - 0.712
     - 23.9
     - 308
     - -0.07
     - 0.006
     - 0.000
     - 0.863 to 0.936
   * - sf_cap_high, 27 C, 1.62 V
     - 0.149
     - 1.350 / 1.343
     - 1.0182 / 1.0119
     - 1.0033
     - 0.024
     - 0.683
     - 24.0
     - 461
     - -0.14
     - 0.126
     - 0.001
     - 0.847 to 0.953
   * - sf_cap_high, 27 C, 1.8 V
     - 0.149
     - 1.349 / 1.342
     - 1.0181 / 1.0119
     - 1.0032
     - 0.024
     - 0.683
     - 24.0
     - 461
     - -0.12
     - 0.128
     - 0.000
     - 0.846 to 0.953
   * - sf_cap_high, 27 C, 1.98 V
     - 0.148
     - 1.348 / 1.341
     - 1.0178 / 1.0119
     - 1.0029
     - 0.024
     - 0.683
     - 24.0
     - 461
     - -0.10
     - 0.130
     - 0.000
     - 0.846 to 0.953
   * - sf_cap_high, 125 C, 1.62 V
     - 0.120
     - 1.273 / 1.265
     - 1.0143 / 1.0090
     - 1.0027
     - 0.021
     - 0.675
     - 23.6
     - 592
     - -0.32
     - 1.338
     - 0.001
     - 0.832 to 0.971
   * - sf_cap_high, 125 C, 1.8 V
     - 0.120
     - 1.273 / 1.265
     - 1.0142 / 1.0088
     - 1.0025
     - 0.021
     - 0.675
     - 23.6
     - 592
     - -0.30
     - 1.354
     - 0.001
     - 0.832 to 0.970
   * - sf_cap_high, 125 C, 1.98 V
     - 0.120
     - 1.272 / 1.264
     - 1.0143 / 1.0090
     - 1.0026
     - 0.021
     - 0.675
     - 23.6
     - 592
     - -0.29
     - 1.370
     - 0.000
     - 0.831 to 0.970
   * - ff_cap_low, -40 C, 1.62 V
     - 0.203
     - 1.510 / 1.498
     - 1.0228 / 1.0180
     - 1.0032
     - 0.019
     - 0.624
     - 23.4
     - 549
     - -0.15
     - 0.008
     - 0.003
     - 0.834 to 0.965
   * - ff_cap_low, -40 C, 1.8 V
     - 0.203
     - 1.508 / 1.495
     - 1.0229 / 1.0174
     - 1.0026
     - 0.019
     - 0.623
     - 23.4
     - 549
     - -0.13
     - 0.009
     - 0.000
     - 0.833 to 0.965
   * - ff_cap_low, -40 C, 1.98 V
     - 0.202
     - 1.506 / 1.492
     - 1.0227 / 1.0172
     - 1.0026
     - 0.019
     - 0.623
     - 23.4
     - 549
     - -0.10
     - 0.009
     - 0.000
     - 0.833 to 0.965
   * - ff_cap_low, 27 C, 1.62 V
     - 0.175
     - 1.425 / 1.417
     - 1.0191 / 1.0148
     - 1.0021
     - 0.018
     - 0.613
     - 23.8
     - 663
     - -0.23
     - 0.171
     - 0.000
     - 0.814 to 0.986
   * - ff_cap_low, 27 C, 1.8 V
     - 0.175
     - 1.423 / 1.415
     - 1.0192 / 1.0150
     - 1.0022
     - 0.018
     - 0.614
     - 23.4
     - 663
     - -0.20
     - 0.174
     - 0.000
     - 0.814 to 0.986
   * - ff_cap_low, 27 C, 1.98 V
     - 0.174
     - 1.422 / 1.414
     - 1.0192 / 1.0148
     - 1.0021
     - 0.018
     - 0.614
     - 23.4
     - 663
     - -0.18
     - 0.178
     - 0.000
     - 0.813 to 0.986
   * - ff_cap_low, 125 C, 1.62 V
     - 0.148
     - 1.348 / 1.338
     - 1.0160 / 1.0122
     - 1.0019
     - 0.017
     - 0.614
     - 22.5
     - 753
     - -0.55
     - 1.714
     - 0.001
     - 0.799 to 1.006
   * - ff_cap_low, 125 C, 1.8 V
     - 0.148
     - 1.348 / 1.338
     - 1.0160 / 1.0122
     - 1.0018
     - 0.017
     - 0.614
     - 23.4
     - 753
     - -0.53
     - 1.736
     - 0.000
     - 0.799 to 1.006
   * - ff_cap_low, 125 C, 1.98 V
     - 0.148
     - 1.347 / 1.337
     - 1.0159 / 1.0122
     - 1.0018
     - 0.017
     - 0.614
     - 22.5
     - 753
     - -0.52
     - 1.760
     - 0.000
     - 0.799 to 1.005
   * - fs_cap_low, -40 C, 1.62 V
     - 0.204
     - 1.512 / 1.502
     - 1.0231 / 1.0165
     - 1.0023
     - 0.019
     - 0.614
     - 23.4
     - 572
     - -0.11
     - 0.001
     - 0.004
     - 0.825 to 0.975
   * - fs_cap_low, -40 C, 1.8 V
     - 0.203
     - 1.511 / 1.500
     - 1.0231 / 1.0168
     - 1.0031
     - 0.019
     - 0.614
     - 22.3
     - 572
     - -0.15
     - 0.002
     - 0.000
     - 0.824 to 0.975
   * - fs_cap_low, -40 C, 1.98 V
     - 0.203
     - 1.509 / 1.497
     - 1.0230 / 1.0168
     - 1.0030
     - 0.019
     - 0.614
     - 23.8
     - 572
     - -0.11
     - 0.001
     - 0.000
     - 0.824 to 0.974
   * - fs_cap_low, 27 C, 1.62 V
     - 0.177
     - 1.431 / 1.424
     - 1.0199 / 1.0145
     - 1.0027
     - 0.018
     - 0.609
     - 23.5
     - 655
     - -0.22
     - 0.035
     - 0.000
     - 0.807 to 0.993
   * - fs_cap_low, 27 C, 1.8 V
     - 0.177
     - 1.429 / 1.423
     - 1.0197 / 1.0146
     - 1.0027
     - 0.018
     - 0.610
     - 23.8
     - 655
     - -0.20
     - 0.036
     - 0.000
     - 0.807 to 0.992
   * - fs_cap_low, 27 C, 1.98 V
     - 0.176
     - 1.428 / 1.421
     - 1.0197 / 1.0146
     - 1.0025
     - 0.018
     - 0.610
     - 23.8
     - 655
     - -0.17
     - 0.036
     - 0.000
     - 0.807 to 0.992
   * - fs_cap_low, 125 C, 1.62 V
     - 0.148
     - 1.346 / 1.340
     - 1.0162 / 1.0121
     - 1.0020
     - 0.018
     - 0.614
     - 23.5
     - 725
     - -0.41
     - 0.546
     - 0.000
     - 0.795 to 1.008
   * - fs_cap_low, 125 C, 1.8 V
     - 0.147
     - 1.346 / 1.340
     - 1.0163 / 1.0119
     - 1.0021
     - 0.018
     - 0.614
     - 23.5
     - 725
     - -0.39
     - 0.554
     - 0.000
     - 0.795 to 1.008
   * - fs_cap_low, 125 C, 1.98 V
     - 0.147
     - 1.345 / 1.339
     - 1.0162 / 1.0119
     - 1.0021
     - 0.018
     - 0.614
     - 23.5
     - 725
     - -0.37
     - 0.563
     - 0.000
     - 0.795 to 1.007
   * - fs_cap_high, -40 C, 1.62 V (crossing)
     - 0.163
     - 1.388 / 1.382
     - 1.0189 / 1.0129
     - 1.0022
     - 0.019
     - 0.639
     - 23.4
     - 572
     - -0.05
     - 0.001
     - 0.005
     - 0.840 to 0.960
   * - fs_cap_high, -40 C, 1.8 V (crossing)
     - 0.162
     - 1.387 / 1.381
     - 1.0190 / 1.0128
     - 1.0031
     - 0.019
     - 0.639
     - 22.3
     - 572
     - -0.12
     - 0.001
     - 0.000
     - 0.840 to 0.959
   * - fs_cap_high, -40 C, 1.98 V (crossing)
     - 0.162
     - 1.386 / 1.380
     - 1.0190 / 1.0128
     - 1.0030
     - 0.019
     - 0.639
     - 23.8
     - 572
     - -0.09
     - 0.001
     - 0.000
     - 0.839 to 0.959
   * - fs_cap_high, 27 C, 1.62 V (crossing)
     - 0.141
     - 1.329 / 1.325
     - 1.0162 / 1.0111
     - 1.0026
     - 0.018
     - 0.634
     - 23.5
     - 655
     - -0.16
     - 0.020
     - 0.000
     - 0.826 to 0.974
   * - fs_cap_high, 27 C, 1.8 V (crossing)
     - 0.141
     - 1.328 / 1.324
     - 1.0162 / 1.0110
     - 1.0027
     - 0.018
     - 0.634
     - 23.8
     - 655
     - -0.15
     - 0.020
     - 0.000
     - 0.826 to 0.973
   * - fs_cap_high, 27 C, 1.98 V (crossing)
     - 0.141
     - 1.327 / 1.323
     - 1.0162 / 1.0112
     - 1.0025
     - 0.018
     - 0.634
     - 23.8
     - 655
     - -0.13
     - 0.020
     - 0.000
     - 0.826 to 0.973
   * - fs_cap_high, 125 C, 1.62 V (crossing)
     - 0.117
     - 1.266 / 1.263
     - 1.0133 / 1.0092
     - 1.0020
     - 0.018
     - 0.640
     - 23.5
     - 725
     - -0.29
     - 0.343
     - 0.000
     - 0.816 to 0.985
   * - fs_cap_high, 125 C, 1.8 V (crossing)
     - 0.117
     - 1.266 / 1.262
     - 1.0134 / 1.0091
     - 1.0021
     - 0.018
     - 0.640
     - 23.5
     - 725
     - -0.27
     - 0.347
     - 0.000
     - 0.816 to 0.985
   * - fs_cap_high, 125 C, 1.98 V (crossing)
     - 0.117
     - 1.265 / 1.262
     - 1.0133 / 1.0091
     - 1.0021
     - 0.018
     - 0.640
     - 23.5
     - 725
     - -0.26
     - 0.351
     - 0.000
     - 0.816 to 0.985
   * - sf_cap_low, -40 C, 1.62 V (crossing)
     - 0.231
     - 1.601 / 1.581
     - 1.0294 / 1.0193
     - 1.0053
     - 0.027
     - 0.681
     - 22.7
     - 308
     - -0.30
     - 0.010
     - 0.008
     - 0.854 to 0.945
   * - sf_cap_low, -40 C, 1.8 V (crossing)
     - 0.230
     - 1.599 / 1.578
     - 1.0276 / 1.0206
     - 1.0034
     - 0.027
     - 0.678
     - 23.5
     - 308
     - -0.12
     - 0.010
     - 0.000
     - 0.853 to 0.945
   * - sf_cap_low, -40 C, 1.98 V (crossing)
     - 0.229
     - 1.595 / 1.573
     - 1.0273 / 1.0204
     - 1.0033
     - 0.027
     - 0.678
     - 23.9
     - 308
     - -0.08
     - 0.010
     - 0.000
     - 0.853 to 0.945
   * - sf_cap_low, 27 C, 1.62 V (crossing)
     - 0.187
     - 1.460 / 1.449
     - 1.0220 / 1.0157
     - 1.0033
     - 0.024
     - 0.652
     - 24.0
     - 461
     - -0.18
     - 0.193
     - 0.001
     - 0.833 to 0.967
   * - sf_cap_low, 27 C, 1.8 V (crossing)
     - 0.186
     - 1.458 / 1.447
     - 1.0219 / 1.0156
     - 1.0032
     - 0.024
     - 0.651
     - 24.0
     - 461
     - -0.15
     - 0.197
     - 0.000
     - 0.833 to 0.966
   * - sf_cap_low, 27 C, 1.98 V (crossing)
     - 0.186
     - 1.457 / 1.445
     - 1.0216 / 1.0156
     - 1.0029
     - 0.023
     - 0.651
     - 24.0
     - 461
     - -0.13
     - 0.202
     - 0.000
     - 0.832 to 0.966
   * - sf_cap_low, 125 C, 1.62 V (crossing)
     - 0.151
     - 1.357 / 1.344
     - 1.0173 / 1.0119
     - 1.0027
     - 0.021
     - 0.643
     - 23.6
     - 592
     - -0.45
     - 1.943
     - 0.001
     - 0.815 to 0.989
   * - sf_cap_low, 125 C, 1.8 V (crossing)
     - 0.151
     - 1.356 / 1.343
     - 1.0173 / 1.0118
     - 1.0025
     - 0.021
     - 0.643
     - 23.6
     - 592
     - -0.43
     - 1.973
     - 0.001
     - 0.814 to 0.989
   * - sf_cap_low, 125 C, 1.98 V (crossing)
     - 0.151
     - 1.356 / 1.343
     - 1.0172 / 1.0119
     - 1.0026
     - 0.021
     - 0.643
     - 23.6
     - 592
     - -0.41
     - 2.001
     - 0.000
     - 0.814 to 0.989
   * - ss_cap_low, -40 C, 1.62 V (crossing)
     - 0.219
     - 1.561 / 1.547
     - 1.0261 / 1.0172
     - 1.0034
     - 0.026
     - 0.665
     - 23.9
     - 362
     - -0.28
     - 0.001
     - 0.093
     - 0.846 to 0.953
   * - ss_cap_low, -40 C, 1.8 V (crossing)
     - 0.219
     - 1.562 / 1.545
     - 1.0262 / 1.0187
     - 1.0039
     - 0.026
     - 0.662
     - 23.9
     - 362
     - -0.13
     - 0.002
     - 0.000
     - 0.845 to 0.954
   * - ss_cap_low, -40 C, 1.98 V (crossing)
     - 0.218
     - 1.559 / 1.542
     - 1.0263 / 1.0184
     - 1.0038
     - 0.026
     - 0.662
     - 23.9
     - 362
     - -0.10
     - 0.001
     - 0.000
     - 0.845 to 0.953
   * - ff_cap_high, 125 C, 1.62 V (crossing)
     - 0.118
     - 1.267 / 1.261
     - 1.0131 / 1.0093
     - 1.0019
     - 0.017
     - 0.640
     - 22.5
     - 753
     - -0.38
     - 1.119
     - 0.001
     - 0.820 to 0.984
