Design failures
===============

Each entry gives what failed, the cause that was found, and the fix. Figures name the run that
produced them.

FD pushed above VDD by the column
---------------------------------

The first whole-column run at tt, with control pulses in place of the sequencer, gave a CDS gain of
0.32. FD reset to 1.9 V, above VDD, and COL sat at 1.0 V, where the row select transistor, with its
gate at VDD, acts as the follower and clamps the column.

The soft reset can only pull FD up. During the reset the 2 pF column lags FD, and as it catches up
it lifts FD through the follower's gate-source capacitance after RST has stopped conducting. The
fix ramps RST up with a long pull-up in its driver, so the column follows FD while RST still holds
it. The pull-up is 12 um long and RST is high for cycles 0 to 3. With 8 um the first row after wake
was 3.3 mV off its settled value at ff, with 16 um 1.5 mV off at ss, and with 10 um 1.7 mV off at ff
(wake bench). At 12 um it is within 0.6 mV at every corner.

Driver leakage in power-down
----------------------------

The first powerdown run at ff, 1.98 V and 70 C read 309 nA against a limit of 100 nA. The final
inverters of the drivers, 0.15 um long, leaked about 53 nA each. Every driver device is now 0.5 um
long, and the same run reads 0.29 nA.

Dark output moved by the integration tolerance
-----------------------------------------------

The readout bench at tt gave a dark output between 2.7 mV and 8.0 mV, and a full-scale output between
157 mV and 170 mV, depending on the time step and ngspice's default tolerances. FD and the holds are
floating nodes that keep their charge for microseconds, so the local truncation error accumulates on
them. With ``reltol=1e-5 abstol=1e-14 vntol=1e-7`` and a maximum step of 5 ns, runs with maximum steps
of 5 ns and 10 ns agree within 0.2 mV. These options are set for every simulation in
``signoff/locds.toml``.

FD leakage was gmin
-------------------

The settling bench showed FD falling at 1.5 mV/us between samples, 2.8 pA. This was ngspice's default
gmin of 1e-12 S across each junction on FD, not the kit's junction current, which is about 3 fA at tt.
It made the stretched reference of the settling bench differ from the 4 us row by up to 10 mV. gmin is
set to 1e-15 S.

Column slower than planned
--------------------------

The noise model's .noise run gives a column pole of 1.9 MHz (time constant 84 ns) at tt, against the
18 ns planned. The pixel follower runs in strong inversion at the width chosen for the lowest noise per
electron (0.42 um), and its gate-source capacitance bootstraps the floating FD. SHR and SHS were
widened so that the column settles before each sample closes:

======  ================  ================
signal  planned cycles    cycles now
======  ================  ================
RST     0 to 2            0 to 3
SHR     4 to 7            4 to 11
TX      9 to 11           13 to 15
SHS     13 to 17          17 to 29
valid   19 to 79          31 to 79
======  ================  ================

With LEAD = 4 the first valid output after wake is at 1.75 us, inside the 2 us limit.

Dark pedestal set by the photodiode model
-----------------------------------------

The first photodiode model let PHOTO float up to FD while TX was high, then pinned it again as TX
fell. The charge on PHOTO depended on how long TX had been high, so the dark pedestal changed when
the phases were stretched and the settling bench read it as a settling error. The model now holds
PHOTO at the FD level while TX is high and delivers the photocharge into FD directly, so an empty
photodiode neither gives nor takes charge through the transfer gate.

No operating point at ss
------------------------

Every whole-column deck failed its operating point at ss, 1.62 V and 0 C, with NaN on every node.
The TX driver's pull-down, nfet_01v8 at W = 0.42 um and L = 20 um, sits on the edge of the kit's
longest bin and gives NaN there. It is now 16 um long.

VBP too slow for the first row
------------------------------

The wake bench at tt first read 5.7 us, because the first row after wake was 15 mV off its settled
value. VBP starts at VDD in power-down and its 5 uA leg had to pull about 3.7 pF of follower source
gates down by 1.2 V, which by hand arithmetic takes about 0.9 us. The follower outputs and wells were
still moving after SHR closed, and the followers' gate capacitance coupled that onto the holds. The
follower sources are now 40/2 um instead of 80/4 um, and the leg runs at 10 uA. The same bench reads
1.75 us at tt, ss and ff, and at trim codes 0 and 31.

Photocharge one part in 200 too large
-------------------------------------

The photocharge source in the benches was a current pulse with 1 ns edges whose height assumed a
flat top 1 ns shorter than the pulse. The charge was therefore 0.5% high in a 4 us row and 0.06% high
in the stretched reference, and the settling bench read the difference as 0.8 mV of settling error.
The current is now the charge over the whole pulse width.

Settling at ff
--------------

The settling row is still unmet at ff. The stretched reference holds FD for 7.2 us between the two
samples instead of 0.9 us, and at ff and 70 C the junctions on FD leak about 0.45 pA, which moves a
dark row by 1.6 mV. The attempts so far, each a whole settling run at tt, ss and ff:

