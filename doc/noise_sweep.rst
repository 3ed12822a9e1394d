Pixel follower size
===================

The pixel source follower (XMsf, nfet_01v8_lvt) is sized for the lowest readout noise referred to the sense node, which is the CDS output noise divided by the conversion gain from FD to the output, in electrons. The output noise alone is no criterion, because it keeps falling as the follower widens, while the gate capacitance that the follower adds to the floating diffusion lowers the conversion gain faster. Both figures are given for every size.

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
     - C_FD (fF)
     - conversion (uV/e-)
     - COL at reset (V)
     - note
   * - 0.42
     - 0.15
     - 2.34
     - 224.6
     - 116
     - 38
     - 93
     - 121
     - 105
     - 1.42
     - 95.9
     - 0.751
     - lowest
   * - 0.42
     - 0.18
     - 2.49
     - 231.1
     - 119
     - 44
     - 101
     - 121
     - 105
     - 1.45
     - 92.8
     - 0.745
     -
   * - 0.42
     - 0.25
     - 2.67
     - 244.2
     - 130
     - 54
     - 113
     - 121
     - 105
     - 1.46
     - 91.5
     - 0.742
     -
   * - 0.42
     - 0.35
     - 2.92
     - 261.8
     - 143
     - 66
     - 129
     - 121
     - 105
     - 1.49
     - 89.5
     - 0.735
     - drawn
   * - 0.42
     - 0.5
     - 3.30
     - 286.2
     - 161
     - 82
     - 149
     - 121
     - 105
     - 1.54
     - 86.7
     - 0.721
     -
   * - 0.42
     - 0.75
     - 3.92
     - 323.5
     - 187
     - 104
     - 179
     - 121
     - 105
     - 1.63
     - 82.5
     - 0.692
     -
   * - 0.42
     - 1
     - 4.55
     - 357.2
     - 209
     - 122
     - 205
     - 121
     - 105
     - 1.71
     - 78.6
     - 0.663
     -
   * - 0.42
     - 1.5
     - 6.01
     - 408.8
     - 241
     - 149
     - 245
     - 121
     - 105
     - 1.95
     - 68.1
     - 0.605
     -
   * - 0.42
     - 2
     - 7.59
     - 452.5
     - 268
     - 169
     - 278
     - 120
     - 105
     - 2.20
     - 59.7
     - 0.553
     -

Width
-----

The width is swept at the length of the lowest noise in the table above, L = 0.15 um.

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
     - C_FD (fF)
     - conversion (uV/e-)
     - COL at reset (V)
     - note
   * - 0.42
     - 0.15
     - 2.34
     - 224.6
     - 116
     - 38
     - 93
     - 121
     - 105
     - 1.42
     - 95.9
     - 0.751
     - lowest
   * - 0.5
     - 0.15
     - 2.41
     - 223.4
     - 114
     - 36
     - 92
     - 121
     - 105
     - 1.46
     - 92.6
     - 0.770
     -
   * - 0.75
     - 0.15
     - 2.65
     - 221.8
     - 113
     - 34
     - 91
     - 121
     - 105
     - 1.59
     - 83.8
     - 0.808
     -
   * - 1
     - 0.15
     - 2.90
     - 221.5
     - 112
     - 34
     - 91
     - 121
     - 105
     - 1.72
     - 76.4
     - 0.832
     -
   * - 1.5
     - 0.15
     - 3.49
     - 220.9
     - 112
     - 32
     - 89
     - 122
     - 105
     - 1.98
     - 63.3
     - 0.873
     -
   * - 2
     - 0.15
     - 4.15
     - 220.4
     - 112
     - 33
     - 89
     - 122
     - 105
     - 2.23
     - 53.1
     - 0.896
     -
   * - 3
     - 0.15
     - 5.71
     - 218.4
     - 108
     - 36
     - 87
     - 122
     - 105
     - 2.74
     - 38.2
     - 0.924
     -
   * - 4
     - 0.15
     - 7.66
     - 214.5
     - 100
     - 42
     - 84
     - 122
     - 105
     - 3.26
     - 28.0
     - 0.942
     -
   * - 6
     - 0.15
     - 13.75
     - 210.4
     - 89
     - 57
     - 77
     - 122
     - 105
     - 4.24
     - 15.3
     - 0.961
     -

Result
------

Over length the lowest noise lies at L = 0.15 um, the shortest length the kit models, so the optimum cannot lie inside the range. The output noise and C_FD both fall as the channel shortens.
Over width it lies at W = 0.42 um, the narrowest width the kit models, so the optimum cannot lie inside the range. The noise in electrons still falls as the width shrinks, because the conversion gain rises faster than the output noise.

The lowest point is not drawn. A shorter follower drops more gate-source voltage, and at ss (1.62 V, 0 C) with the flushed reset the column at full swing falls below 0.12 V, the level from which the 5 uA sink is saturated. The readout bench at ss reads the column at full swing at 0.08 V for L = 0.15 um, 0.11 V for L = 0.25 um and 0.13 V for L = 0.35 um, and the linearity bench at ss 1.66 %, 0.89 % and 0.70 % against 1.5 % (``signoff sim signoff/locds.toml readout --corner ss`` and the same for linearity). The follower is drawn at the shortest length that keeps the column above 0.12 V.

The schematic draws W = 0.42 um and L = 0.35 um, where the model gives 2.92 e- rms and 261.8 uV rms at the output.

This page is written by ``model/sweep.py``. ``make sweep`` reruns it from the project root.
