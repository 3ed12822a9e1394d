Sequencer verification
======================

The sequencer (``rtl/sequencer.sv``) is a three-state machine (idle, wake, read) with a cycle and a
row counter. Its outputs are decoded from the next state and registered, and an asynchronous
active-low reset puts it in power-down. The row timing it produces is in the datasheet's Row timing
section. Two parameters set the frame:

=========  =======  ==============================================
parameter  default  meaning
=========  =======  ==============================================
LEAD       2        cycles of wake between PD falling and row 0
ROWS       3        rows read in each frame
=========  =======  ==============================================

The testbench and the reset test run in Icarus, and the layout comes from the stock OpenROAD flow.
Each is a command bench of ``signoff/locds.toml`` with no corners.

Testbench
---------

``tb/sequencer_tb.sv`` holds a reference model of its own. The model counts clock edges from the
accepted frame request and derives the wake, the row, the cycle in the row and every line from that
count, so it shares no expression with the RTL. Every output is compared with the model a quarter of
a cycle after each rising and each falling clock edge, so SHR, SHS and TX must be low in the first
half of their first cycle and high in its second, and once more 1 ps after the asynchronous reset is
asserted. An output that changes away from a rising clock edge or a reset edge counts as a mismatch,
except SHR, SHS and TX on a falling edge.

The stimulus runs a wake and every row of a frame, with frame requests during the wake and in the
middle of a row, which must be ignored. A second frame is requested with ``start`` held high across
its end, which must start a third frame one idle cycle later. The third frame is cut by an
asynchronous reset in the middle of row ROWS/2, away from both clock edges and with ``start`` high
during the reset, and a fourth frame follows the reset. The model's own counts of completed frames,
rows read, reset frames and ignored requests are checked at the end, and a wrong count is a
structural error.

``tb/run.py`` compiles and runs the testbench and the reset test for each of these settings:

====  ====  =====================================
LEAD  ROWS  case
====  ====  =====================================
2     3     the design's values
0     1     no wake, a single row with no flush
1     5     a one-cycle wake, five rows
90    2     a wake longer than a row
====  ====  =====================================

It prints ``failures``, the mismatching output samples and structural errors of all settings, and
``unknown_outputs``. A missing tool, a compile or simulation error, or a line of output that it does
not recognise ends the run with an error instead of figures. The bench runs in under a second:

.. code-block:: sh

   signoff sim signoff/locds.toml logic --corner tt
   python3 tb/run.py

Reset test
----------

``tb/reset_tb.sv`` starts with the clock and ``rst_n`` unknown and ``start`` undriven, and asserts
the reset 7 ns in. Every output is sampled 1 ps after the reset is asserted, then every 10 ns while
the clock is unknown, undriven and stopped low, and at every falling edge once the clock runs in
reset with ``start`` unknown and then high. After the release it samples every cycle of a whole
frame. A second reset is asserted in the middle of a row with the clock stopped high and ``start``
unknown. Each output sample that is not 0 or 1 counts towards ``unknown_outputs``, as does any
change to an unknown level after the first reset. Unknown outputs in the testbench add to the same
figure.

Flow
----

``flow/config.mk`` and ``flow/constraint.sdc`` put the sequencer through the stock OpenROAD flow on
sky130hd, on a 60 um by 60 um die. The flow repairs at two corners, ss_100C_1v60 and ff_n40C_1v95,
with a hold margin of 0.1 ns. The clock is 50 ns, inputs and outputs take 20% of the period outside
the block, and each output drives 20 fF.

``flow/run.py`` runs the flow to its final database in ``$SIGNOFF_DIR`` (``build/flow`` by hand),
with two cores. It then times ``6_final.odb`` with the flow's SPEF in OpenROAD (``flow/timing.tcl``),
once at each corner with only that corner's Liberty loaded and a derate of 0.95 early and 1.05
late, and prints the worse slack of the two. ``route_violations`` is the sum of the detailed
router's DRC markers and the antenna pin violations of its final check. The reports must agree
with the route log, and a missing report fails the run.

The figures below are from ``signoff sim signoff/locds.toml flow --corner tt``, whose per-corner
lines are in the run's ``command.log``.

==============================  ==============  ==============
figure                          ss_100C_1v60    ff_n40C_1v95
==============================  ==============  ==============
setup slack                     37.604 ns       39.039 ns
hold slack                      0.828 ns        0.095 ns
timed endpoints                 50              50
==============================  ==============  ==============

===============================================  ======================
figure                                           value
===============================================  ======================
detailed-route DRC markers                       0
antenna violations                               0
cells besides fill and taps                      117
flow to the final database, two cores            168 s
===============================================  ======================

The worst hold path at the fast corner runs from one state register to another through two gates.

Planted fault
-------------

``tests/faults/sequencer_shs_late.patch`` decodes SHS from the present cycle count instead of the
next one, so SHS opens and closes one clock late in every row. Applied to a copy of the tree, the
testbench reads ``failures = 82`` (``python3 tb/run.py``), and the sign-off's fault check catches it
on the ``logic_bench`` row.
