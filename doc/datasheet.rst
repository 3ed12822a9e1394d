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
the edge that ends its last.

==============  ================================  ======================
signal          cycles                            time in row
==============  ================================  ======================
SEL             0 to 79                           whole frame
RST             0 to 1                            0 to 0.1 us
SHR             2 to 11                           0.1 to 0.6 us
TX              13 to 15                          0.65 to 0.8 us
SHS             17 to 29                          0.85 to 1.5 us
valid           31 to 79                          1.55 to 4 us
RST, RD (low)   60 to 79, in every row but last   3 to 4 us
RST, RD (low)   the LEAD cycles of wake           before the first row
==============  ================================  ======================

After its asynchronous reset the sequencer is in power-down: PD high and every other line low. A
frame request lowers PD and raises SEL, and the first row starts LEAD cycles later (LEAD = 4). PD
rises again after the last row.

Blocks
------

=============  ========================================================================================
block          contents
=============  ========================================================================================
pixel          RST and SF on nfet_01v8_lvt, TX and SEL on nfet_01v8, 1 um2 FD diffusion, RST drain on RD
column_load    5 uA sink on nfet_01v8, W/L = 16/2, gate fed from VBN through a pass gate
bias           NMOS diode for IBIAS, 10 uA VBP leg into a PMOS diode, power-down pull-down and pull-up
drivers        two CMOS inverters a line, RD ramped up and TX pulled down through long devices with rail gates
sample_hold    two nfet_01v8 switches, two 0.5 pF holds of four cap_mim_m3_1 units each, common-centroid
buffer_pair    pfet_01v8_lvt followers W/L = 300/0.5 in 16 fingers, 20 uA pfet_01v8 sources W/L = 40/2
trim_dac       2 uA reference into a 22-unit diode, 31 units of 91 nA, steered by bit pairs
=============  ========================================================================================

The reason for each size is given beside the device in ``spice/``. The device tables that the sizes
come from are made by ``make gmid`` (``sizing/gmid.py``).

Performance
-----------

The figures, their runs and whether each limit is met are in the results table of the README. The
transfer curve below comes from the linearity bench of the same sign-off run, at tt, ss and ff
(``make plots`` redraws it from that run's logs).

.. image:: linearity.png

The drawn core (``make layout-plot`` redraws it from the GDS of ``make layout``), from left to right
sample_hold, buffer_pair and trim_dac:

.. image:: layout.png

The device tables behind the sizes:

.. image:: gmid.png