=======================================================  ======  ======  ======
attempt                                                  tt      ss      ff
=======================================================  ======  ======  ======
tolerances, gmin, photodiode model, wider SHR and SHS    1.05    0.49    2.37
RST ramp for wake, rows full, dark, full                 1.47    1.16    1.64
photocharge pulse corrected                              0.70    0.50    1.64
FD diffusion halved to 0.5 um2                           1.69    1.19    0.75
=======================================================  ======  ======  ======

The last attempt lowers the leakage but lets the column bootstrap FD further, so the full-scale row
and the first row after wake at ff get worse (1.35 mV off at ff, wake bench). The design keeps the
1 um2 diffusion, and the row stays open at 1.64 mV.

Settling reference with a longer reset
--------------------------------------

The settling figure compared each 4 us row with the same row on a clock eight times slower, and the
slow clock stretched RST and TX as well. The longer soft reset left FD lower in the reference (1.4268 V
at the end of SHR in the 4 us full row, 1.4197 V in the stretched one, settling bench at tt), and the
4 us row read 0.7 mV above its reference, which no settling shortfall can do. At ff the figure was set
by junction leakage from FD over the longer hold, 2.3 mV in the stretched dark row against 0.3 mV in
the 4 us one, and read 1.64 mV.

In the slow frame the bench now cuts RST and TX back to 4 and 3 fast cycles, on the timing of a
sequencer edge, so only the gaps in which the column settles are stretched. The error is referred
to the FD difference between the ends of SHR and SHS in the same row. The slow frame's dark and full
rows give the gain and offset from that difference to the CDS output, and each 4 us row is compared
with its own prediction (settling_error_mv). The direct comparison is still printed
(settling_raw_mv). Figures from ``signoff sim signoff/locds.toml settling --corner X`` with the pixel
follower still 0.5 um long, in mV:

======  ==================  ================  =================
corner  settling_error_mv   settling_raw_mv   figure before
======  ==================  ================  =================
tt      0.26                0.35              0.70
ss      0.20                0.31              0.50
ff      0.49                1.64              1.64
======  ==================  ================  =================

With the column sink drawn at a quarter of its width the same bench read 3.87 mV at tt, 3.58 mV at
ss and 2.05 mV at ff.

Follower size from one width sweep
----------------------------------

The follower width had been chosen from a sweep of the output noise per electron at one length, and
the sweep's minimum sat at its narrowest width. The output noise alone kept falling as the follower
widened (289.1 uV at 0.42 um, 268.9 uV at 6 um, ``make sweep``), so it cannot set the size. The
sweep also built its own typical header without the simulator options of ``signoff/locds.toml`` and
read 289.1 uV where the model bench read 291.7 uV on the same circuit.

The sweep now uses the header that signoff writes for tt, sweeps the length at the narrowest width
as well, and picks the size of the lowest noise referred to FD (doc/noise_sweep.rst). That lies at
W = 0.42 um and L = 0.15 um, the smallest device the kit models, where the model reads 2.37 e- rms
and 226.9 uV rms against 3.36 e- rms and 291.7 uV rms at L = 0.5 um. The follower is now 0.15 um long.
Its larger transconductance makes the column settle faster, and the checks at the new size read:

============================================  =========================================
run                                           result
============================================  =========================================
model bench at tt                             readout_noise_uv 226.93 (sweep 226.93)
readout at tt                                 cds_gain 0.847, swing_mv 231.1
readout at ss                                 cds_gain 0.824, col_full 0.175 V
settling at tt, ss, ff                        0.0050, 0.0006 and 0.098 mV (raw 0.025, 0.0087, 1.97)
linearity at tt, ss                           nonlinearity_pct 0.47, 0.57
wake at tt, ff                                wake_time_us 1.75, 1.75
============================================  =========================================

The full-scale charge now gives 231 mV on FD at tt instead of about 200 mV, because C_FD fell from
1.54 fF to 1.42 fF.

With the faster column, the planted sink fault at a quarter of the sink's width no longer failed the
settling row (0.50 mV at tt). Below that width the column slews through its windows and the error
jumps (8.6 mV at 3 um, 39 mV at 2 um, tt). The fault in tests/faults/column_sink_width.patch draws
the sink 2 um wide, and the settling bench reads 38.96 mV at tt, 35.09 mV at ss and 48.47 mV at ff
with it applied.

Control lines beyond the rails
------------------------------

The readout bench at tt (``signoff sim signoff/locds.toml readout --corner tt``) showed TX at 2.39 V
and -0.72 V and RST at 2.24 V and -0.47 V. The slow edges came from long output devices whose gates
a fast first stage switched, and their channel charge went onto the 15 fF lines. The first fix kept
the long devices with their gates at a rail and put a short switch between them and the rail. The
source of the long device then swung instead, and TX reached 2.63 V and RST -0.56 V. With the switch
on the line side the long channel stays at its rail and the lines stayed within 0.15 V of the rails.

The fast drivers then set the worst case, with SHR and SHS 0.11 V beyond the rails, because their
second stages were driven by 0.5 um first stages in a fraction of a nanosecond. With first stages
2 um long the worst line was 77 mV out at tt, and with 4 um 68 mV. The readout bench now reads
``line_overshoot_mv`` 67.8 at tt, 69.4 at ss and 65.6 at ff.

