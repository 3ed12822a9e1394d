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
     - 285
     - 170
     - 73
     - 145
     - 121
     - 101
     - 1.58
     - 84.4
     - 3.38
     - 0.573
     - minimum
   * - 0.5
     - 280
     - 168
     - 67
     - 141
     - 121
     - 101
     - 1.65
     - 81.2
     - 3.45
     - 0.591
     -
   * - 0.75
     - 274
     - 166
     - 59
     - 134
     - 121
     - 101
     - 1.85
     - 72.5
     - 3.78
     - 0.629
     -
   * - 1
     - 272
     - 166
     - 55
     - 132
     - 121
     - 101
     - 2.05
     - 65.6
     - 4.15
     - 0.653
     -
   * - 1.5
     - 272
     - 168
     - 53
     - 131
     - 122
     - 101
     - 2.42
     - 55.5
     - 4.91
     - 0.695
     -
   * - 2
     - 272
     - 169
     - 51
     - 130
     - 122
     - 101
     - 2.79
     - 48.0
     - 5.67
     - 0.722
     -
   * - 3
     - 272
     - 169
     - 50
     - 130
     - 122
     - 101
     - 3.53
     - 37.8
     - 7.20
     - 0.756
     -
   * - 4
     - 270
     - 168
     - 48
     - 128
     - 122
     - 101
     - 4.33
     - 30.6
     - 8.81
     - 0.780
     -
   * - 6
     - 267
     - 165
     - 47
     - 126
     - 122
     - 101
     - 5.86
     - 22.4
     - 11.91
     - 0.812
     -

The lowest input noise is at W = 0.42 um. The schematic uses W = 2 um.

Over the sweep the output noise moves by 7% while C_FD changes by a factor of 3.7, so the conversion gain sets the minimum. The minimum lies at the end of the sweep, so the sweep shows no optimum between its widths.

The sweep is rerun by ``python3 -m model.sweep`` from the project root.
