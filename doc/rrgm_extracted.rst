.. Written by python3 -m illrail.compare from two sign-off runs, do not edit

.. list-table:: tt
   :header-rows: 1

   * - Row
     - Conditions
     - Unit
     - Schematic
     - Extracted
     - Difference
   * - ``gm_variation``
     -
     - %
     - 5.288
     - 5.177
     - -0.1106
   * - ``gm_prediction``
     -
     - %
     - 2.072
     - 1.47
     - -0.6028
   * - ``slew_prediction``
     -
     - %
     - 2.061
     - 2.063
     - +0.0021
   * - ``psrr_10k``
     - vcm=0.5
     - dB
     - 100.3
     - 91.46
     - -8.837
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.7
     - 91.96
     - -8.74
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 98.37
     - 96.24
     - -2.132
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 81.65
     - 62.35
     - -19.3
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 81.43
     - 63.6
     - -17.83
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 90.57
     - 68.44
     - -22.13
   * - ``slew_variation``
     -
     - %
     - 1.589
     - 1.584
     - -0.0054
   * - ``reference_current``
     -
     - %
     - 0.7838
     - 0.7838
     - 0
   * - ``startup``
     - ramp=1e-06
     - %
     - 0.0826
     - 0.1037
     - +0.0211
   * - ``startup``
     - ramp=0.001
     - %
     - 0.0001
     - 0.0008
     - +0.0007
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0429
     - 0.0592
     - +0.0163
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0001
     - +0.0001

.. list-table:: tt_cold
   :header-rows: 1

   * - Row
     - Conditions
     - Unit
     - Schematic
     - Extracted
     - Difference
   * - ``gm_variation``
     -
     - %
     - 7.263
     - 7.172
     - -0.0914
   * - ``gm_prediction``
     -
     - %
     - 1.919
     - 1.336
     - -0.5831
   * - ``slew_prediction``
     -
     - %
     - 1.868
     - 1.874
     - +0.0057
   * - ``psrr_10k``
     - vcm=0.5
     - dB
     - 100.2
     - 91.35
     - -8.885
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 101
     - 92.12
     - -8.884
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 99.48
     - 96.85
     - -2.628
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 81.5
     - 62.16
     - -19.33
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 81.77
     - 63.71
     - -18.05
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 92.28
     - 68.69
     - -23.59
   * - ``slew_variation``
     -
     - %
     - 2.01
     - 2.01
     - -0.0003
   * - ``reference_current``
     -
     - %
     - 0.642
     - 0.642
     - 0
   * - ``startup``
     - ramp=1e-06
     - %
     - 0.0582
     - 0.0675
     - +0.0093
   * - ``startup``
     - ramp=0.001
     - %
     - 0
     - 0.0008
     - +0.0008
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0319
     - 0.0421
     - +0.0102
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0001
     - +0.0001

.. list-table:: tt_hot
   :header-rows: 1

   * - Row
     - Conditions
     - Unit
     - Schematic
     - Extracted
     - Difference
   * - ``gm_variation``
     -
     - %
     - 3.434
     - 3.303
     - -0.131
   * - ``gm_prediction``
     -
     - %
     - 2.373
     - 1.751
     - -0.6227
   * - ``slew_prediction``
     -
     - %
     - 2.299
     - 2.296
     - -0.0033
   * - ``psrr_10k``
     - vcm=0.5
     - dB
     - 100.1
     - 91.23
     - -8.846
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.2
     - 91.56
     - -8.638
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 96.73
     - 94.71
     - -2.025
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 81.42
     - 62.13
     - -19.28
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 80.83
     - 63.21
     - -17.62
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 86.21
     - 67.7
     - -18.51
   * - ``slew_variation``
     -
     - %
     - 1.307
     - 1.303
     - -0.0037
   * - ``reference_current``
     -
     - %
     - 0.7061
     - 0.7058
     - -0.0003
   * - ``startup``
     - ramp=1e-06
     - %
     - 0.113
     - 0.1481
     - +0.0351
   * - ``startup``
     - ramp=0.001
     - %
     - 0.0001
     - 0.0008
     - +0.0007
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0575
     - 0.0805
     - +0.023
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0002
     - +0.0002

.. list-table:: ss_cold
   :header-rows: 1

   * - Row
     - Conditions
     - Unit
     - Schematic
     - Extracted
     - Difference
   * - ``gm_variation``
     -
     - %
     - 7.407
     - 7.306
     - -0.1003
   * - ``gm_prediction``
     -
     - %
     - 1.752
     - 1.095
     - -0.6578
   * - ``slew_prediction``
     -
     - %
     - 1.566
     - 1.571
     - +0.0051
   * - ``psrr_10k``
     - vcm=0.5
     - dB
     - 99.61
     - 90.31
     - -9.303
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.3
     - 90.98
     - -9.294
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 99.27
     - 96.16
     - -3.114
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 80.71
     - 61.05
     - -19.66
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 80.38
     - 62.51
     - -17.87
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 91.95
     - 67.53
     - -24.41
   * - ``slew_variation``
     -
     - %
     - 2.114
     - 2.117
     - +0.0032
   * - ``reference_current``
     -
     - %
     - 0.8618
     - 0.8618
     - 0
   * - ``startup``
     - ramp=1e-06
     - %
     - 0.0919
     - 0.113
     - +0.0211
   * - ``startup``
     - ramp=0.001
     - %
     - 0.0002
     - 0.0009
     - +0.0007
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0539
     - 0.0763
     - +0.0224
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0002
     - +0.0002