The overshoot at the fall of RST had been lifting FD during the soft reset. Without it FD reset to
1.30 V instead of 1.43 V at tt and to 1.07 V instead of 1.26 V at ss, and COL at ss fell to 0.27 V at
the reset level and 0.10 V at full swing (readout bench).

Reset level remembered the previous read
----------------------------------------

The history bench (rows full, full, dark, full) at tt read the full row 1.55 mV higher after the dark
row than after the full row (``signoff sim signoff/locds.toml history --corner tt``), because the soft
reset ends in subthreshold and FD reset 22 mV higher after the dark row. The pixel now resets from a
reset drain line RD, which is pulled low while RST is high to empty FD.

A flush in the first cycles of RST made the history worse: 1.66 mV with RD low for two cycles and
1.27 mV with one, FD resetting 41 mV and 28 mV lower after the dark row. During the flush the column
falls at the 5 uA of its sink from the level of the previous row, so it starts each reset from a
different level and lifts FD by different amounts. The flush now fills the end of each row, cycles 60
to 79, where the column has 1 us to fall to its floor, and it continues into the next reset. The same
bench reads 0.016 mV at tt, 0.018 mV at ss and 0.021 mV at ff.

With the flush in place RST need not ramp, and RD ramps up instead through a 12 um pull-up. FD follows
RD, and the column that lags it lifts FD before RST falls, by the same amount in every row. FD resets
to 1.36 V at tt and 1.09 V at ss, and COL at ss is 0.28 V at the reset level and 0.13 V at full swing.

With RST high for cycles 0 to 3 and SHR from cycle 4 the first row after wake at ff was 1.1 mV off
its settled value, and wake_time became 5.7 us (``signoff sim signoff/locds.toml wake --corner ff``).
After RST falls the column comes down to the reset level at the 5 uA of its sink, while in the first
row the empty hold capacitor pulls it below that level. RST now ends after cycle 1 and SHR starts at
cycle 2, which gives the column two more cycles with the hold connected. The first row is then
0.24 mV off at ff, and wake_time is 1.74 us at tt, ss and ff.

Hold coupling in the first drawn core
-------------------------------------

With the first drawn core in place of the schematic, the readout bench at tt
(``signoff sim signoff/locds.toml readout --corner tt``) gave a CDS gain of 0.788 and a dark output of
6.5 mV, against 0.833 and -1.3 mV with the split schematics (the same command with ``--schematic``).
Exchanging one extracted block at a time for its schematic pointed at the buffer pair. Its VR and VS
gate tracks ran side by side for 48 um, and the PD track next to VS, so the extraction gave 4.9 fF
from VR to VS and 3.9 fF from PD to VS, and PD falls onto the VS hold at wake. In the hold array the
met4 lanes crossed units of the other hold, for another 2.6 fF from VR to VS.

A VSS track now runs between the VR and VS tracks, PD is a short track at the clamps, and each hold
unit reaches the nearest gap between units, where the VR lanes run up and the VS lanes down. The
couplings are 1.2 fF (VR to VS) and 0.16 fF (PD to VS) in the buffer pair and 0.25 fF in the holds,
and the same readout run gives a CDS gain of 0.824 and a dark output of 0.26 mV (0.830 and -0.83 mV
after the changes in the next section).

Column level in the core settling bench
---------------------------------------

The core settling bench first fed a column that reset to VDD - 0.75 V (1.05 V at tt) and started from
the operating point, where the holds float near 0.1 V. It read 12 mV at tt: the reset hold had been
pulled above the column by the follower's gate capacitance in the first row, and the NMOS switch,
with about 0.75 V of gate drive at that level, takes many rows to pull it back. With the holds
started at their levels (``.ic``) and rows full, dark, full, it read 0.44 mV at tt and 12.0 mV at ss,
where the dark row after a full one leaves the signal hold short of the column.

The readout bench at tt and ss puts the column's reset level at 0.62 V and 0.42 V (``col_reset``),
near VDD - 1.2 V, where the switch has 0.3 V more drive. The bench now uses that level and reads
below 0.01 mV at tt, ss and ff. A pixel that resets the column near 1 V would need wider or
complementary hold switches.

Hold coupling at wake
---------------------

With the drawn core the wake bench at tt (``signoff sim signoff/locds.toml wake --corner tt``) read a
first-row error of 1.28 mV and a wake time of 5.75 us, against 0.17 mV and 1.75 us with the split
schematics (``--schematic``). In power-down the holds drift far from their levels, so VS moves by
several hundred millivolts in the first SHS after wake, and any capacitance from VR to VS carries a
share of that step onto the held reset level. Dropping the VR-VS capacitors from the extracted
netlists of the same run brought the error back to the schematic's. The sensitivity is about 1 mV
a femtofarad.

