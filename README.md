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

The row samples early: SHR opens at the end of cycle 8 and SHS at the end of cycle 16, so the first
valid output comes 20 cycles (1 us) after the clock edge that ends the power-down, and the valid
window runs from cycle 18 to 79. The pixel source follower is sized for that: at 1/0.35 it gives the
2 pF column a 3 MHz pole at tt and leaves the column sink 105 mV above its saturation voltage at full
swing at ss. The noise referred to FD in electrons is lowest at the kit's smallest follower
(doc/noise_sweep.rst), which settles too slowly for these windows, so 1/0.35 costs 3.3 e- rms at tt
against 2.7 e- before. The noise model takes each transistor's noise from ngspice .op and .noise at the
readout operating point, integrates thermal noise through the first-order buffer response and flicker
noise through the CDS weighting function (`model/`).

The same model computes the CDS gain from the operating points of the blocks (the pixel follower into
the column, the signal hold with the follower gate it drives, and the PMOS follower with its well on
its source), and the model bench holds it within 2 % of a readout frame on transistors at each corner.

The reset is flushed: the reset drain RD is held low at the end of each row and released at the start
of the next, so every soft reset starts from an empty FD and no row remembers the previous one. In
power-down a clamp holds the column at VSS, so the first reset of a frame does not remember how the
last frame ended. SHR and SHS close together half a cycle into the reset's second cycle, a cycle and
a half before RST falls, so both holds take their charge from the column while RST still drives FD,
whatever level a power-down or the power-on has left them at.

The bias is quiet over the CDS band. The follower sources' bias line VBP is held on the gates it
drives from the end of each row's reset to the end of the row (the sequencer's BH line), so the
noise of the input diode, the VBP leg and the PMOS diode is the same at both samples and cancels in
OUTR - OUTS. The sink's gate line VBN stays on its diode, because a held sink gate follows the column
near the edge of saturation and compresses full-scale rows at ss. That diode and its PMOS feed run at
four times the sink's current from the held VBP, so their noise reaches the sink four times weaker in
power. While VBP is refreshed (the wake and each row's three reset cycles) a second leg and PMOS double
the current through its diode node, so the first row after a wake finds it settled. `make
noise-check` checks the model's noise estimate by a seeded time-domain run (doc/noise_check.rst).

## Use

| command | what it does |
|---|---|
| `make` | builds the sequencer and the layout, and reads one frame at tt (a wake, then a dark row and rows at half and all of the bench photocharge), printing the CDS output and gain |
| `make check` | the tests of `make test`, then `signoff run` on every configuration in `signoff/`, the three side by side, each log printed when all have ended |
| `make test` | the tests of the model's measurements (`tests/`), with the trim header test |
| `make layout` | draws the seven blocks, the column macro locds and its two-column array locds_pair into build/gds with gdstk |
| `make lef` | writes the macro's abstract, build/lef/locds.lef, from its GDS with Magic |
| `make sweep` | the pixel follower length and width sweeps and the sink and follower source current sweeps of the model at tt, written to doc/noise_sweep.rst, doc/bias_sweep.rst and doc/sweep.csv |
| `make noise-check CORNER=tt` | the readout noise in the time domain: dark rows with seeded thermal noise sources sized from .noise, sigma over 120 rows against the model, written to doc/noise_check.rst (about an hour on six cores, not run by CI; `GROUPS="pixel sink bias follower trim"` runs those groups alone too, the bias group by default) |
| `make -j3 crossings` | each block's shortest bench at the crossing corners of doc/crossings.rst, a corner a job (not run by CI) |
| `make gmid` | the gm/ID tables of the four devices, written to sizing/gmid_tt.csv and doc/gmid.png |
| `make plots`, `make layout-plot` | the datasheet's curves (transfer, settling, wake, noise against follower width) and the layout picture |

The two set-up commands are `make` (the main job at typical) and `make check` (the tests).

The project needs `signoff`, the sign-off command installed on this machine. Only its last line,
SIGNOFF PASS, is a sign-off. `.ci/run` installs what else is used (Icarus Verilog, ngspice, numpy,
scipy and gdstk) where it is missing, checks that OpenROAD with its flow in `$FLOW_HOME`, Yosys and KLayout
are on the machine for the sequencer's flow, runs `make check`, and prints signoff/pending. `make gmid` and
`make plots` also need matplotlib, which their targets install where it is missing. The layout picture
needs the klayout module of `$PYTHON_EXE`. Everything needs the SKY130 kit under `$PDK_ROOT`.

## Results

Figures are from the sign-off run of `.ci/run` on a clean clone of commit d306e2b (2026-12-24),
`signoff run signoff/locds.toml` at tt, ss and ff, which ends SIGNOFF PASS. Every block is drawn and
simulated as extracted from its own layout, which signoff's table labels "layout" (the model bench,
which builds its own decks from the same netlists, "configured netlists"). The wiring between the
blocks is added as one load a net in `spice/locds.sp`, set at or above the net's capacitance in the
flat extraction of the whole macro less its capacitance inside the blocks. The noise figures come from
the model and are estimates from .noise. doc/datasheet.rst gives the same table with the model's gain
factors.

