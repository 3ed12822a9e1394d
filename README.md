# locds

locds is a correlated double sampling (CDS) column readout macro for a low-light CMOS image sensor on
SKY130. One column holds a 4T pixel, a column current sink, a sample-and-hold on two MIM capacitors,
two PMOS follower buffers read differentially, and a 5-bit offset trim DAC. A SystemVerilog sequencer
runs the readout and wakes the column from power-down.

```
            RD (flush)                            VDD          VDD
             |                                     |            |
   RST ---| RST (lvt)            SHR              VBP-| src     VBP-| src
             |                    |                |            |
   TX ---| TX -- FD ---| SF (lvt) COL --+--[sw]-- VR ---| PMOS SF -- OUTR (1 pF)
   PHOTO (bench PD)      |       |       |        =CR     (own well)  |
            SEL ---| SEL ----- COL     |                          trim_dac
                                 |      +--[sw]-- VS ---| PMOS SF -- OUTS (1 pF)
                          2 pF ===  sink-| VBN     =CS     (own well)
                                 |                  SHS
   IBIAS -> bias -> VBN, VBP        sequencer -> drivers -> RST RD TX SEL SHR SHS PD PDB
```

The pixel source follower is sized by the CDS output variance: each transistor's noise is taken from
ngspice .op and .noise at the readout operating point, thermal noise is integrated through the first-order
buffer response and flicker noise through the CDS weighting function (`model/`). The follower is sized
on that noise referred to FD, in electrons, over its width and length (doc/noise_sweep.rst). The lowest
point, the kit's smallest device, leaves the column too low at ss, so the follower is drawn at the
shortest length that keeps the transfer linear there.

The reset is flushed: the reset drain RD is held low at the end of each row and released at the start
of the next, so every soft reset starts from an empty FD and no row remembers the previous one.

## Use

| command | what it does |
|---|---|
| `make` | builds the sequencer and the drawn core, and reads one frame at tt (a wake, a dark, a mid-scale and a full-scale row), printing the CDS output and gain |
| `make check` | the tests: the trim header test, then `signoff run` on every configuration in `signoff/` |
| `make test` | the trim header test alone |
| `make layout` | draws the core (sample_hold, buffer_pair, trim_dac) into build/gds with gdstk |
| `make sweep` | the pixel follower length and width sweep of the noise model, written to doc/noise_sweep.rst |
| `make crossings` | each block's shortest bench at the crossing corners of doc/crossings.rst (not run by CI) |
| `make gmid` | the gm/ID tables of the four devices, written to sizing/gmid_tt.csv and doc/gmid.png |
| `make plots`, `make layout-plot` | the datasheet's transfer curve (from the last sign-off run) and the layout picture |

The two set-up commands are `make` (the main job at typical) and `make check` (the tests).

The project needs `signoff`, the sign-off command installed on this machine. Only its last line,
SIGNOFF PASS, is a sign-off. `.ci/run` installs what else is used (Icarus Verilog, ngspice, numpy,
scipy and gdstk) where it is missing, runs `make check`, and prints signoff/pending. `make gmid` and
`make plots` also need matplotlib, which their targets install where it is missing. The layout picture
needs the klayout module of `$PYTHON_EXE`. Everything needs the SKY130 kit under `$PDK_ROOT`.

## Results

Figures are from the sign-off run `signoff run signoff/locds.toml` of 2026-12-22 on this tree, on the
schematics with junction areas and estimated wire loads. No layout is drawn yet, so none is extracted.
The noise figures come from the model and are estimates from .noise.

| row | limit | tt | ss | ff | from | status |
|---|---|---|---|---|---|---|
| transfer_nonlinearity | at most 1.5 % | 0.52 | 0.66 | 0.48 | schematic | met |
| settling | at most 1 mV | 0.70 | 0.50 | 1.64 | schematic | unmet at ff, pending |
| supply_current | at most 120 uA at tt | 62.0 | | | schematic | met |
| readout_noise | at most 600 uV rms | 292 | 316 | 313 | model | met |
| readout_noise_stretch | at most 400 uV rms | 292 | 316 | 313 | model | met |
| residual_offset, worst of 40 samples | at most 1.5 mV | 0.37 | 0.44 | 1.08 | schematic | met |
| untrimmed_offset_sigma, 40 samples | reported | 1.17 | | | schematic | reported |
| powerdown_current | at most 100 nA at ff | | | 0.20 | schematic | met |
| wake_time | at most 2 us | 1.75 | 1.75 | 1.75 | schematic | met |
| wake_time_stretch | at most 1 us | 1.75 | 1.75 | 1.75 | schematic | unmet, gates nothing |
| wake_time_trim_ends, codes 0 and 31 | at most 2 us | 1.75 | 1.75 | 1.75 | schematic | met |
| readout_typical (CDS gain) | 0.70 to 0.95 at tt | 0.833 | | | schematic | met |
| readout (CDS gain) | at least 0.65 | 0.833 | 0.820 | 0.841 | schematic | met |
| model_agreement | at most 2 % | | | | model | not built, pending |
| logic_bench, logic_reset | 0 | | | | | not built, pending |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | | not built, pending |
| core_settling (signoff/core.toml) | at most 1 mV | | | | extracted | not built, pending |

The planted fault in `tests/faults/` widens the follower current sources four times and is caught by
the supply row. signoff/pending lists every open row and every part not built yet.
The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 6 to 7 minutes of wall time, 43 to 50 CPU minutes, on 8 cores, over three runs.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, and `locds.sp`, which wires them with estimated wire loads |
| benches/ | ngspice decks, the photodiode bench model, the sequencer co-simulation and the trim search |
| rtl/ | the sequencer |
| model/ | the noise model, its bench and the width sweep |
| sizing/ | the gm/ID table maker and its table |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/faults/ | planted faults |
| doc/ | datasheet, design review, design failures, noise sweep |
