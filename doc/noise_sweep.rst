Pixel follower width
====================

The pixel source follower (XMsf, nfet_01v8_lvt) is sized at the width that gives the lowest readout noise per electron at the floating diffusion. A wider follower has less flicker noise and a larger transconductance, but it adds gate capacitance to the floating diffusion and so lowers the conversion gain.

The table gives the noise model at the typical corner (1.8 V, 27 C) for widths from 0.42 um, the narrowest nfet_01v8_lvt in the kit, to 6 um at L = 0.5 um, with the follower's drain and source diffusions scaled with its width. Every other device is as drawn in the schematics. The output noise is the estimate at the differential output OUTR - OUTS, and the shares are its main parts in uV rms. The input noise is the output noise divided by the conversion gain, which is the CDS output variance at a fixed photocharge. ngspice has no periodic noise analysis, so every figure is an estimate from .noise at the readout operating point and not a simulation of the sampled circuit.

Results
-------

.. list-table::
   :header-rows: 1

   * - W (um)
     - output (uV rms)
     - pixel thermal
     - pixel flicker
     - column bias
     - hold kT/C
     - follower thermal
     - C_FD (fF)
     - conversion (uV/e-)
     - input (e- rms)
     - COL at reset (V)
     - note
   * - 0.42
     - 289
     - 170
     - 81
     - 147
     - 121
     - 102
     - 1.58
     - 84.4
     - 3.43
     - 0.577
     - minimum
   * - 0.5
     - 284
     - 168
     - 75
     - 142
     - 121
     - 102
     - 1.65
     - 81.2
     - 3.49
     - 0.595
     -
   * - 0.75
     - 277
     - 166
     - 65
     - 136
     - 121
     - 102
     - 1.85
     - 72.5
     - 3.82
     - 0.632
     -
   * - 1
     - 275
     - 166
     - 61
     - 133
     - 121
     - 102
     - 2.05
     - 65.6
     - 4.19
     - 0.657
     -
   * - 1.5
     - 275
     - 168
     - 57
     - 132
     - 122
     - 102
     - 2.42
     - 55.5
     - 4.95
     - 0.699
     -
   * - 2
     - 274
     - 169
     - 56
     - 131
     - 122
     - 102
     - 2.79
     - 48.0
     - 5.72
     - 0.726
     -
   * - 3
     - 274
     - 169
     - 54
     - 131
     - 122
     - 102
     - 3.53
     - 37.8
     - 7.26
     - 0.760
     -
   * - 4
     - 272
     - 168
     - 52
     - 129
     - 122
     - 102
     - 4.33
     - 30.6
     - 8.88
     - 0.784
     -
   * - 6
     - 269
     - 165
     - 50
     - 127
     - 122
     - 102
     - 5.86
     - 22.4
     - 12.00
     - 0.815
     -

The lowest input noise is at W = 0.42 um. The schematic uses W = 0.42 um.

Over the sweep the output noise moves by 8% while C_FD changes by a factor of 3.7, so the conversion gain sets the minimum. The minimum lies at the end of the sweep, so the sweep shows no optimum between its widths.

This page is written by ``model/sweep.py``. ``make sweep`` reruns it from the project root.