| row | limit | tt | ss | ff | from | status |
|---|---|---|---|---|---|---|
| transfer_nonlinearity, 0.2 V swing at each corner | at most 1.5 % | 0.32 | 0.46 | 0.23 | extracted blocks | met |
| transfer_nonlinearity_bias_ends, 4.5 and 5.5 uA | at most 1.5 % | 0.34 | 0.47 | 0.25 | extracted blocks | met |
| settling, against the output predicted from FD's sampled levels, 0.315 fC | at most 1 mV | 0.12 | 0.076 | 0.12 | extracted blocks | met |
| supply_current | at most 120 uA at tt | 77.0 |  |  | extracted blocks | met |
| readout_noise | at most 600 uV rms | 225 | 206 | 254 | model, extracted blocks | met |
| readout_noise_stretch | at most 400 uV rms | 225 | 206 | 254 | model, extracted blocks | met |
| residual_offset, worst of 40 samples | at most 1.5 mV | 0.39 | 0.41 | 0.52 | extracted blocks | met |
| untrimmed_offset_sigma, 40 samples | reported | 1.36 |  |  | extracted blocks | reported |
| powerdown_current | at most 100 nA at ff |  |  | 0.44 | extracted blocks | met |
| wake_time, full rows | at most 2 us | 0.992 | 0.989 | 0.994 | extracted blocks | met |
| wake_time_stretch | at most 1 us | 0.992 | 0.989 | 0.994 | extracted blocks | met |
| wake_time_trim_ends, codes 0 and 31 | at most 2 us | 0.992 | 0.989 | 0.994 | extracted blocks | met |
| wake_time_dark, dark rows at codes 0, 16 and 31 | at most 2 us | 0.992 | 0.989 | 0.994 | extracted blocks | met |
| wake_time_long, 30 us power-down, dark and full rows | at most 2 us | 0.992 | 0.989 | 0.994 | extracted blocks | met |
| wake_time_poweron, first frame after power-on, dark and full rows | at most 2 us | 0.992 | 0.989 | 0.994 | extracted blocks | met |
| wake_time_bias_ends, dark rows at 4.5 and 5.5 uA | at most 2 us | 0.992 | 0.989 | 0.994 | extracted blocks | met |
| wake_first_row, full rows | at most 1 mV | 0.27 | 0.22 | 0.21 | extracted blocks | met |
| wake_first_row_trim_ends | at most 1 mV | 0.27 | 0.23 | 0.22 | extracted blocks | met |
| wake_first_row_dark | at most 1 mV | 0.030 | 0.014 | 0.035 | extracted blocks | met |
| wake_first_row_long | at most 1 mV | 0.27 | 0.22 | 0.20 | extracted blocks | met |
| wake_first_row_poweron | at most 1 mV | 0.37 | 0.33 | 0.36 | extracted blocks | met |
| wake_first_row_bias_ends | at most 1 mV | 0.23 | 0.22 | 0.22 | extracted blocks | met |
| readout_typical (CDS gain) | 0.70 to 0.95 at tt | 0.839 |  |  | extracted blocks | met |
| readout (CDS gain) | at least 0.65 | 0.839 | 0.823 | 0.848 | extracted blocks | met |
| model_agreement | at most 2 % | 0.22 | 0.37 | 0.066 | model against extracted blocks | met |
| line_overshoot | at most 100 mV | 66.9 | 69.9 | 66.1 | extracted blocks | met |
| reset_history | at most 1 mV | 0.040 | 0.0014 | 0.057 | extracted blocks | met |
| flush_step, codes 0, 16 and 31 | at most 50 uV | 2.92 | 2.18 | 3.34 | extracted blocks | met |
| logic_bench (failures) | 0 | 0 | | | Icarus | met |
| logic_reset (unknown outputs) | 0 | 0 | | | Icarus | met |
| flow_setup_slack, worse of ss and ff Liberty | at least 0 ns | 12.7 | | | OpenROAD, routed | met |
| flow_hold_slack, worse of ss and ff Liberty | at least 0 ns | 0.087 | | | OpenROAD, routed | met |
| flow_violations | 0 | 0 | | | OpenROAD, routed | met |

