Bias currents
=============

The column sink (XMsink in column_load) mirrors the 5 uA bench current through the NMOS diode of the bias cell (XMdn), which is drawn the same as the sink. Each follower source (XMcr1 to XMcr4 on OUTR, XMcs1 to XMcs4 on OUTS, four fingers a side) mirrors the 10 uA VBP leg through the PMOS diode XMdp, which has half the width of a side, for 20 uA a side. Each current is swept on its own by scaling the width of its devices from 0.25 to 4 times the drawn width while the diode stays as drawn, so the current follows the width. The drain and source areas and perimeters scale with the width, and every other device is as drawn in the schematics.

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
     - 1.10
     - 20.6
     - 59.8
     - 212.1
     - 2.42
     - 115
     - 50
     - 48
     - 121
     - 105
     - 36
     - 0.98
     - 27.1
     - 0.650
     - 0.565
     - 0.829
     - lowest output
   * - 0.35
     - 5.6
     - 1.64
     - 20.6
     - 60.4
     - 218.9
     - 2.51
     - 121
     - 52
     - 61
     - 121
     - 105
     - 36
     - 1.30
     - 27.1
     - 0.623
     - 0.537
     - 0.856
     -
   * - 0.5
     - 8
     - 2.47
     - 20.6
     - 61.2
     - 228.1
     - 2.62
     - 126
     - 55
     - 78
     - 121
     - 105
     - 36
     - 1.69
     - 27.0
     - 0.592
     - 0.505
     - 0.887
     -
   * - 0.7
     - 11.2
     - 3.47
     - 20.6
     - 62.2
     - 239.8
     - 2.77
     - 133
     - 59
     - 98
     - 120
     - 105
     - 36
     - 2.07
     - 27.0
     - 0.561
     - 0.475
     - 0.916
     -
   * - 1
     - 16
     - 4.96
     - 20.6
     - 63.7
     - 258.1
     - 3.01
     - 141
     - 64
     - 125
     - 120
     - 105
     - 36
     - 2.50
     - 27.0
     - 0.525
     - 0.438
     - 0.952
     - drawn
   * - 1.4
     - 22.4
     - 6.93
     - 20.7
     - 65.7
     - 282.6
     - 3.32
     - 150
     - 72
     - 159
     - 120
     - 105
     - 36
     - 2.91
     - 26.9
     - 0.484
     - 0.399
     - 0.990
     -
   * - 2
     - 32
     - 9.86
     - 20.7
     - 68.7
     - 320.7
     - 3.81
     - 163
     - 83
     - 207
     - 120
     - 105
     - 36
     - 3.36
     - 26.9
     - 0.435
     - 0.349
     - 1.038
     -
   * - 2.8
     - 44.8
     - 13.73
     - 20.7
     - 72.6
     - 369.7
     - 4.45
     - 176
     - 97
     - 264
     - 120
     - 105
     - 36
     - 3.76
     - 26.9
     - 0.379
     - 0.294
     - 1.091
     -
   * - 4
     - 64
     - 19.44
     - 20.7
     - 78.3
     - 436.5
     - 5.38
     - 192
     - 116
     - 337
     - 119
     - 105
     - 36
     - 4.13
     - 26.9
     - 0.308
     - 0.225
     - 1.159
     -

The output noise is lowest at 0.25 times the drawn width (1.10 uA), at the low end of the range, so the minimum does not lie inside the range. It reads 212.1 uV rms there against 258.1 uV rms at the drawn 4.96 uA, where the column draws 63.7 uA from the supply.

