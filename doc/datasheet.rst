locds datasheet
===============

locds is one column of a correlated double sampling readout for a low-light CMOS image sensor on
SKY130. A 4T pixel drives a 2 pF column line loaded by an NMOS current sink. The reset level is
sampled onto one 0.5 pF MIM capacitor and the signal level onto another, and two PMOS source
followers, each in its own n-well, buffer them onto 1 pF loads. The CDS output is OUTR - OUTS. A 5-bit
current DAC steers 31 unit sinks between the two follower outputs to trim the column offset. A
SystemVerilog sequencer runs each row and powers the column down between frames.

Ports
-----

==========  =========  =========================================================
port        direction  function
==========  =========  =========================================================
VDD, VSS    supply     1.62 V to 1.98 V
IBIAS       input      5 uA bias current into the macro, opened in power-down
PDI         input      power-down, high between frames
RSTI        input      pixel reset
RDI         input      reset drain, low while the sense node is flushed
TXI         input      transfer
SELI        input      row select
SHRI        input      reset sample
SHSI        input      signal sample
BHI         input      bias hold, high while VBP floats on the gates it drives
T0 to T4    input      trim code, T4 the most significant bit
PHOTO       analog     photodiode side of the transfer gate
COL         analog     column line, 2 pF
OUTR, OUTS  output     held reset and signal levels, 1 pF each
==========  =========  =========================================================

The logic inputs come from the sequencer (``rtl/sequencer.sv``) on a 20 MHz clock. T0 to T4 are
static.

Row timing
----------

A row is 80 cycles (4 us). Each signal is high from the clock edge that starts its first cycle to
the edge that ends its last, except SHR, SHS and TX, which rise on the falling edge half a cycle into
their first cycle. SHR and SHS close together a cycle and a half before RST falls, so both holds take
their charge from the column while RST still drives FD, from whatever level a power-down or the
power-on has left them at, and after the followers have risen from their power-down clamp at a wake.
TX rises half a cycle after SHR opens, so its feedthrough misses the reference sample. After SHR
opens, the signal hold moves only by the transferred signal.

==============  ================================  ======================
signal          cycles                            time in row
==============  ================================  ======================
SEL             0 to 79                           whole frame
RST             0 to 2                            0 to 0.15 us
SHR             1.5 to 8                          0.075 to 0.45 us
TX              9.5 to 10                         0.475 to 0.55 us
SHS             1.5 to 16                         0.075 to 0.85 us
valid           18 to 79                          0.9 to 4 us
RST, RD (low)   60 to 79, in every row but last   3 to 4 us
RST, RD (low)   the LEAD cycles of wake           before the first row
BH              3 to 79                           0.15 to 4 us
==============  ================================  ======================

BH holds the follower sources' bias line VBP on its gates through both samples and the valid
window, so the noise of the bias chain is the same at both samples and cancels in OUTR - OUTS. VBP is
refreshed from its diode through the wake and in cycles 0 to 2 of every row.

The sequencer takes the row timing above from its own parameters, and the benches and the model read
it from ``rtl/sequencer.sv`` (``make rtl`` writes ``build/row_timing.inc``). After its asynchronous
reset the sequencer is in power-down, with PD and RD high and every other line low. A frame request
lowers PD and raises SEL, and the first row starts LEAD cycles later (LEAD = 2). PD rises again after
the last row. The first valid output therefore comes 20 cycles (1 us) after the clock edge that
lowers PD, and PD itself falls a few nanoseconds after that edge.

The samples are taken early in the row, so that the wake is short and the valid window is long. The
column settles in its windows because the pixel follower is sized for it (a 3 MHz column pole on 2 pF at
tt): SHR opens 300 ns after RST falls, and SHS 300 ns after TX falls. Its testbench, reset test and flow are described in ``doc/sequencer.rst``.

Operating conditions
--------------------