Each follower island now joins the VR or VS track with one strap instead of four, and VSS tracks run
above and below the VR track, which leaves 0.37 fF between VR and VS in the buffer pair and 0.25 fF in
the hold array. The wake bench then reads 0.51 mV (1.75 us) at tt and 0.67 mV (1.75 us) at ss, but
1.19 mV at ff (5.75 us), against 0.56 mV on the schematic at ff. A met3 hop of the VR track over each
VS strap, with a VSS patch under it, raised the buffer's VR-VS capacitance to 0.45 fF and was taken
out. With the flushed reset of "Reset level remembered the previous read" in the same column, and the
pixel follower 0.25 um long, the wake bench at ff reads a first-row error of 0.80 mV and a wake time
of 1.74 us, so the row is met with 0.2 mV to spare.

Follower too short for the column at ss
---------------------------------------

The noise sweep puts the lowest noise referred to FD at L = 0.15 um, and the follower was drawn there.
With the flushed reset the same follower left the column at 0.22 V at the reset level and 0.08 V at
full swing at ss, where the sink leaves saturation, and the linearity bench at ss read 1.66 % against
1.5 % (``signoff sim signoff/locds.toml linearity --corner ss``). The same bench read 1.07 % at
L = 0.15 um with RST held two cycles longer, 0.87 % at L = 0.25 um and 0.64 % at L = 0.5 um.

At L = 0.25 um the sign-off run met every row, with 0.89 % at ss, but the column at full swing was
0.11 V at ss, below the 0.12 V from which the 5 uA sink is saturated. At L = 0.35 um the readout bench
at ss reads 0.27 V at the reset level and 0.13 V at full swing, and the linearity bench 0.70 %. The
follower is drawn at L = 0.35 um, the shortest length that keeps the column above 0.12 V. The model
reads 261.8 uV (2.92 e-) at tt on the schematics there, against 224.6 uV (2.34 e-) at 0.15 um
(``make sweep``).

Sink gate held by its pass device
---------------------------------

