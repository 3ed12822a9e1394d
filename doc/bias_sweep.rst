Bias currents
=============

The column sink (XMsink in column_load) mirrors the 5 uA of the sink diode in the bias cell (XMdn), which is drawn the same as the sink and fed from VBP through XMsrc. Each follower source (XMcr1 to XMcr4 on OUTR, XMcs1 to XMcs4 on OUTS, four fingers a side) mirrors the 10 uA VBP leg, set by the 5 uA bench current, through the PMOS diode XMdp, which has half the width of a side, for 20 uA a side. Each current is swept on its own by scaling the width of its devices from 0.25 to 4 times the drawn width while the diode stays as drawn, so the current follows the width. The drain and source areas and perimeters scale with the width, and every other device is as drawn in the schematics.

The noise figures come from the same model as the follower size (doc/noise_sweep.rst): the typical corner (1.8 V, 27 C) with the models and simulator options that signoff uses, on the schematics of every block. They are estimates from .noise at the readout operating point, because ngspice has no periodic noise analysis. The conversion gain moves far less than the output noise with either current, so the output noise is the criterion here, and the noise in electrons is given beside it. W is the width of the sink or of one source finger.

The currents come from an .op of the whole column at the reset level, with FD held at the model's reset level, SEL on, both holds closed onto the column and the trim at code 16. The supply current is the current from VDD with the 5 uA bias input included. The drivers are left out, because they draw no static current. The source current is the mean of the two sides. The column and buffer poles are those that the model fits to the thermal spectra, and they set the settling of the column line and of the 1 pF loads. COL at mid-swing is the column at the signal sample with FD 0.1 V below its reset level. VDD - OUTR is the drop across the reference side's source at the reset level, the least that either source is left.

Column sink
-----------

.. list-table::
   :header-rows: 1

   * - width scale
     - W (um)
     - sink (uA)
     - source (uA)
     - supply (uA)
     - output (uV rms)
     - input (e- rms)
     - pixel thermal
     - pixel flicker
     - column bias
     - hold kT/C
     - follower thermal
     - trim bias
     - column pole (MHz)
     - buffer pole (MHz)
     - COL at reset (V)
     - COL at mid-swing (V)
     - VDD - OUTR (V)
     - note
   * - 0.25
     - 4
     - 1.14
     - 20.6
     - 65.0
     - 221.5
     - 2.53
     - 115
     - 51
     - 80
     - 120
     - 105
     - 36
     - 1.00
     - 27.2
     - 0.647
     - 0.563
     - 0.831
     - lowest output
   * - 0.35
     - 5.6
     - 1.70
     - 20.6
     - 65.6
     - 233.6
     - 2.67
     - 121
     - 53
     - 102
     - 120
     - 105
     - 36
     - 1.33
     - 27.2
     - 0.621
     - 0.535
     - 0.858
     -
   * - 0.5
     - 8
     - 2.56
     - 20.6
     - 66.5
     - 251.2
     - 2.89
     - 127
     - 56
     - 131
     - 120
     - 105
     - 36
     - 1.72
     - 27.1
     - 0.589
     - 0.502
     - 0.890
     -
   * - 0.7
     - 11.2
     - 3.59
     - 20.6
     - 67.5
     - 274.2
     - 3.17
     - 133
     - 59
     - 165
     - 120
     - 105
     - 36
     - 2.10
     - 27.1
     - 0.558
     - 0.472
     - 0.920
     -
   * - 1
     - 16
     - 5.13
     - 20.7
     - 69.1
     - 310.1
     - 3.61
     - 142
     - 65
     - 212
     - 120
     - 105
     - 36
     - 2.54
     - 27.0
     - 0.521
     - 0.434
     - 0.955
     - drawn
   * - 1.4
     - 22.4
     - 7.17
     - 20.7
     - 71.1
     - 357.9
     - 4.21
     - 151
     - 73
     - 271
     - 120
     - 105
     - 36
     - 2.95
     - 27.0
     - 0.480
     - 0.394
     - 0.995
     -
   * - 2
     - 32
     - 10.20
     - 20.7
     - 74.2
     - 430.2
     - 5.11
     - 164
     - 84
     - 353
     - 119
     - 105
     - 36
     - 3.40
     - 27.0
     - 0.429
     - 0.344
     - 1.043
     -
   * - 2.8
     - 44.8
     - 14.20
     - 20.7
     - 78.2
     - 521.9
     - 6.30
     - 178
     - 99
     - 452
     - 119
     - 105
     - 36
     - 3.81
     - 27.0
     - 0.372
     - 0.288
     - 1.098
     -
   * - 4
     - 64
     - 20.10
     - 20.7
     - 84.1
     - 645.2
     - 7.97
     - 194
     - 118
     - 582
     - 119
     - 105
     - 36
     - 4.18
     - 26.9
     - 0.300
     - 0.217
     - 1.166
     -

The output noise is lowest at 0.25 times the drawn width (1.14 uA), at the low end of the range, so the minimum does not lie inside the range. It reads 221.5 uV rms there against 310.1 uV rms at the drawn 5.13 uA, where the column draws 69.1 uA from the supply.