=========================  ===============================================================
condition                  value
=========================  ===============================================================
supply VDD                 1.62 V to 1.98 V
temperature                0 C to 70 C
bias current IBIAS         5 uA nominal, 4.5 uA to 5.5 uA accepted, from a PMOS mirror with compliance to VDD
clock                      20 MHz, 4 us rows of 80 cycles
column line                2 pF
loads on OUTR and OUTS     1 pF each
full-scale photocharge     0.442 fC at tt, 0.488 fC at ss, 0.397 fC at ff, for 0.2 V on FD
bench photocharge          0.315 fC a full row, 0.143 V on FD at tt, 0.129 V at ss, 0.159 V at ff
trim code                  T4 to T0, 0 to 31, chosen at tt, 1.8 V and 27 C
=========================  ===============================================================

The bench current may lie anywhere from 4.5 uA to 5.5 uA, 10 % either side of nominal, and must be on
when PD falls. A current that returns 300 ns later moves the first valid row to row 3 (design review,
case R4). The linearity
bench and the dark wake run at both ends of that range at every corner, in the rows
transfer_nonlinearity_bias_ends, wake_time_bias_ends and wake_first_row_bias_ends. The top of the
range at ss is the hardest case, because more current raises the pixel follower's Vgs and the sink's
saturation voltage. At a 0.2 V swing at ss and 5 uA, COL sits at 0.178 V at the signal sample, and the
sink's saturation voltage from its operating point there is 0.073 V, so the sink is 105 mV above it
(``sink_margin_mv``, printed by the linearity bench at every corner). The settling bench is not run
at the ends of the range in CI. Run once at ss process, 1.62 V and 70 C (``signoff sim
signoff/locds.toml settling --corner ss --at temp=70 --at ibias=4.5u``), it reads 0.16 mV at 4.5 uA
and 0.050 mV at 5 uA, and against rows with longer windows (see the settling row below) 0.34 mV and
0.16 mV, inside its 1 mV.

The full-scale photocharge is the charge that the linearity bench applies after calibrating on its
first row. Every other bench loads 0.315 fC in a full row, so the readout, settling, wake,
reset_history and flush_step figures are read at 65 % to 80 % of the 0.2 V full scale, and
supply_current over a row at half of that and a dark row. The charges and swings are from the
calibration rows of ``signoff sim signoff/locds.toml linearity --corner CORNER`` on the circuit of
commit d76ffd2.

Every row is judged at three corners:

======  =======  ======  ======  ========================
corner  process  VDD     temp    resistors and capacitors
======  =======  ======  ======  ========================
tt      tt       1.8 V   27 C    typical
ss      ss       1.62 V  0 C     high
ff      ff       1.98 V  70 C    low
======  =======  ======  ======  ========================

Blocks
------

=============  ========================================================================================
block          contents
=============  ========================================================================================
pixel          RST and SF on nfet_01v8_lvt, SF W/L = 1/0.35, TX and SEL on nfet_01v8, 1 um2 FD diffusion, RST drain on RD
column_load    5 uA sink on nfet_01v8, W/L = 16/2, gate fed from VBN through a pass gate, COL clamp in power-down
bias           NMOS diode for IBIAS, 7.5 uA VBP leg into a PMOS diode, VBP held by an lvt transmission gate on BH,
               sink diode of four sink devices fed 20 uA from the held VBP, power-down pulls
drivers        two CMOS inverters a line (a third for PDB and BHB), RD ramped up and TX pulled down through long devices
sample_hold    two nfet_01v8 switches, two 0.5 pF holds of four cap_mim_m3_1 units each, common-centroid
buffer_pair    pfet_01v8_lvt followers W/L = 300/0.5 in 16 fingers, 20 uA pfet_01v8 sources W/L = 40/2
trim_dac       2 uA reference into a 22-unit diode, 31 units of 91 nA, steered by bit pairs
=============  ========================================================================================

The reason for each size is given beside the device in ``spice/``. The device tables that the sizes
come from are made by ``make gmid`` (``sizing/gmid.py``).

Layout
------