The lowest noise is not drawn because of settling. The settling bench with XMsink scaled as in the sweep reads 4.96 mV at tt, 4.80 mV at ss and 6.17 mV at ff at 0.25 times the drawn width, against the specification's 1 mV. It reads 0.083, 0.133 and 0.062 mV at 0.5 times, 0.021, 0.010 and 0.037 mV at 0.7 times, and 0.009, 0.010 and 0.034 mV as drawn (``signoff sim signoff/locds.toml settling --corner tt``, and the same at ss and ff). The error rises by about two orders of magnitude between half and a quarter of the drawn current, so the sink is drawn with a factor of two in hand over the half-width point. The readout noise as drawn is well inside the specification's 600 uV and the 400 uV stretch goal, so the lower noise of a smaller sink is not needed. The column pole in the model falls from 2.50 MHz as drawn to 0.98 MHz at 0.25 times. Larger currents raise the noise and lower the column, to 0.225 V at mid-swing at 4 times against 0.438 V as drawn, while the drawn column at full swing at ss is only 6 mV above the 0.12 V that the sink needs (doc/noise_sweep.rst).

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
     - 4.96
     - 6.9
     - 36.1
     - 263.9
     - 3.07
     - 141
     - 64
     - 126
     - 121
     - 105
     - 64
     - 2.50
     - 8.7
     - 0.525
     - 0.438
     - 1.016
     -
   * - 0.35
     - 3.5
     - 4.96
     - 8.7
     - 39.9
     - 261.5
     - 3.04
     - 141
     - 64
     - 125
     - 121
     - 104
     - 56
     - 2.50
     - 11.4
     - 0.525
     - 0.438
     - 1.002
     -
   * - 0.5
     - 5
     - 4.96
     - 11.3
     - 45.1
     - 259.7
     - 3.02
     - 141
     - 64
     - 125
     - 120
     - 104
     - 48
     - 2.50
     - 15.1
     - 0.525
     - 0.438
     - 0.986
     -
   * - 0.7
     - 7
     - 4.96
     - 14.8
     - 52.1
     - 258.9
     - 3.01
     - 141
     - 64
     - 125
     - 120
     - 105
     - 42
     - 2.50
     - 19.8
     - 0.525
     - 0.438
     - 0.971
     -
   * - 1
     - 10
     - 4.96
     - 20.6
     - 63.7
     - 258.1
     - 3.01
     - 141
     - 64
     - 125
     - 120
     - 105
     - 36
     - 2.50
     - 27.0
     - 0.525
     - 0.438
     - 0.952
     - drawn
   * - 1.4
     - 14
     - 4.96
     - 28.4
     - 79.3
     - 257.8
     - 3.00
     - 141
     - 64
     - 125
     - 120
     - 106
     - 31
     - 2.50
     - 36.0
     - 0.525
     - 0.438
     - 0.933
     - lowest output
   * - 2
     - 20
     - 4.96
     - 40.1
     - 102.6
     - 258.1
     - 3.01
     - 141
     - 64
     - 125
     - 120
     - 108
     - 27
     - 2.50
     - 48.7
     - 0.525
     - 0.438
     - 0.912
     -
   * - 2.8
     - 28
     - 4.96
     - 55.7
     - 133.8
     - 258.8
     - 3.01
     - 141
     - 64
     - 125
     - 120
     - 111
     - 23
     - 2.50
     - 64.1
     - 0.525
     - 0.438
     - 0.892
     - above 120 uA
   * - 4
     - 40
     - 4.96
     - 79.0
     - 180.4
     - 259.8
     - 3.03
     - 141
     - 64
     - 125
     - 120
     - 113
     - 20
     - 2.50
     - 84.2
     - 0.525
     - 0.438
     - 0.869
     - above 120 uA

The output noise is lowest at 1.4 times the drawn width (28.43 uA), inside the range. It reads 257.8 uV rms there against 258.1 uV rms at the drawn 20.65 uA, where the column draws 63.7 uA from the supply.

Over the whole range the output noise moves by 2.3 %. The follower thermal share moves only from 105 to 113 uV, and the trim bias share falls from 64 to 20 uV as the source current rises. The lowest point would lower the noise by 0.25 uV rms (0.1 %) for 15.6 uA more supply current, so the sources are drawn at the smaller current. From 2.8 times the drawn width the column draws more than the specification's 120 uA at tt.

This page is written by ``model/sweep.py``, which also writes its figures to ``doc/sweep.csv``. ``make sweep`` reruns it from the project root.