.. list-table:: ss_hot
   :header-rows: 1

   * - Row
     - Conditions
     - Unit
     - Schematic
     - Extracted
     - Difference
   * - ``gm_variation``
     -
     - %
     - 3.632
     - 3.483
     - -0.1486
   * - ``gm_prediction``
     -
     - %
     - 2.246
     - 1.521
     - -0.7244
   * - ``slew_prediction``
     -
     - %
     - 2.001
     - 1.997
     - -0.0045
   * - ``psrr_10k``
     - vcm=0.5
     - dB
     - 99.48
     - 90.23
     - -9.247
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 99.54
     - 90.49
     - -9.054
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 96.74
     - 94.52
     - -2.22
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 80.69
     - 61.07
     - -19.62
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 79.65
     - 62.07
     - -17.59
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 86.89
     - 66.73
     - -20.16
   * - ``slew_variation``
     -
     - %
     - 1.327
     - 1.318
     - -0.0092
   * - ``reference_current``
     -
     - %
     - 0.8839
     - 0.8836
     - -0.0003
   * - ``startup``
     - ramp=1e-06
     - %
     - 0.1489
     - 0.2168
     - +0.0679
   * - ``startup``
     - ramp=0.001
     - %
     - 0
     - 0.0011
     - +0.0011
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0803
     - 0.1241
     - +0.0438
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0003
     - +0.0003

.. list-table:: ff_cold
   :header-rows: 1

   * - Row
     - Conditions
     - Unit
     - Schematic
     - Extracted
     - Difference
   * - ``gm_variation``
     -
     - %
     - 7.235
     - 6.994
     - -0.2411
   * - ``gm_prediction``
     -
     - %
     - 2.011
     - 1.518
     - -0.4929
   * - ``slew_prediction``
     -
     - %
     - 2.117
     - 2.123
     - +0.0062
   * - ``psrr_10k``
     - vcm=0.5
     - dB
     - 101
     - 92.62
     - -8.333
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 101.7
     - 93.41
     - -8.269
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 99.61
     - 97.53
     - -2.081
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 82.53
     - 63.59
     - -18.94
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 83.17
     - 65.2
     - -17.98
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 92.64
     - 70.17
     - -22.47
   * - ``slew_variation``
     -
     - %
     - 1.881
     - 1.878
     - -0.0029
   * - ``reference_current``
     -
     - %
     - 0.5163
     - 0.5163
     - 0
   * - ``startup``
     - ramp=1e-06
     - %
     - 0.0415
     - 0.0352
     - -0.0063
   * - ``startup``
     - ramp=0.001
     - %
     - 0.0001
     - 0.0007
     - +0.0006
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0199
     - 0.021
     - +0.0011
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0001
     - +0.0001

.. list-table:: ff_hot
   :header-rows: 1

   * - Row
     - Conditions
     - Unit
     - Schematic
     - Extracted
     - Difference
   * - ``gm_variation``
     -
     - %
     - 3.397
     - 3.339
     - -0.0577
   * - ``gm_prediction``
     -
     - %
     - 2.394
     - 1.889
     - -0.5056
   * - ``slew_prediction``
     -
     - %
     - 2.485
     - 2.483
     - -0.0021
   * - ``psrr_10k``
     - vcm=0.5
     - dB
     - 100.8
     - 92.43
     - -8.347
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.8
     - 92.74
     - -8.043
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 96.56
     - 94.68
     - -1.882
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 82.37
     - 63.5
     - -18.87
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 81.99
     - 64.62
     - -17.37
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 85.31
     - 68.82
     - -16.49
   * - ``slew_variation``
     -
     - %
     - 1.298
     - 1.308
     - +0.01
   * - ``reference_current``
     -
     - %
     - 0.6328
     - 0.6325
     - -0.0003
   * - ``startup``
     - ramp=1e-06
     - %
     - 0.078
     - 0.0956
     - +0.0176
   * - ``startup``
     - ramp=0.001
     - %
     - 0
     - 0.0006
     - +0.0006
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.039
     - 0.0501
     - +0.0111
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0001
     - +0.0001

Largest change of each row, relative to its schematic value:

* ``gm_variation`` changes most at ss_hot, by -0.1486 % (-4.092 % of the schematic value).
* ``gm_prediction`` changes most at ss_cold, by -0.6578 % (-37.54 % of the schematic value).
* ``slew_prediction`` changes most at ss_cold, by +0.0051 % (+0.3257 % of the schematic value).
* ``psrr_10k`` changes most at ss_cold vcm=0.5, by -9.303 dB (-9.339 % of the schematic value).
* ``psrr_100k`` changes most at ss_cold vcm=2.8, by -24.41 dB (-26.55 % of the schematic value).
* ``slew_variation`` changes most at ff_hot, by +0.01 % (+0.7707 % of the schematic value).
* ``reference_current`` changes most at ff_hot, by -0.0003 % (-0.04741 % of the schematic value).
* ``startup`` changes most at tt_cold ramp=0.001, by +0.0008 % (from zero on the schematic).
* ``startup_bias`` changes most at tt ramp=0.001, by +0.0001 % (from zero on the schematic).