The macro is one column strip, 76.0 um wide and 230.6 um tall (17,524 um2), drawn by
``layout/locds.py`` (``make layout``). From the lower edge up it holds trim_dac, buffer_pair,
sample_hold, column_load, pixel, bias and drivers. The buffer pair and the sample-and-hold are
mirrored, so the hold tracks of the buffer pair face the hold switches' cell. Every device is drawn as
the netlist splits it, and the column sink, the bias block's input diode and its four sink diodes are
drawn on one finger unit (4/2 um, vertical gates). The bias block's PMOS devices are drawn on
a 5/2 um finger.

Columns abut at a pitch of 76.0 um. The lines that every column shares run in met2 from edge to edge
at the same height on both sides, and ``signoff/macro.toml`` checks a two-column cell, locds_pair, for
DRC and LVS. Because IBIAS is one of those lines, an array of N columns takes N times 5 uA into IBIAS,
shared among the columns' input diodes.

The wiring between the blocks is straight. VR and VS run in met4 down the two sides of the
sample-and-hold, each from its switch to the buffer pair, with the cell's VSS plate between them and
the buffer pair's VSS tracks beside them. COL leaves the hold switches' track at its centre, so it
reaches both switches alike. The lanes past the sample-and-hold run in met3 in a band each side of it,
VBP on the right between two VSS lanes and away from the outputs, which reach the lower edge in met3
beside the trim DAC. PD and PDB have the VDD lane between them, and the row lines' lanes have
grounded lanes between them. RD and TX are held at their rails through long driver devices, so in the
drivers and the pixel their tracks have a supply track or shield beside them, and the complementary
lines never lie next to each other. The column ADC will sit at the lower edge.

=========  ================  =====  ===============================
pin        edge              layer  position
=========  ================  =====  ===============================
RSTI       left and right    met2   y = 229.42 um
RDI        left and right    met2   y = 228.72 um
TXI        left and right    met2   y = 228.02 um
SELI       left and right    met2   y = 227.32 um
SHRI       left and right    met2   y = 226.62 um
SHSI       left and right    met2   y = 225.92 um
PDI        left and right    met2   y = 225.22 um
BHI        left and right    met2   y = 224.52 um
VDD        left and right    met2   y = 223.82 um
VSS        left and right    met2   y = 223.12 um
IBIAS      left and right    met2   y = 179.99 um
COL        top               met3   x = 38.00 um
PHOTO      top               met3   x = 51.60 um
T0 to T4   bottom            met3   x = 25.32, 30.82, 36.33, 41.83, 47.33 um
OUTR       bottom            met3   x = 52.52 um
OUTS       bottom            met3   x = 54.12 um
=========  ================  =====  ===============================

Positions are the track or lane centres from the lower-left corner. The met2 tracks are 0.32 um wide,
the met3 lanes 0.3 um. ``make lef`` writes the abstract, build/lef/locds.lef, from the GDS with Magic.

Specification
-------------

The figures are from the sign-off run of ``.ci/run`` on a clean clone of commit d306e2b on
2026-12-24 (``signoff run signoff/locds.toml``). The transistor rows simulate every block as extracted
from its own layout, with the wiring between blocks as one load a net from the flat extraction of the
macro (``spice/locds.sp``). The model rows come from the model bench, on the same netlists. Where a
row names one corner, the specification states it there.