The first sign-off run with the flushed reset and the drawn core (``.ci/run`` on a clean clone)
gave a residual offset of 10.6 mV at ss for mismatch sample 7, against at most 0.80 mV in the other
119 runs. Its dark row showed the column still rising by 12 mV between the ends of SHR and SHS. At the
end of each flush the column rises from its floor, and the sink, which sits in triode during the
flush, couples that step onto its own gate through its drain. In that sample the minimum-size pass
device between VBN and the sink gate (0.42/0.15, gate at PDB) was close to off at ss and 0 C, so the
gate sat 45 mV high and recovered over a microsecond, and the sink current with it. With the pass
device 2 um wide the gate is back within 1 mV by the end of cycle 2 and the same sample reads 0.09 mV
(its trimmed deck rerun with signoff's ngspice start-up file).

Model gain at the wrong reset level
-----------------------------------

The model first took its reset level from a pixel held in a steady soft reset, with RD tied to VDD.
That put FD at 1.54 V at tt, where the flushed reset of the readout frame leaves 1.30 V, and the
column and both holds 0.2 V higher than in the frame. The follower pair's gain read 0.965 there,
against 0.958 at the signal hold's level in the frame, and the model's CDS gain came out 1.8 % above
the readout frame's 0.820 (``signoff sim signoff/locds.toml model --corner tt``). The reset deck now
runs one flushed reset through the drivers, from a steady flush to the end of SHR, and the gain is
read at the middle of the 0.2 V swing below that level. The same run then reads FD at 1.299 V against
the frame's 1.299 V, and the gain 0.37 % above the frame's.

Extracted units with drain and source swapped
---------------------------------------------

The extractor writes half of the follower fingers and of the follower source fingers with drain and
source exchanged. The model found the source fingers by the net on their drain, so it summed two of
the four, and it added currents of opposite sign, which put the trim's share of the follower current
at -46 %. Units are now found by the net on either diffusion, and their currents are summed as
magnitudes, which gives 8.6 % at tt. ngspice reports gm, gds and the gate capacitances of a
swapped unit as for its twin (both read by ``print`` in the model's sample deck), so those sums were
already right.

Switch noise below kT/C
-----------------------

The kT/C test (``tests/switch_ktc.py``) integrates the .noise spectrum of one kit switch onto a
0.5 pF MIM capacitor and compares it with kT/C of the node's whole capacitance. A kit poly resistor
in the switch's place gives kT/C within 0.02 %, but every kit transistor tried falls short, because
its thermal noise at zero drain-source voltage is below the 4kT/R of its channel conductance
(BSIM4 with tnoimod=1 in the kit's models). The attempts, each run once through the test's own deck:

===================================  ================
switch                               share of kT/C
===================================  ================
nfet_01v8 1/0.15 (the hold switch)   0.862
nfet_01v8 1/1                        0.893
nfet_01v8_lvt 1/0.15                 0.835
pfet_01v8 2/0.15                     0.849
===================================  ================

The case stays in the test as a listed miss, and the row stays in signoff/pending. The model's hold
term uses kT/C itself, so it sits about 16 % above what the kit's .noise gives for the hold switch.

Sequencer testbench on two Icarus versions
------------------------------------------

The first testbench wrote its expected lines as a packed struct with named assignment patterns
(``'{pd: 1'b1, ...}``), which Icarus 13 rejects as a syntax error. The constants are now plain
7-bit vectors. Debian's Icarus 12, which ``.ci/run`` installs on a machine without one, then
stopped on a string array initialised inside a function ("sorry: Assignment to an entire array or
to an array slice is not yet supported"). The line names now come from a case statement, and
``python3 tb/run.py`` gives the same figures under both versions.

Reset test waiting on a stopped clock
-------------------------------------

The first reset test stopped the clock and then waited for its rising edge, so the simulation never
ended and had to be killed. The clock is now stopped just after a rising edge, which also leaves it
high during the second reset as intended. In the testbench, each wait for a frame position gives up
after two frames and counts a structural error.

Dark first row after a wake
---------------------------

With full-scale rows the wake row was met everywhere, but with dark rows at ff row 1 read 1.09 mV off
(``signoff sim signoff/locds.toml wake --corner ff --at qfull=0``). SHS closed at cycle 17, after SHR
had opened, so VS climbed from about -0.08 V to the dark level while VR was already floating, and the
extracted VR to VS coupling carried part of that step onto VR. SHS now closes with SHR at cycle 2. The
same run then read 0.29 mV, before the clamp of the next note.

Column floating between frames
------------------------------

The last row of a frame has no flush and the sink is off in power-down, so COL kept its dark level
(0.81 V at ff) into the next frame, and the first reset started from it. A wake bench that runs a
frame ending on a dark row before the measured one read 2.52 mV in row 1 at ff and a wake time of
5.74 us. A clamp from COL to VSS gated by PD empties the column in a one-clock power-down, and the
same run reads 0.14 mV.

Linearity charge fixed at the tt swing
--------------------------------------

The linearity sweep used 0.315 fC at every corner, which then gave 0.175 V on FD at ss and 0.233 V at ff,
so at ss it showed 0.78 % where a 0.2 V swing gives 1.14 %. The bench now calibrates its charge on a
full first row. ngspice can't run an Icarus co-simulation twice in one process ("This VVP simulation
has already run and can not be reused"), so ``alterparam`` with ``reset`` was ruled out. The run
stops after the calibration row, scales the charge source and resumes.

Flush coupling onto the holds
-----------------------------

The flush bench at ff read a lasting step of 0.10 mV from cycle 60 to the end of the row. COL passed
under the VS collector outside the VSS plate, and the SHS switch sat 0.35 um off the mirror position
of the SHR switch, so COL coupled 0.18 fF onto VS and 0.11 fF onto VR. With the switches mirrored
and COL under the plate the lasting step is at most 2.8 uV.

Bias kick at the trim ends
--------------------------

After the coupling was balanced, the flush bench still swung by 107 to 142 uV at codes 0 and 31 and
11 to 19 uV at code 16, for about 250 ns from cycle 65. As the column reaches its floor, the sink
leaves saturation and its gate takes about 1.2 mV through the gate-drain capacitance. VBN also fed
the VBP leg, so VBP moved by about 2.5 mV, and the follower currents, which differ by the trim
current, moved their outputs unequally. Three repairs were run at ss and code 31:

=======================================================  ==============  ======================
repair                                                   flush step      wake row 1 at ss
=======================================================  ==============  ======================
VBP leg gate through three 0.42/8 nfets in series        16 uV           45 mV
VBP leg gate held through the flush by a switch on RD    71 uV           1.06 mV
sink gate line from its own diode fed from VBP           0.51 uV         0.005 mV
=======================================================  ==============  ======================

The first two delay VBP at the wake, so the follower outputs are still rising when SHR opens, and
the reference hold follows them through the follower's gate. The third is drawn. A single 0.42/60
filter device has no model bin in the kit, and a single 0.42/20 device failed the operating point at
ss, which is why the first repair used three devices in series.

Core settling source at the tt level
------------------------------------

The core settling bench fed the core from VDD - 1.2 V, which is 0.78 V at ff, while the column
resets to 0.817 V there. The bench now drives the column from the column's own pixel, drivers and
column sink (the subcircuits of spice/), so the reset level and the source impedance follow the
corner (0.5253 V, 0.2714 V and 0.8177 V at tt, ss and ff against 0.5254 V, 0.2729 V and 0.8165 V in
the readout bench). FD leaks about 0.33 mV/us at ff and 70 C, and the slow rows wait eight times
longer between the samples, so the error is taken against a line through FD, as in the settling
bench.

A parameter that signoff did not see
------------------------------------

signoff refused the wake bench's ``tpd`` at first, saying that the deck never uses it. Its scan of
the deck stops at a space inside a brace expression, and ``max(1, floor(...))`` had one. The space
was removed, and the deck is otherwise unchanged.

Bias hold switches too weak at ss
---------------------------------

The first bias hold used single switches, an nfet_01v8 of 0.42/0.15 on VBN and a pfet_01v8_lvt of
1/0.35 on VBP. The wake bench at ss read 9.74 us, with row 1 181 mV and row 2 1.4 mV off the settled
output (``signoff sim signoff/locds.toml wake --corner ss``). At ss, 1.62 V and 0 C, VBN sits near
0.64 V behind a regular-threshold NMOS, and VBP near 0.38 V, where the lvt PMOS does not turn on, so
the lines never reached their diodes in the refresh. Transmission gates of lvt devices (nfet 2/0.15 and pfet 2/0.35) brought the
same run to 1.74 us with row 1 0.24 mV off.

Held sink gate compresses full-scale rows at ss
-----------------------------------------------

With both bias lines held, transfer_nonlinearity at ss rose from 1.14 % to 1.55 % (linearity bench).
A held sink gate floats with the column through the sink's gate-drain capacitance, which grows from
2 fF at the reset level to 40 fF as the sink nears the edge of saturation at full swing (.op of the
sample deck at ss), so the sink current falls at the top of the sweep. At tt the held gate also
lowered the CDS gain from 0.818 to 0.789.

====================================================  ============  ==============  ============
attempt                                               gain at tt    linearity, ss   wake, ss
====================================================  ============  ==============  ============
VBN and VBP held, no hold capacitor                   0.789                         9.74 us
VBN held on 0.5 pF MIM, VBP held                      0.811         1.55 %          1.74 us
VBN held on 1 pF MIM, VBP held                        0.815         1.40 %          5.74 us
VBN held on 2 pF MIM, VBP held                                      run failed      9.74 us
VBN on its diode, VBP held                                          1.14 %
VBN on a sixfold diode fed from the held VBP                        1.18 %          1.74 us
====================================================  ============  ==============  ============

A hold large enough to cure the compression needs too long to charge from the 5 uA feed at the wake.
The 2 pF linearity run stopped on a division by zero, because its first row missed the 0.2 V swing.
VBN therefore stays on its diode, and the diode with its PMOS feed runs at six times the sink's
current, fed from the held VBP, so their noise reaches the sink six times weaker in power. The cost
is 26 uA of supply (95.2 uA at tt, supply bench).

Held VBP drooped at ff
----------------------

With VBP held, the settling bench at ff read 20.9 mV against 1 mV, and the dark output of a 4 us row
moved from -0.3 mV to -4.1 mV (``signoff sim signoff/locds.toml settling --corner ff``). The local
VBP pull-up in buffer_pair, a 0.84/0.15 pfet with its gate at VDD, leaks 1.9 nA at ff and 70 C with
0.75 V across it (.op of the lone device), and the held line drooped through the eight times longer
rows of the stretched reference. At 0.5 um the same device leaks 0.18 pA, and the run reads 0.070 mV.
The pull-up is drawn 0.5 um long in buffer_pair.

Noise check frame stopped on its time step
------------------------------------------

The first ``make noise-check CORNER=tt`` ran every frame to the end but one: the bias group's frame
with seed 3 stopped on "timestep too small", so the bench failed and wrote no record. A TRRANDOM
step had met a control-line edge despite the odd start delay. A frame that stops this way now runs
once more with its noise steps shifted by a quarter step, and ``python3 -m model.noise_check
--resume`` finishes a run from its folder. The record of doc/noise_check.rst was finished that way,
and says so.

Short sampling windows on the first pixel follower
--------------------------------------------------

To bring the first valid output within 1 us of the wake, the row was shortened ahead of its valid
window. With the 0.42/0.35 pixel follower the column settled too slowly for the new windows. Its pole
on 2 pF is 2.5 MHz at tt (model bench), and after a reset or a transfer COL crept to its level with a
time constant of about 80 ns at ss, read from the settling bench's waveforms. The dark output then
moved by the unsettled reset level and the full rows compressed. A wider follower raises the pole and
lowers Vgs, and the remaining error came from the reset level still creeping as SHR opened, which
also set the model against the transistors. SHR was given a cycle more and TX a cycle less.

=============================================  ==========  ==========  =========  ==========
attempt (LEAD, SHR, TX, SHS, follower W/L)     settling    linearity   wake       agreement
                                               ss          ss          ss         tt
=============================================  ==========  ==========  =========  ==========
3, 2-5, 7-9, 2-13, 0.42/0.35                   4.17 mV     1.94 %      4.89 us
2, 2-6, 8-10, 2-15, 0.42/0.35                  2.11 mV     1.46 %                 2.32 %
2, 2-6, 8-10, 2-15, 1/0.35                     0.40 mV     0.71 %      0.94 us    1.46 %
2, 2-6, 8-10, 2-15, 2/0.35                     0.22 mV     0.55 %      0.94 us    1.44 %
2, 2-7, 9-10, 2-15, 1/0.35                     0.36 mV     0.60 %      0.94 us    0.72 %
=============================================  ==========  ==========  =========  ==========

Each figure is from ``signoff sim signoff/locds.toml BENCH --corner CORNER`` with the settling,
linearity, wake and model benches. In the first attempt the first row after the wake missed 1 mV
(2.14 mV at ss, 2.31 mV at tt), so the wake figure fell to row 2. The 2/0.35 follower settles faster but adds more
FD capacitance, so 1/0.35 was kept. Its input noise is 3.3 e- rms at tt against 2.7 e- before.

The last row of the table read 0.70 mV at ff, 30 % inside the limit and no more. At ff the reset
level and the kick that TX leaves on the column decay with a time constant of about 72 ns, because FD
follows COL by about half through the wider follower's gate (waveforms of the settling bench at ff).
A one-cycle wake with SHR a cycle longer left the bias unsettled for the first row (wake_time_dark
4.94 us and a first-row error of 6.4 mV at ss, model_agreement 2.09 % at tt). SHS held a cycle
longer reads 0.24 mV at ff, and a one-cycle TX with SHS as before reads 0.19 mV. The two-cycle TX
was kept for the charge transfer, and SHS closes at the end of cycle 16, so the first valid output
comes 20 cycles after the clock edge that lowers PD.

Supply margin from the sink diode
---------------------------------

The sixfold sink diode of the bias hold left the supply at 95.2 uA at tt, 21 % inside 120 uA. A
threefold diode and feed read 79.8 uA, and the bias share of the readout noise rose to 68.9 uV of
thermal noise at tt. A fourfold diode with the VBP leg at 7.5 uA instead of 10 uA reads 81.6 uA and
59.6 uV (supply and model benches at tt), and was kept.

First row at the low end of the bench current
---------------------------------------------

With the bench current 10 % low, the first row after the wake read 0.70 mV off the settled row at
ss (``signoff sim signoff/locds.toml wake_bias_ends --corner ss``, ibias=4.5u), inside 1 mV but not
30 % inside it. In power-down VBP sits at VDD, and with the leg at 6.75 uA it had not slewed to its
level on the follower sources' gates by the end of the four refresh cycles before the first hold. A
second leg and PMOS of the same sizes now join VBPD while BH is low, which doubles the slew at the same
level, and the row reads 0.030 mV. The first version gave the second PMOS its own diode behind the
switch, whose level held VBP 4 mV low and raised the supply to 84.3 uA at tt. With its gate on VBPD
the supply reads 82.0 uA.

Core settling bench kept a three-cycle TX
-----------------------------------------

The core's own settling bench drives RST, RD and TX itself, and held TX for three cycles after the
sequencer's TX was cut to two. SHS then opened four cycles after TX instead of six, and core_settling
read 0.87 mV at ff in the sign-off run and 1.19 mV at ff_cap_high among the crossings. The row timing
now gives the bench ``tx_end`` as well, and the bench takes the TX width from it: 0.27 mV at ff and
0.43 mV at ff_cap_high (``signoff sim signoff/core.toml core_settling --corner ff``). The settling
bench's stretched frame had the twin of that slip: it cut TX at a fixed cycle 13 plus three fast
cycles, so after the timing moved its slow-frame TX was 800 ns wide instead of the fast width. It now
takes RST and TX from ``reset_end``, ``tx_first`` and ``tx_end`` as well, and its TX reads 103 ns in
both frames. The settling figures did not move in the third digit.

Trim search cost
----------------

The trim deck first read the first dark row after the wake late in its valid window, with its holds
started at the levels of a short priming run, because from the operating point they start near 0 V and
their first step kicks the held VBP by 0.3 mV in row 1. With the cost dominated by each process's
start and by the clock edges, that search cost 0.72 of the deck at commit 8067933 in CPU time
(``signoff sim signoff/locds.toml trim --corner tt --samples 2 --seed 5`` on both, run together).
Reading the row over cycles 20 to 29, early in its valid window, ends each run 50 cycles sooner, and
the same pair of runs reads 0.54. Between the two windows the held output of one sample moves by
0.3 to 1 uV.

Planted faults that stopped reaching the benches
------------------------------------------------

Three planted faults (the column sink's width, the column clamp, the pixel follower's drain) edited
only the block netlists under ``spice/``. Once pixel and column_load were drawn, every bench simulated
their extraction, so those edits no longer changed what ran. Each patch now makes the same slip in
``layout/locds.py`` and in the netlist, the patched blocks still match in LVS
(``signoff run signoff/macro.toml --only lvs`` on a patched copy), and the rows that guard them judge a
consistent but faulty column.

Sink probe of the linearity bench
---------------------------------

The linearity bench read the sink's saturation voltage from ``@m.xdut.xload.xmsink...[vdsat]``. The
extracted column load renumbers its devices, so the measure found nothing and voided the run at tt. A
bench copy of the sink now sits at the sink's own gate and drain voltages (a unit-gain copy of COL), and
the bench reads its saturation voltage instead.

Wiring loads switched by the configuration
------------------------------------------

The wiring loads between blocks must be in the decks where the blocks are extracted one by one and out
of them where the top cell is extracted whole. An ``.if (wiring == 1)`` block in ``column.inc`` made
ngspice lose the kit's own parameters (``Undefined parameter [rrdl]`` and others) and stop. The loads
now carry ``m={wiring}``, and each configuration sets ``wiring`` in a file of ``[spice] include``.

First top cell
--------------

The first drawing of the top cell failed DRC at two places. The COL via2 above the sample-and-hold sat
0.31 um from the cell's VSS plate, under the 0.4 um that met3 wider than 3 um needs, and the met4 to
met2 stacks on the hold tracks left met3 pads of 0.16 um2, under the 0.24 um2 minimum. The via moved
0.2 um up and the stacks got 0.5 um met3 pads. The LVS of the top cell also reads the port order from
the abstract, so ``make check`` now builds the LEF first.

Row lines kicked past the rails in the drawn column
---------------------------------------------------

The first sign-off run with every block drawn read line_overshoot at 266 mV at ss. The drivers' output
band had RD between RST and TX, and RD is held high only through its long pull-up, so the RST edge at
the start of each row lifted it above VDD before its pull-down took over. In the flat extraction the PD
and PDB lanes also ran side by side over the strip's height (24 fF between them), and PDB went 215 mV
below VSS at the wake. TX and RD now sit at the ends of the drivers' band with VDD shields beside
them, the pixel has VSS shields between its row lines, no band or lane puts a complementary pair side
by side, and grounded lanes run between the row lines' lanes. line_overshoot reads 69.9 mV at ss and
macro_line_overshoot 72.3 mV (design review, cases L1 and L2).

Model lost the pixel's devices
------------------------------

The model bench found the pixel follower, the reset and transfer gates, the row select and the sink by
instance name. The extraction renumbers them, so the bench stopped with ``no device XMsf in cell
pixel``. They are now found by their gate nets, as the core's devices are, and the junction on FD is
read from the terminal that the extraction puts on FD.

Hold plate joined to VSS only through the substrate
---------------------------------------------------

The top cell's met3 stubs from the inner VSS lanes to the sample-and-hold's VSS plate took the plate's
place in the cell's own frame, not the mirrored one, and ended 13.5 um below it. The plate then met
the column's VSS only through the substrate under the cell's p-tap, which LVS counts as a connection,
so every check passed. Found by reading the top cell's code, and checked on the GDS (the stubs' overlap
with the plate was 0 um2). The stubs now take the plate's place from the placed cell and overlap it by
1.2 um2 each.

First frame with discharged holds
---------------------------------

The first frame after power-on, and a frame after a power-down long enough for the holds to leak to
VSS, read its first row 1.45 mV (dark) and 1.42 mV (full row) off the settled row at tt and 1.83 and
1.72 mV at ff, so the first valid row was row 2 at 4.99 us (``signoff sim signoff/locds.toml
wake_poweron --corner ff``, before the fix). Every wake bench had followed a finished frame and a short
power-down, after which the holds return to their level when the outputs rise at the wake. SHR and SHS
then closed at cycle 2, as RST fell and BH froze VBP. Discharged holds pulled the column down by 0.37 V
while FD floated, FD followed through the follower's gate-source capacitance, and the column was
still creeping back at both samples. The outputs, rising from their power-down clamp, also lifted the
just-held VBP by 7.8 mV at ff.

The holds must close while RST still drives FD, which absorbs their step, but not while the
outputs are still rising from their clamp, because that rise lifts the column through the followers'
gates and the soft reset cannot pull FD back down. At the low end of the bench current the outputs
slew at about 10 V/us and are still rising two cycles into the first row. The row now has a third reset
cycle, the holds close half a cycle into the second, and SHR opens at the end of cycle 8, six cycles
after RST falls as before. TX then rises half a cycle after SHR opens instead of a cycle after, which
keeps the valid window at cycle 18. Attempts, each a change of the sequencer alone, with the
first-row error of ``wake_poweron`` (dark, full row) and of the dark wake after a frame with the
bench current at 4.5 uA (``wake_bias_ends``), which read 0.05 mV at tt before:

=====================================================  ==============  ==================  ===============
change                                                 poweron, ff     poweron, tt         4.5 uA, tt
=====================================================  ==============  ==================  ===============
BH from cycle 5 or 7                                   1.33, 1.36
holds from cycle 0, onto the flushed column            0.028, 0.75                         1.27 (ss)
RST to 2, holds at 2, SHR to 7                         1.32, 0.98
holds at 1                                             0.51, 0.08      0.48, 0.02          0.94
holds at 1, BH from cycle 4 or 6                       0.42, 0.03      0.45, 0.04          0.93 (ss)
RST to 2, holds at 2, SHR to 8, TX at 9                0.68, 0.46      0.63, 0.40          0.09
RST to 2, holds at 2, SHR to 8, TX at 9.5              0.63, 0.43      0.60, 0.39          0.045
RST to 2, holds at 1, SHR to 8, TX at 9.5              0.21, 0.15      0.21, 0.22          0.51
RST to 2, holds at 1.5, SHR to 8, TX at 9.5 (kept)     0.36, 0.16      0.37, 0.14          0.23
=====================================================  ==============  ==================  ===============

With TX rising on the edge where SHR opens, the dark output moved by 3.8 mV at tt and by 1.9 to
5.0 mV over the corners, more than the residual offset can carry. The holds at 1 were landed first
(commit ca8c34d) and passed the sign-off, with the first row at 4.5 uA 0.85 to 0.94 mV off at every
corner. A threefold VBP refresh boost, and a boost leg twice as strong, both on the schematic with the
holds at 1, read 1.22 mV at ss and 0.59 mV at tt with 4.5 uA, against 0.57 and 0.56 mV without
them, because the outputs' slew, not VBP, sets when they have risen. In the sign-off run of commit
d306e2b the first row reads at most 0.37 mV after power-on and 0.23 mV at 4.5 uA, and the closest case
found is the dark first row after power-on at the ff_cap_high crossing, 0.84 mV (doc/crossings.rst).
