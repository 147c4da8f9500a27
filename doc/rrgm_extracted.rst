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
     - 5.178
     - -0.1103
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
     - 91.47
     - -8.833
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.7
     - 91.96
     - -8.738
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 98.37
     - 96.24
     - -2.135
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 81.65
     - 62.36
     - -19.29
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 81.43
     - 63.62
     - -17.81
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 90.57
     - 68.46
     - -22.11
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
     - 0.1036
     - +0.021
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
     - 0.0591
     - +0.0162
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
     - 91.36
     - -8.882
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 101
     - 92.13
     - -8.882
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 99.48
     - 96.85
     - -2.63
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 81.5
     - 62.18
     - -19.32
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 81.77
     - 63.73
     - -18.04
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 92.28
     - 68.71
     - -23.57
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
     - 0.0674
     - +0.0092
   * - ``startup``
     - ramp=0.001
     - %
     - 0
     - 0.0012
     - +0.0012
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0319
     - 0.042
     - +0.0101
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
     - -8.841
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.2
     - 91.56
     - -8.635
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 96.73
     - 94.71
     - -2.028
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 81.42
     - 62.15
     - -19.27
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 80.83
     - 63.23
     - -17.61
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 86.21
     - 67.72
     - -18.49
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
     - 0.1479
     - +0.0349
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
     - 0.0804
     - +0.0229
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
     - -9.299
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.3
     - 90.98
     - -9.291
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 99.27
     - 96.15
     - -3.116
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 80.71
     - 61.06
     - -19.64
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 80.38
     - 62.52
     - -17.86
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 91.95
     - 67.55
     - -24.4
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
     - 0.1128
     - +0.0209
   * - ``startup``
     - ramp=0.001
     - %
     - 0.0002
     - 0.001
     - +0.0008
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0539
     - 0.0762
     - +0.0223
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
     - 90.24
     - -9.242
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 99.54
     - 90.49
     - -9.05
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 96.74
     - 94.52
     - -2.222
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 80.69
     - 61.09
     - -19.61
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 79.65
     - 62.08
     - -17.57
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 86.89
     - 66.75
     - -20.15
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
     - 0.2165
     - +0.0676
   * - ``startup``
     - ramp=0.001
     - %
     - 0
     - 0.001
     - +0.001
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0803
     - 0.124
     - +0.0437
   * - ``startup_bias``
     - ramp=0.001
     - %
     - 0
     - 0.0002
     - +0.0002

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
     - 92.63
     - -8.33
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 101.7
     - 93.41
     - -8.267
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 99.61
     - 97.53
     - -2.084
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 82.53
     - 63.6
     - -18.92
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 83.17
     - 65.21
     - -17.97
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 92.64
     - 70.19
     - -22.46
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
     - 0.0006
     - +0.0005
   * - ``startup_bias``
     - ramp=1e-06
     - %
     - 0.0199
     - 0.0209
     - +0.001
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
     - -0.0578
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
     - -8.344
   * - ``psrr_10k``
     - vcm=1.65
     - dB
     - 100.8
     - 92.74
     - -8.041
   * - ``psrr_10k``
     - vcm=2.8
     - dB
     - 96.56
     - 94.67
     - -1.885
   * - ``psrr_100k``
     - vcm=0.5
     - dB
     - 82.37
     - 63.51
     - -18.86
   * - ``psrr_100k``
     - vcm=1.65
     - dB
     - 81.99
     - 64.64
     - -17.36
   * - ``psrr_100k``
     - vcm=2.8
     - dB
     - 85.31
     - 68.84
     - -16.48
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
     - 0.05
     - +0.011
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
* ``psrr_10k`` changes most at ss_cold vcm=0.5, by -9.299 dB (-9.335 % of the schematic value).
* ``psrr_100k`` changes most at ss_cold vcm=2.8, by -24.4 dB (-26.53 % of the schematic value).
* ``slew_variation`` changes most at ff_hot, by +0.01 % (+0.7707 % of the schematic value).
* ``reference_current`` changes most at ff_hot, by -0.0003 % (-0.04741 % of the schematic value).
* ``startup`` changes most at tt_cold ramp=0.001, by +0.0012 % (from zero on the schematic).
* ``startup_bias`` changes most at tt ramp=0.001, by +0.0001 % (from zero on the schematic).