================================  ===================  ======  ======  ======  ==========================
row                               limit                tt      ss      ff      from
================================  ===================  ======  ======  ======  ==========================
transfer_nonlinearity             at most 1.5 %        0.32    0.46    0.23    transistors, 0.2 V swing
transfer_nonlinearity_bias_ends   at most 1.5 %        0.34    0.47    0.25    transistors, 4.5 and 5.5 uA
settling                          at most 1 mV         0.12    0.076   0.12    transistors, 0.315 fC
supply_current                    at most 120 uA       77.0                    transistors
readout_noise                     at most 600 uV rms   225     206     254     model, an estimate
readout_noise_stretch             at most 400 uV rms   225     206     254     model, an estimate
residual_offset                   at most 1.5 mV       0.39    0.41    0.52    transistors, 40 samples
untrimmed_offset_sigma            reported             1.36                    transistors, 40 samples
powerdown_current                 at most 100 nA                       0.44    transistors
wake_time                         at most 2 us         0.992   0.989   0.994   transistors, full rows
wake_time_stretch                 at most 1 us         0.992   0.989   0.994   transistors, full rows
wake_time_trim_ends               at most 2 us         0.992   0.989   0.994   transistors, codes 0, 31
wake_time_dark                    at most 2 us         0.992   0.989   0.994   transistors, codes 0, 16, 31
wake_time_long                    at most 2 us         0.992   0.989   0.994   transistors, 30 us down
wake_time_poweron                 at most 2 us         0.992   0.989   0.994   transistors, after power-on
wake_time_bias_ends               at most 2 us         0.992   0.989   0.994   transistors, dark, 4.5 and 5.5 uA
wake_first_row                    at most 1 mV         0.27    0.22    0.21    transistors, full rows
wake_first_row_trim_ends          at most 1 mV         0.27    0.23    0.22    transistors, codes 0, 31
wake_first_row_dark               at most 1 mV         0.030   0.014   0.035   transistors, codes 0, 16, 31
wake_first_row_long               at most 1 mV         0.27    0.22    0.20    transistors, 30 us down
wake_first_row_poweron            at most 1 mV         0.37    0.33    0.36    transistors, after power-on
wake_first_row_bias_ends          at most 1 mV         0.23    0.22    0.22    transistors, dark, 4.5 and 5.5 uA
readout_typical                   0.70 to 0.95         0.839                   transistors
readout                           at least 0.65        0.839   0.823   0.848   transistors
model_agreement                   at most 2 %          0.22    0.37    0.066   model against transistors
line_overshoot                    at most 100 mV       66.9    69.9    66.1    transistors
reset_history                     at most 1 mV         0.040   0.0014  0.057   transistors
flush_step                        at most 50 uV        2.92    2.18    3.34    transistors, codes 0, 16, 31
logic_bench                       0 failures           0                       Icarus
logic_reset                       0 unknown outputs    0                       Icarus
flow_setup_slack                  at least 0 ns        12.7                    OpenROAD, worst corner
flow_hold_slack                   at least 0 ns        0.087                   OpenROAD, worst corner
flow_violations                   0                    0                       OpenROAD
================================  ===================  ======  ======  ======  ==========================

Units: readout rows are CDS output per volt of FD swing, residual_offset is the worst sample at each
corner, and the flow's slacks are the worse of its ss_100C_1v60 and ff_n40C_1v95 timing with a 5 %
derate (setup 12.7 and 14.0 ns, hold 0.860 and 0.087 ns). The setup slack is taken over half a cycle
where a flip-flop on the falling edge gates SHR, SHS or TX. wake_time_stretch is a stretch row and gates
nothing. The wake_first_row rows give the worst error of the first row after the wake against the
settled row 3, over its valid window. Every wake row but the power-on rows follows a finished frame
that ends on a dark row and a power-down. The power-on rows read the first frame from the operating
point in power-down, where both holds sit below VSS, lower than any power-down leaves them.
flush_step is the largest excursion of the output after the flush starts inside the valid window.

settling is the CDS output of a dark row after a full row and of a full row after a dark row, at 0.315
fC, against the output predicted from FD's levels at the ends of SHR and SHS, with gain and offset
from the same rows on an eight times slower clock. FD follows the column through the pixel follower's
gate-source capacitance, so its own settling in the windows is counted as signal and not as error.
core_settling and macro_settling are measured in the same way. Against the same rows with both
settling windows 300 ns longer (SHR and SHS opening 300 ns and 600 ns later, TX moving with SHR, every
other edge in place), the output is off by 0.20, 0.12 and 0.15 mV at tt, ss and ff, and by 0.18 mV at
tt with 0.442 fC. These comparisons were run once outside CI, with ``signoff sim signoff/locds.toml
settling`` on the circuit of commit d76ffd2 and on a copy whose ``rtl/sequencer.sv`` moves SHR_LAST,
TX_FIRST, TX_LAST and SHS_LAST 6, 6, 6 and 12 cycles later.

