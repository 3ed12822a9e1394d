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
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 0.18
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 0.35
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 0.5
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 0.75
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 1
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 1.5
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.42
     - 2
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1

The model failed at W = 0.42 um, L = 0.15 um; W = 0.42 um, L = 0.18 um; W = 0.42 um, L = 0.25 um; W = 0.42 um, L = 0.35 um; W = 0.42 um, L = 0.5 um; W = 0.42 um, L = 0.75 um; W = 0.42 um, L = 1 um; W = 0.42 um, L = 1.5 um; W = 0.42 um, L = 2 um, and those rows give the reason.

Width
-----

The width is swept at the length of the lowest noise in the table above, L = 0.25 um.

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
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.5
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 0.75
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 1
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 1.5
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 2
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 3
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 4
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1
   * - 6
     - 0.25
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - failed: pixel.sp: Error: no such device or model name c.xsh.xcr.c1

The model failed at W = 0.42 um, L = 0.25 um; W = 0.5 um, L = 0.25 um; W = 0.75 um, L = 0.25 um; W = 1 um, L = 0.25 um; W = 1.5 um, L = 0.25 um; W = 2 um, L = 0.25 um; W = 3 um, L = 0.25 um; W = 4 um, L = 0.25 um; W = 6 um, L = 0.25 um, and those rows give the reason.

Result
------

The sweep gives no lowest point, because the model did not run.

This page is written by ``model/sweep.py``. ``make sweep`` reruns it from the project root.
