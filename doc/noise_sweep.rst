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
     - 2.38
     - 227.9
     - 122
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
     - 2.53
     - 234.9
     - 126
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
     - 2.72
     - 248.6
     - 138
     - 54
     - 113
     - 121
     - 105
     - 1.46
     - 91.5
     - 0.742
     - drawn
   * - 0.42
     - 0.35
     - 2.98
     - 266.9
     - 153
     - 66
     - 129
     - 121
     - 105
     - 1.49
     - 89.5
     - 0.735
     -
   * - 0.42
     - 0.5
     - 3.37
     - 292.4
     - 172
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
     - 4.02
     - 331.1
     - 200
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
     - 4.66
     - 365.9
     - 224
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
     - 6.16
     - 419.4
     - 259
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
     - 7.79
     - 464.6
     - 288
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
     - 2.38
     - 227.9
     - 122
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
     - 2.45
     - 226.6
     - 121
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
     - 2.69
     - 225.0
     - 119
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
     - 2.94
     - 224.7
     - 118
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
     - 3.54
     - 224.1
     - 118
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
     - 4.21
     - 223.5
     - 118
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
     - 5.79
     - 221.4
     - 114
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
     - 7.76
     - 217.4
     - 106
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
     - 13.90
     - 212.8
     - 95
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

The lowest point is not drawn. The shorter follower drops more gate-source voltage, and at ss (1.62 V, 0 C) with the flushed reset the column then sits 76 mV above ground at full scale, where the column sink leaves saturation. The linearity bench at ss reads 1.66 % at L = 0.15 um against the limit of 1.5 %, and 0.87 % at L = 0.25 um (``signoff sim signoff/locds.toml linearity --corner ss``). The follower is drawn at the shortest length with margin on that row.

The schematic draws W = 0.42 um and L = 0.25 um, where the model gives 2.72 e- rms and 248.6 uV rms at the output.

This page is written by ``model/sweep.py``. ``make sweep`` reruns it from the project root.