The drawn core alone passes its own sign-off (``signoff run signoff/core.toml``), with zero DRC
errors, LVS matches and core_settling at most 0.25 mV. The whole macro passes ``signoff run
signoff/macro.toml`` on its flat extraction: macro_settling 0.12, 0.077 and 0.12 mV, the dark wake at
codes 0 and 31 at most 0.994 us with a first-row error of at most 0.043 mV, and macro_line_overshoot
68.1, 72.3 and 68.0 mV (tt, ss, ff).

Model
-----

The model (``model/``) estimates the readout noise and the CDS gain at each corner from ngspice runs of
the blocks at that corner, with the drawn core as extracted. A reset deck runs one flushed reset
through the drivers and gives the reset levels of FD, the column and the reference hold. The noise
decks hold FD and the holds at those levels, and the sample deck holds FD 0.1 V below its reset
level, half the full-scale swing, with SHS closed and VR at its held level.

The decks run with BH high, as in the samples: VBP floats at the level its diode gives at the end of
the reference sample, and VBN sits on its diode. Gains through the floating line are read by .ac at
10 kHz, because .tf sees no floating node.

The CDS gain is the product of four factors read from the sample deck's operating point:

=========  ======================================================  ======  ======  ======
factor     equation                                                tt      ss      ff
=========  ======================================================  ======  ======  ======
A1         gm / (g_load + G_sf (g_load + G_sel) / gds_sel)         0.870   0.855   0.880
A_h        (1 + C_ch / 2C_h) (1 - C_c / C_h)                       0.9994  0.9995  0.9993
A2         gm / (gm + gds + g_source)                              0.960   0.958   0.962
A_s        (1 - (1 + g) r) / (1 - r)                               1.0016  1.0013  1.0019
G model    A1 A_h A2 A_s                                           0.837   0.820   0.848
G frame    readout frame on transistors                            0.839   0.823   0.848
=========  ======================================================  ======  ======  ======

In A1, G is gm + gmbs + gds of the pixel follower (G_sf) and of the row select switch (G_sel), whose
source carries the signal, and g_load = gds + a gm of the sink. While SHS is closed the held VBP
follows OUTS through the source devices' gate-drain capacitance and moves VBN against the column
through the sink diode's PMOS feed, by a = v(VBN)/v(COL) = -0.0024 at tt. In A_h, C_h is the signal
hold with the follower gate it drives, its gate-source and gate-bulk parts bootstrapped by A2, C_ch
is the switch's channel capacitance, half of whose charge is left on the hold, and C_c is the
capacitance from the reference hold to the column and the signal hold, extracted inside the cells
and along the wires between them (the wiring subcircuit of ``spice/locds.sp``, which holds loads only). A2 holds no body term,
because each follower's well is tied to its source. A_s is what the held VBP leaves of the pair's
differential gain: OUTR moves by r = -0.0026 of OUTS through VBP, and the floating reference hold
passes it on with 1 + g, g defined below. The trim DAC at code 16 sinks 8.7 % of the signal
follower's current at every corner, and that share is in the operating point of A2.

The readout noise is the sum of the kT/C of both holds, the thermal noise of the devices before the
holds sampled twice through the column's first-order response, their flicker noise through the CDS
weighting 4 sin^2(pi f T) with T = 0.40 us between the two samples, and the noise of the devices after
the holds at the readout instant (thermal) and over the readout band (flicker). It is an estimate from
.noise at the reset level, because ngspice has no periodic noise analysis.

Each hold also keeps the follower output noise present when its switch opens. Once SHR opens, the
charge on VR is conserved, so VR follows OUTR by k = C_moving / (C_fixed + C_moving), the follower's
gate-source and gate-bulk capacitance against the rest of the hold. With OUT = A2 VR + n, n the output
noise with the gate driven, the output at the readout instant carries -g n(t1) on the reference side
and +g n(t2) on the signal side, with g = A2 k / (1 - k A2). A device whose output noise spectra are
S_r at OUTR and S_s at OUTS, taken with both holds driven, leaves

    sigma^2 = g^2 integral of [S_r + S_s - 2 sqrt(S_r S_s) cos(2 pi f T)] df