The lowest noise is not drawn because of settling. The settling bench with XMsink scaled as in the sweep reads 4.21 mV at tt, 5.25 mV at ss and 4.18 mV at ff at 0.25 times the drawn width, against the specification's 1 mV. It reads 0.265, 0.432 and 0.212 mV at 0.5 times, 0.059, 0.127 and 0.097 mV at 0.7 times, and 0.030, 0.028 and 0.065 mV as drawn (``signoff sim signoff/locds.toml settling --corner tt``, and the same at ss and ff). The error rises by about an order of magnitude between half and a quarter of the drawn current, and half the current leaves less than half of the 1 mV at ss, so the sink is drawn with a factor of two in hand over the half-width point. The readout noise as drawn is inside the specification's 600 uV and the 400 uV stretch goal, so the lower noise of a smaller sink is not needed. The column pole in the model falls from 2.54 MHz as drawn to 1.00 MHz at 0.25 times. Larger currents raise the noise and lower the column, to 0.217 V at mid-swing at 4 times against 0.434 V as drawn, while the drawn column at full swing at ss is only 6 mV above the 0.12 V that the sink needs (doc/noise_sweep.rst).

Follower sources
----------------

.. list-table::
   :header-rows: 1

   * - width scale
     - W (um)
     - sink (uA)
     - source (uA)
     - supply (uA)
     - output (uV rms)
     - input (e- rms)
     - pixel thermal
     - pixel flicker
     - column bias
     - hold kT/C
     - follower thermal
     - trim bias
     - column pole (MHz)
     - buffer pole (MHz)
     - COL at reset (V)
     - COL at mid-swing (V)
     - VDD - OUTR (V)
     - note
   * - 0.25
     - 2.5
     - 5.13
     - 6.9
     - 41.5
     - 315.1
     - 3.67
     - 142
     - 65
     - 213
     - 120
     - 105
     - 64
     - 2.54
     - 8.7
     - 0.521
     - 0.434
     - 1.020
     -
   * - 0.35
     - 3.5
     - 5.13
     - 8.7
     - 45.2
     - 313.1
     - 3.64
     - 142
     - 65
     - 213
     - 120
     - 104
     - 55
     - 2.54
     - 11.5
     - 0.521
     - 0.434
     - 1.005
     -
   * - 0.5
     - 5
     - 5.13
     - 11.3
     - 50.4
     - 311.5
     - 3.63
     - 142
     - 65
     - 213
     - 120
     - 103
     - 48
     - 2.54
     - 15.1
     - 0.521
     - 0.434
     - 0.990
     -
   * - 0.7
     - 7
     - 5.13
     - 14.8
     - 57.4
     - 310.9
     - 3.62
     - 142
     - 65
     - 213
     - 120
     - 104
     - 42
     - 2.54
     - 19.8
     - 0.521
     - 0.434
     - 0.975
     -
   * - 1
     - 10
     - 5.13
     - 20.7
     - 69.1
     - 310.1
     - 3.61
     - 142
     - 65
     - 212
     - 120
     - 105
     - 36
     - 2.54
     - 27.0
     - 0.521
     - 0.434
     - 0.955
     - drawn
   * - 1.4
     - 14
     - 5.13
     - 28.4
     - 84.6
     - 309.9
     - 3.61
     - 142
     - 65
     - 212
     - 120
     - 106
     - 31
     - 2.54
     - 36.1
     - 0.521
     - 0.434
     - 0.937
     - lowest output
   * - 2
     - 20
     - 5.13
     - 40.1
     - 108.0
     - 310.1
     - 3.62
     - 142
     - 65
     - 212
     - 120
     - 108
     - 27
     - 2.54
     - 48.9
     - 0.521
     - 0.434
     - 0.916
     -
   * - 2.8
     - 28
     - 5.13
     - 55.7
     - 139.1
     - 310.7
     - 3.62
     - 142
     - 65
     - 212
     - 120
     - 110
     - 23
     - 2.54
     - 64.2
     - 0.521
     - 0.434
     - 0.896
     - above 120 uA
   * - 4
     - 40
     - 5.13
     - 79.0
     - 185.8
     - 311.5
     - 3.63
     - 142
     - 65
     - 212
     - 120
     - 113
     - 20
     - 2.54
     - 84.5
     - 0.521
     - 0.434
     - 0.873
     - above 120 uA

The output noise is lowest at 1.4 times the drawn width (28.43 uA), inside the range. It reads 309.9 uV rms there against 310.1 uV rms at the drawn 20.65 uA, where the column draws 69.1 uA from the supply.

Over the whole range the output noise moves by 1.7 %. The follower thermal share moves only from 105 to 113 uV, and the trim bias share falls from 64 to 20 uV as the source current rises. The lowest point would lower the noise by 0.23 uV rms (0.1 %) for 15.6 uA more supply current, so the sources are drawn at the smaller current. From 2.8 times the drawn width the column draws more than the specification's 120 uA at tt.

This page is written by ``model/sweep.py``, which also writes its figures to ``doc/sweep.csv``. ``make sweep`` reruns it from the project root.