Every row that the specification binds is at least 30 % inside its limit at tt, ss and ff, the three
corners of the sign-off run. The closest are the supply
(77.0 uA, 36 % inside 120 uA), line_overshoot (69.9 mV at ss, 30 % inside 100 mV) and the wake rows, whose 20 cycles (1 us less the few nanoseconds by
which PD falls after its clock edge) meet the 1 us stretch as well. Apart from the power-on rows, the
wake rows follow a finished frame of full, full and dark rows and a power-down of one clock (30 us for
wake_time_long, in which the holds lose 0.16 mV at ff, read from the waveforms of `signoff sim
signoff/locds.toml wake_long --corner ff`), so the measured frame starts from the state a camera
leaves between frames. The power-on rows read the first frame after power-on, which starts
from the operating point in power-down with both holds below VSS, lower than any power-down leaves
them. The first-row rows give the worst error of row 1 over its valid window against the settled
row 3, and the largest is 0.37 mV (wake_first_row_poweron at tt). The first frame after power-on was
also run once outside CI at conditions that no configuration names (`signoff sim signoff/locds.toml
wake_poweron` with `--at temp=70` at ss, `--at ibias=4.5u` at ss and ff, and at the crossing
ff_low_supply): its first row reads at most 0.66 mV (ss, 70 C, dark), and 0.84 mV at the
ff_cap_high crossing (doc/crossings.rst), only 16 % inside 1 mV, so the 30 % holds at the sign-off
corners alone. A power-down long enough for
the holds to leak only part of the way (about 100 ms at ff) was not simulated, nor was the power-on
frame on the flat extraction of the macro. flush_step is the largest excursion of
the output over the part of the valid window after the flush starts, in a flushed dark row and a
flushed full row. The linearity bench calibrates its photocharge on a full first row, so the sweep
reaches a 0.2 V swing on FD at every corner (0.442 fC at tt), and a run that misses 0.2 V by more than
2 % fails. The other benches use 0.315 fC, which gives 0.143 V on FD at tt, 0.129 V at ss and 0.159 V
at ff (calibration rows of `signoff sim signoff/locds.toml linearity` on the circuit of commit
d76ffd2), so the settling, wake, reset_history and flush_step figures are read at that swing, and
supply_current over a row at half of it and a dark row. settling
compares each row's output with the output predicted from FD's levels sampled at the ends of SHR and
SHS, so FD's own settling counts as signal (doc/datasheet.rst gives the output against longer
windows, at most 0.20 mV at tt, ss and ff). The bench current is accepted from 4.5 uA to 5.5 uA, and the *_bias_ends
rows run both ends at tt, ss and ff. The settling bench was run at 4.5 uA once, outside CI, at ss
process, 1.62 V and 70 C, where it reads 0.16 mV (0.050 mV at 5 uA).

The whole column is one drawn cell, locds, 76.0 um wide and 230.6 um tall (17,524 um2), which tiles
at a pitch of 76.0 um (doc/datasheet.rst gives its pins). `signoff run signoff/macro.toml` ends SIGNOFF
PASS in the same run: the four blocks drawn beside the core, the top cell and a two-column array
(locds_pair) are DRC-clean in KLayout's and Magic's decks and match their schematics, the LEF that
`make lef` writes with Magic is true of the GDS, and the benches simulate the flat extraction of the
whole macro, the wiring between blocks included:

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| macro_settling | at most 1 mV | 0.12 | 0.077 | 0.12 | met |
| macro_line_overshoot (project) | at most 100 mV | 68.1 | 72.3 | 68.0 | met |
| macro_wake_time_dark, codes 0 and 31 (project) | at most 2 us | 0.992 | 0.989 | 0.994 | met |
| macro_wake_first_row_dark, codes 0 and 31 (project) | at most 1 mV | 0.036 | 0.019 | 0.043 | met |
| macro_wake_time_stretch (project) | at most 1 us | 0.992 | 0.989 | 0.994 | met (stretch) |