which is exact for a device that feeds one side and for one that feeds both in phase (``model/noise.py``).
At tt k = 0.388 and g = 0.596, and this stored share is 49 uV of the total.

The shares, in uV rms at the output, grouped by the block whose devices make the noise. The bias
group holds every device of the bias cell, through VBN into the sink and through VBP into the
followers and the trim DAC:

=====================  ======  ======  ======
share                  tt      ss      ff
=====================  ======  ======  ======
holds, kT/C            120.5   107.6   137.9
pixel, thermal         82.9    75.1    93.8
pixel, flicker         17.3    15.9    19.2
sink, thermal          105.2   100.3   115.0
sink, flicker          36.6    34.7    38.2
bias, thermal          57.4    52.0    63.9
bias, flicker          18.4    17.6    19.1
followers, thermal     107.1   97.5    123.8
followers, flicker     8.0     7.6     8.7
trim, thermal          37.5    33.4    44.2
trim, flicker          4.2     7.0     3.4
of these, stored       48.6    39.3    63.3
thermal only           220.5   201.5   249.8
total                  225.1   206.1   254.3
=====================  ======  ======  ======

The bias share is 60.3 uV at tt (thermal and flicker together), 54.9 uV at ss and 66.7 uV at ff.
Almost all of it is the sink diode and its PMOS feed, which are not held. The earlier sixfold diode gave 56.9 uV at tt
with a supply of 95.2 uA (doc/failures.rst).

Referred to FD, the total is an input noise of 3.24 electrons rms at tt (69.6 uV per electron),
3.37 at ss (61.2 uV per electron) and 3.21 at ff (79.2 uV per electron). The per-device shares are
written to ``contributions.csv`` in each run folder.

The time-domain check (``make noise-check CORNER=tt``, doc/noise_check.rst) injects each device's
thermal noise as seeded sources into 21-row dark frames and reads 181.7 uV over 120 rows (95 %
interval 161.3 to 208.1 uV) against the model's 187.7 uV of thermal noise without the hold share,
and 46.4 uV (41.2 to 53.2) for the bias group alone against the model's 53.1 uV. The hold switches'
kT/C and flicker noise are not injected. That record was made on the column before the present row
timing, pixel follower and bias sizes (T = 0.9 us, a sixfold sink diode) and was not run again.

``make test`` runs the model's own tests (``tests/``), among them kT/C from a switch's .noise, the
doubling of thermal variance under CDS and the refusal of a garbled operating point. The kit's
nfet_01v8 switch gives 0.862 of kT/C, outside the 1 % of the test, which stays a listed miss with its
attempts in ``doc/failures.rst``.

Curves
------

The transfer curve and its departure from a straight line, at tt, ss and ff (linearity bench):

.. image:: linearity.png

One dark-to-full row at tt, with the SHR and SHS windows shaded (``signoff sim signoff/locds.toml
settling --corner tt``, its deck rerun with the waveforms written):

.. image:: settling.png

The wake from power-down at tt, with the valid windows of rows 1 to 3 and the 1 mV band about the
settled output (``signoff sim signoff/locds.toml wake --corner tt``, rerun the same way):

.. image:: wake.png

The readout noise against the pixel follower's width at L = 0.35 um, at tt on the schematics
(``make sweep``), made before the present row timing and bias, with the width of that time (0.42 um)
dashed. The bias current sweeps are in ``doc/bias_sweep.rst``:

.. image:: noise_width.png

``make plots`` redraws these four. The first three were redrawn by ``make plots`` on commit d306e2b,
from single-bench runs at tt. The column macro (``make layout-plot`` redraws it from the GDS of
``make layout``), from the lower edge up trim_dac, buffer_pair, sample_hold, column_load, pixel, bias
and drivers:

.. image:: layout.png

The device tables behind the sizes (``make gmid``):

.. image:: gmid.png
