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
     - 2.78
     - 254.0
     - 114
     - 37
     - 153
     - 120
     - 105
     - 36
     - 1.48
     - 91.4
     - 0.478
     - lowest input, lowest output
   * - 0.42
     - 0.18
     - 2.99
     - 264.3
     - 118
     - 43
     - 166
     - 120
     - 105
     - 36
     - 1.51
     - 88.5
     - 0.481
     -
   * - 0.42
     - 0.25
     - 3.25
     - 283.7
     - 128
     - 53
     - 186
     - 120
     - 105
     - 36
     - 1.52
     - 87.2
     - 0.496
     -
   * - 0.42
     - 0.35
     - 3.61
     - 310.1
     - 142
     - 65
     - 212
     - 120
     - 105
     - 36
     - 1.55
     - 85.8
     - 0.521
     - drawn
   * - 0.42
     - 0.5
     - 4.13
     - 346.8
     - 160
     - 82
     - 247
     - 120
     - 105
     - 36
     - 1.59
     - 84.0
     - 0.554
     -
   * - 0.42
     - 0.75
     - 4.97
     - 402.2
     - 187
     - 105
     - 299
     - 120
     - 105
     - 36
     - 1.65
     - 80.9
     - 0.595
     -
   * - 0.42
     - 1
     - 5.80
     - 451.9
     - 210
     - 124
     - 344
     - 120
     - 105
     - 36
     - 1.72
     - 78.0
     - 0.618
     -
   * - 0.42
     - 1.5
     - 7.76
     - 527.6
     - 243
     - 151
     - 412
     - 120
     - 105
     - 36
     - 1.95
     - 67.9
     - 0.586
     -
   * - 0.42
     - 2
     - 9.92
     - 588.6
     - 269
     - 171
     - 467
     - 120
     - 105
     - 36
     - 2.21
     - 59.3
     - 0.516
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
     - 3.61
     - 310.1
     - 142
     - 65
     - 212
     - 120
     - 105
     - 36
     - 1.55
     - 85.8
     - 0.521
     - lowest input, drawn
   * - 0.5
     - 0.35
     - 3.64
     - 303.1
     - 140
     - 59
     - 205
     - 120
     - 105
     - 36
     - 1.60
     - 83.3
     - 0.540
     -
   * - 0.75
     - 0.35
     - 3.89
     - 295.2
     - 139
     - 51
     - 196
     - 120
     - 105
     - 36
     - 1.76
     - 75.9
     - 0.588
     -
   * - 1
     - 0.35
     - 4.21
     - 293.3
     - 140
     - 48
     - 193
     - 120
     - 105
     - 36
     - 1.93
     - 69.6
     - 0.619
     -
   * - 1.5
     - 0.35
     - 4.91
     - 293.2
     - 141
     - 46
     - 193
     - 120
     - 105
     - 36
     - 2.25
     - 59.7
     - 0.671
     -
   * - 2
     - 0.35
     - 5.64
     - 293.7
     - 142
     - 45
     - 193
     - 120
     - 105
     - 36
     - 2.57
     - 52.1
     - 0.699
     -
   * - 3
     - 0.35
     - 7.10
     - 294.3
     - 143
     - 45
     - 193
     - 121
     - 105
     - 36
     - 3.23
     - 41.4
     - 0.727
     -
   * - 4
     - 0.35
     - 8.60
     - 293.3
     - 142
     - 44
     - 192
     - 121
     - 105
     - 36
     - 3.92
     - 34.1
     - 0.737
     -
   * - 6
     - 0.35
     - 11.48
     - 292.2
     - 142
     - 43
     - 191
     - 121
     - 105
     - 36
     - 5.24
     - 25.5
     - 0.750
     - lowest output

Result
------

Over length the lowest noise in electrons lies at L = 0.15 um, the shortest length the kit models, so the optimum cannot lie inside the range. The output noise and C_FD both fall as the channel shortens.

The lowest point over length is not drawn. A shorter follower drops more gate-source voltage, and at ss (1.62 V, 0 C) with the flushed reset the column at full swing falls below 0.12 V, the level from which the 5 uA sink is saturated. With XMsf resized as in the sweep, the readout bench at ss reads the column at full swing at 0.070 V for L = 0.15 um, 0.104 V for L = 0.25 um and 0.126 V for L = 0.35 um. The linearity bench, which scales its photocharge to a 0.2 V swing on FD at the corner, reads 2.76 %, 1.49 % and 1.13 % at ss against the specification's 1.5 % (``signoff sim signoff/locds.toml readout linearity --corner ss``). The follower is drawn at the shortest length that keeps the column above 0.12 V.

Over width at L = 0.35 um the lowest noise in electrons lies at W = 0.42 um, the narrowest width the kit models, so the optimum cannot lie inside the range. It still falls as the width shrinks, because the conversion gain rises faster than the output noise. The output noise alone is lowest at W = 6 um, the widest point, with 292.2 uV rms against 310.1 uV rms at the drawn width. There C_FD is 5.24 fF against 1.55 fF, so that noise stands for 11.48 e- rms against 3.61 e- rms, and the follower is drawn at the width of the lowest noise in electrons.

The schematic draws W = 0.42 um and L = 0.35 um, where the model gives 3.61 e- rms and 310.1 uV rms at the output.

This page is written by ``model/sweep.py``, which also writes its figures to ``doc/sweep.csv``. ``make sweep`` reruns it from the project root.
