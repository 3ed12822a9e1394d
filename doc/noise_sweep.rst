Pixel follower size
===================

The pixel source follower (XMsf, nfet_01v8_lvt) is sized for the lowest readout noise referred to the sense node, which is the CDS output noise divided by the conversion gain from FD to the output, in electrons. The output noise alone is no criterion. It falls or stays flat as the follower widens, while the gate capacitance that the follower adds to the floating diffusion lowers the conversion gain much faster. Both figures are given for every size.

The tables give the noise model at the typical corner (1.8 V, 27 C) with the models and simulator options that signoff uses, on the schematics of every block, so the drawn size reads the same as ``signoff sim signoff/locds.toml model --corner tt --schematic``. The sign-off run simulates the extracted core instead, and its figure is in the datasheet. The follower's drain and source diffusions scale with its width, and every other device is as drawn in the schematics. The output noise is the estimate at the differential output OUTR - OUTS, and the shares are its main parts in uV rms. ngspice has no periodic noise analysis, so every figure is an estimate from .noise at the readout operating point and not a simulation of the sampled circuit.

Length
------

The length is swept at W = 0.42 um, the narrowest nfet_01v8_lvt in the kit, from 0.15 um, its shortest length, to 2 um.

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - input (e- rms)
     - output (uV rms)
     - pixel thermal
     - pixel flicker
     - column bias
     - hold kT/C
     - follower thermal
     - trim bias
     - C_FD (fF)
     - conversion (uV/e-)
     - COL at reset (V)
     - note
   * - 0.42
     - 0.15
     - 2.43
     - 221.9
     - 114
     - 36
     - 90
     - 120
     - 105
     - 36
     - 1.48
     - 91.4
     - 0.480
     - lowest input, lowest output
   * - 0.42
     - 0.18
     - 2.57
     - 227.7
     - 117
     - 42
     - 98
     - 120
     - 105
     - 36
     - 1.51
     - 88.5
     - 0.484
     -
   * - 0.42
     - 0.25
     - 2.76
     - 240.5
     - 128
     - 52
     - 110
     - 120
     - 105
     - 36
     - 1.52
     - 87.3
     - 0.499
     -
   * - 0.42
     - 0.35
     - 3.01
     - 258.1
     - 141
     - 64
     - 125
     - 120
     - 105
     - 36
     - 1.55
     - 85.9
     - 0.525
     - drawn
   * - 0.42
     - 0.5
     - 3.37
     - 282.9
     - 159
     - 80
     - 146
     - 120
     - 105
     - 36
     - 1.59
     - 84.0
     - 0.559
     -
   * - 0.42
     - 0.75
     - 3.97
     - 321.3
     - 185
     - 103
     - 177
     - 121
     - 105
     - 36
     - 1.65
     - 81.0
     - 0.602
     -
   * - 0.42
     - 1
     - 4.56
     - 356.1
     - 208
     - 122
     - 204
     - 121
     - 105
     - 36
     - 1.72
     - 78.0
     - 0.627
     -
   * - 0.42
     - 1.5
     - 6.00
     - 408.9
     - 241
     - 149
     - 245
     - 121
     - 105
     - 36
     - 1.95
     - 68.1
     - 0.598
     -
   * - 0.42
     - 2
     - 7.59
     - 452.0
     - 268
     - 169
     - 278
     - 120
     - 105
     - 36
     - 2.20
     - 59.5
     - 0.530
     -

Width
-----

The width is swept at the drawn length, L = 0.35 um. The result below gives the reason why the follower is not drawn at the length of the lowest noise.

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - input (e- rms)
     - output (uV rms)
     - pixel thermal
     - pixel flicker
     - column bias
     - hold kT/C
     - follower thermal
     - trim bias
     - C_FD (fF)
     - conversion (uV/e-)
     - COL at reset (V)
     - note
   * - 0.42
     - 0.35
     - 3.01
     - 258.1
     - 141
     - 64
     - 125
     - 120
     - 105
     - 36
     - 1.55
     - 85.9
     - 0.525
     - lowest input, drawn
   * - 0.5
     - 0.35
     - 3.04
     - 253.7
     - 139
     - 59
     - 121
     - 120
     - 105
     - 36
     - 1.60
     - 83.4
     - 0.544
     -
   * - 0.75
     - 0.35
     - 3.28
     - 249.1
     - 138
     - 51
     - 116
     - 121
     - 105
     - 36
     - 1.76
     - 76.0
     - 0.591
     -
   * - 1
     - 0.35
     - 3.56
     - 248.3
     - 139
     - 48
     - 114
     - 121
     - 105
     - 36
     - 1.93
     - 69.7
     - 0.622
     - lowest output
   * - 1.5
     - 0.35
     - 4.16
     - 248.6
     - 140
     - 46
     - 114
     - 121
     - 105
     - 36
     - 2.25
     - 59.7
     - 0.674
     -
   * - 2
     - 0.35
     - 4.78
     - 249.1
     - 141
     - 45
     - 114
     - 121
     - 105
     - 36
     - 2.57
     - 52.1
     - 0.702
     -
   * - 3
     - 0.35
     - 6.02
     - 249.7
     - 142
     - 44
     - 114
     - 121
     - 105
     - 36
     - 3.23
     - 41.5
     - 0.730
     -
   * - 4
     - 0.35
     - 7.30
     - 249.1
     - 142
     - 44
     - 114
     - 121
     - 105
     - 36
     - 3.91
     - 34.1
     - 0.740
     -
   * - 6
     - 0.35
     - 9.75
     - 248.4
     - 141
     - 43
     - 113
     - 121
     - 105
     - 36
     - 5.24
     - 25.5
     - 0.754
     -

Result
------

Over length the lowest noise in electrons lies at L = 0.15 um, the shortest length the kit models, so the optimum cannot lie inside the range. The output noise and C_FD both fall as the channel shortens.

The lowest point over length is not drawn. A shorter follower drops more gate-source voltage, and at ss (1.62 V, 0 C) with the flushed reset the column at full swing falls below 0.12 V, the level from which the 5 uA sink is saturated. With XMsf resized as in the sweep, the readout bench at ss reads the column at full swing at 0.070 V for L = 0.15 um, 0.104 V for L = 0.25 um and 0.126 V for L = 0.35 um, and the linearity bench at ss reads 2.02 %, 1.02 % and 0.78 % against the specification's 1.5 % (``signoff sim signoff/locds.toml readout linearity --corner ss``). The follower is drawn at the shortest length that keeps the column above 0.12 V.

Over width at L = 0.35 um the lowest noise in electrons lies at W = 0.42 um, the narrowest width the kit models, so the optimum cannot lie inside the range. It still falls as the width shrinks, because the conversion gain rises faster than the output noise. The output noise alone is lowest at W = 1 um, inside the sweep, with 248.3 uV rms against 258.1 uV rms at the drawn width. There C_FD is 1.93 fF against 1.55 fF, so that noise stands for 3.56 e- rms against 3.01 e- rms, and the follower is drawn at the width of the lowest noise in electrons.

The schematic draws W = 0.42 um and L = 0.35 um, where the model gives 3.01 e- rms and 258.1 uV rms at the output.

This page is written by ``model/sweep.py``, which also writes its figures to ``doc/sweep.csv``. ``make sweep`` reruns it from the project root.