macro_line_overshoot is 28 % inside its limit at ss, where the RST edge at the start of each row
couples onto RD, which its driver holds high only through a long pull-up, before RD falls (design
review, case L1).

`signoff run signoff/core.toml` ends SIGNOFF PASS: the three core cells are DRC-clean in KLayout's
and Magic's decks and match their schematics, and core_settling, the extracted core fed from the column's
own pixel, column sink and drivers (the subcircuits of spice/), reads at most 0.25 mV against 1 mV (ff).
The core's cells cover 3228 um2 (sample_hold), 2159 um2 (buffer_pair) and 2342 um2 (trim_dac),
7729 um2 in all (bounding boxes).

Seven planted faults under `tests/faults/` are caught in the same run: the follower current sources
drawn four times too wide (supply_current, 180 uA), the column sink drawn an eighth of its width
(settling, 45.0 mV at ss), the pixel follower's drain on the reset drain line (model_agreement, 82 %
at ss), the column's power-down clamp left unstrapped (wake_time, 4.99 us at ff), SHS decoded one
cycle late (logic_bench, 168 failures), the follower well taps contacted to VSS in the layout (LVS of
buffer_pair, in `signoff/core.toml`), and the VS wire between the sample-and-hold and the buffer pair
left out of the top cell (LVS of locds, in `signoff/macro.toml`). The faults of drawn blocks patch the
layout and the schematic alike, so the benches see them in the extraction.

The tests of `make test` run 220 cases and the trim header test, of which two cases are listed
misses: the kit's switch gives 0.862 of kT/C from .noise against the 1 % of the test, for the single
sample and under CDS. That case stays in signoff/pending with its attempts in doc/failures.rst. The
crossings of the corners (doc/crossings.rst) were run with `make -j3 crossings` on commit d306e2b, with
every block extracted, and meet every row. The closest is the dark first row after power-on at
ff_cap_high, 0.84 mV against 1 mV. The sweep pages (doc/noise_sweep.rst, doc/bias_sweep.rst) and the time-domain noise record
(doc/noise_check.rst) were made on earlier circuits, before the bias hold or before the present row
timing, and were not run again, so their figures are the older circuits'. signoff/pending holds only the kT/C
listed miss, and `.ci/run` prints it at the end.

The trim search reads the first dark row after the wake early in its valid window. One search at tt
costs 0.54 of the CPU time of the deck at commit 8067933 (`signoff sim signoff/locds.toml trim --corner
tt --samples 2 --seed 5` on both trees, run side by side: 78 s against 145 s).

The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 1338 s of wall time on 8 cores,
alone on the machine, on commit 04d3e4e, with the sign-off ending SIGNOFF PASS on all three
configurations, which `make check` runs side by side, and with the same figures as the run of d306e2b
above. The run of d306e2b took 1331 s with eight single wake runs of about a minute each beside it for
part of the time; in it the macro's benches on the flat extraction took 270 s of their spec check and
ran beside the locds configuration (1007 s of spec, 280 s of faults). The new wake_poweron bench adds
six runs of 24 to 26 s of ngspice time each (the runs of the 04d3e4e sign-off) to the locds
spec check.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, `locds.sp`, which wires them and holds the wiring loads between blocks read from the extracted macro, and `locds_pair.sp`, two columns side by side |
| benches/ | ngspice decks, the photodiode bench model, the sequencer co-simulation and the trim search |
| rtl/ | the sequencer, whose parameters also give the benches and the model their row timing |
| tb/ | the sequencer's testbench with its reference model, and the reset test |
| flow/ | the sequencer's OpenROAD flow configuration, constraints, timing script and runner |
| model/ | the model's block decks, gain and noise figures, its bench, the ngspice runner and the sweeps |
| sizing/ | the gm/ID table maker and its table |
| signoff/ | the configurations (locds, its drawn core, and the drawn macro), the copied limits and the pending list |
| layout/ | the gdstk script that draws every block, the macro and its two-column array, and the Magic script of the abstract |
| crossings/ | configurations that add the crossing corners to the sign-off ones |
| tests/ | the tests of the model's measurements and the trim header test, their cases, and planted faults |
| doc/ | datasheet, design review, design failures, noise sweep, crossings, plots |
