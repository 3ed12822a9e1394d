Pixel follower size
===================

The pixel source follower (XMsf, nfet_01v8_lvt) is sized for the lowest readout noise referred to the sense node, which is the CDS output noise divided by the conversion gain from FD to the output, in electrons. The output noise alone is no criterion, because it keeps falling as the follower widens, while the gate capacitance that the follower adds to the floating diffusion lowers the conversion gain faster. Both figures are given for every size.

The tables give the noise model at the typical corner (1.8 V, 27 C) with the models and simulator options that signoff uses, so the drawn size reads the same as ``signoff sim signoff/locds.toml model --corner tt``. The follower's drain and source diffusions scale with its width, and every other device is as drawn in the schematics. The output noise is the estimate at the differential output OUTR - OUTS, and the shares are its main parts in uV rms. ngspice has no periodic noise analysis, so every figure is an estimate from .noise at the readout operating point and not a simulation of the sampled circuit.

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
     - 2.37
     - 226.9
     - 122
     - 38
     - 93
     - 122
     - 102
     - 1.42
     - 95.9
     - 0.751
     - lowest, drawn
   * - 0.42
     - 0.18
     - 2.52
     - 234.0
     - 126
     - 44
     - 101
     - 122
     - 102
     - 1.45
     - 92.8
     - 0.745
     -
   * - 0.42
     - 0.25
     - 2.71
     - 247.8
     - 138
     - 54
     - 113
     - 122
     - 102
     - 1.46
     - 91.5
     - 0.742
     -
   * - 0.42
     - 0.35
     - 2.97
     - 266.2
     - 153
     - 66
     - 129
     - 122
     - 102
     - 1.49
     - 89.5
     - 0.735
     -
   * - 0.42
     - 0.5
     - 3.36
     - 291.7
     - 172
     - 82
     - 149
     - 122
     - 102
     - 1.54
     - 86.8
     - 0.721
     -
   * - 0.42
     - 0.75
     - 4.01
     - 330.6
     - 200
     - 104
     - 179
     - 121
     - 102
     - 1.63
     - 82.5
     - 0.692
     -
   * - 0.42
     - 1
     - 4.65
     - 365.6
     - 224
     - 122
     - 205
     - 121
     - 102
     - 1.71
     - 78.6
     - 0.664
     -
   * - 0.42
     - 1.5
     - 6.16
     - 419.3
     - 259
     - 149
     - 245
     - 121
     - 102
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
     - 279
     - 121
     - 102
     - 2.20
     - 59.7
     - 0.554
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
     - 2.37
     - 226.9
     - 122
     - 38
     - 93
     - 122
     - 102
     - 1.42
     - 95.9
     - 0.751
     - lowest, drawn
   * - 0.5
     - 0.15
     - 2.44
     - 225.6
     - 121
     - 36
     - 92
     - 122
     - 102
     - 1.46
     - 92.6
     - 0.770
     -
   * - 0.75
     - 0.15
     - 2.67
     - 224.0
     - 119
     - 34
     - 91
     - 122
     - 102
     - 1.59
     - 83.8
     - 0.808
     -
   * - 1
     - 0.15
     - 2.93
     - 223.7
     - 118
     - 34
     - 91
     - 122
     - 102
     - 1.72
     - 76.4
     - 0.832
     -
   * - 1.5
     - 0.15
     - 3.53
     - 223.1
     - 119
     - 33
     - 89
     - 122
     - 102
     - 1.98
     - 63.3
     - 0.873
     -
   * - 2
     - 0.15
     - 4.19
     - 222.6
     - 118
     - 33
     - 89
     - 122
     - 102
     - 2.23
     - 53.1
     - 0.896
     -
   * - 3
     - 0.15
     - 5.76
     - 220.5
     - 114
     - 36
     - 87
     - 122
     - 102
     - 2.74
     - 38.3
     - 0.924
     -
   * - 4
     - 0.15
     - 7.73
     - 216.4
     - 106
     - 42
     - 84
     - 122
     - 102
     - 3.26
     - 28.0
     - 0.942
     -
   * - 6
     - 0.15
     - 13.84
     - 211.9
     - 95
     - 57
     - 77
     - 122
     - 102
     - 4.24
     - 15.3
     - 0.961
     -

Result
------

Over length the lowest noise lies at L = 0.15 um, the shortest length the kit models, so the optimum cannot lie inside the range. The output noise and C_FD both fall as the channel shortens.
Over width it lies at W = 0.42 um, the narrowest width the kit models, so the optimum cannot lie inside the range. The noise in electrons still falls as the width shrinks, because the conversion gain rises faster than the output noise.

The schematic draws W = 0.42 um and L = 0.15 um, where the model gives 2.37 e- rms and 226.9 uV rms at the output.

This page is written by ``model/sweep.py``. ``make sweep`` reruns it from the project root.
