Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was read against the plan
later. The table gives each failing case, its severity, the fix, and the test or run that covers it.
Unless a run is named otherwise, the figures come from the sign-off run of 2026-12-22
(``signoff run signoff/locds.toml``), which simulates every bench at tt, ss and ff.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Followers on pfet_01v8 leave 0.12 to 0.17 V of source headroom at ss, 1.62 V and 0 C.
     - binding
     - Followers on pfet_01v8_lvt, each in its own n-well tied to its source.
     - The readout bench prints ``headroom_v`` (VDD - OUTR at the reset level) at every corner: 0.87 V
       at ss against 0.35 V.
   * - R2
     - The headroom chain at ss does not close with a 10 uA strong-inversion sink.
     - binding
     - 5 uA sink at gm/ID about 19, saturated from about 0.1 V, and a 0.25 V over-range point in the
       linearity sweep.
     - The readout bench prints FD at reset (``fdr1``) and the column at reset and at full swing
       (``col_reset``, ``col_full``): 1.06 V, 0.27 V and 0.126 V at ss against 0.80 V, 0.28 V and 0.12 V.
       The column at reset is 10 mV short of the plan's figure, and at full swing it stays above the
       0.12 V from which the sink is saturated. The linearity bench runs at ss in every sign-off run,
       with the over-range point 3.7 % below the line there (``overrange_pct``), and its row is met at
       0.78 %.
   * - R3
     - Power-down polarity and ports did not fit, so VBP could not reach VDD.
     - binding
     - Top port PDI; the drivers alone make PD and PDB; bias, column_load and buffer_pair take both.
     - The powerdown bench prints VBP, VBN, OUTR, OUTS, PD and PDB beside the current. At ff it reads
       0.20 nA with VBP at 1.98 V and the outputs at 0 V.
   * - R4
     - The first row sampled before the bias had settled.
     - binding
     - The trim DAC on its own gate line. VBP was still slewing for about 0.9 us at 5 uA by hand
       arithmetic, so its leg was raised to 10 uA (doc/failures.rst). With the bias hold VBP is
       refreshed in the wake (LEAD = 2 cycles) and in each row's two reset cycles, and a second leg and
       PMOS double its current while BH is low, so the leg runs at 7.5 uA.
     - Wake rows at every corner and at both ends of the bench current. A wake whose bench current
       stops with the power-down and returns 300 ns after the measured frame's PD falls (``signoff
       sim signoff/locds.toml wake --corner tt --at tbias_late=300n``, run by hand at tt and ss, the
       bench's ``bias_delay_ns`` reading 329 and 326 ns) moves the first valid row to row 3, 8.99 us
       at both corners, because row 1 is held before the current arrives and row 2's 100 ns refresh
       does not bring VBP back from VDD. The datasheet requires IBIAS to be on when PD falls.
   * - R5
     - A settling figure read against a long hold cannot fail.
     - binding
     - The settling bench compares the same rows with every phase stretched eight times, for a
       full-to-dark and a dark-to-full pair.
     - Settling bench at every corner, with the stretched reference of case C2 below. The planted
       fault tests/faults/column_sink_width.patch (a column sink drawn 2 um wide instead of 16 um)
       fails the row.
   * - R6
     - The wake figure could be read before any output was valid.
     - binding
     - Full-scale charge in rows 1 to 3. The figure runs from PD falling to the start of the valid
       window of the first row that stays within 1 mV of row 3. With no such row the figure's division
       fails and so does the run.
     - Wake bench. Note that row 3 is its own reference, so a run in which no bias current ever arrives
       (``--at tibias=20e-6``, run by hand at tt) still qualifies row 3 and prints 9.75 us, a miss.
   * - R7
     - The state before reset was not power-down.
     - binding
     - Asynchronous reset to PD high and every other line low; bridges drive 0 V for low and unknown.
     - The readout and wake benches print ``idle_current_na`` before the frame request: 0.017 nA at tt.
   * - R8
     - The offset figure left out the dark pedestal.
     - binding
     - The offset is the dark CDS output on the real sequence, TX pulsed with no charge; TX at minimum
       area with a slow falling edge.
     - The trim bench measures dark rows on the real sequence and prints ``pedestal_mv``.
   * - R9
     - Trim units mirrored from VBN were too small to match.
     - binding
     - The DAC has its own reference leg from VBP and its own gate line; units of 3.4 um2.
     - The trim bench prints ``step_mv`` for every sample and corner.
   * - R10
     - The trim step drifts with temperature while the offset does not.
     - binding
     - Followers with W*L = 150 um2.
     - ``untrimmed_offset_sigma`` is 1.27 mV over 40 samples at tt. The worst residual over 120 runs
       is 0.82 mV (ff, sample 36).
   * - R11
     - The follower noise line left no room for its flicker noise.
     - budget
     - The model integrates follower flicker over the readout band, after the hold.
     - The model bench prints each source's share at every corner.
   * - R12
     - The CI budget left out the trim search and the kit's .lib cost.
     - budget
     - Three short ngspice processes a run, on the flattened header.
     - A trim run took 18 s to 28 s of one core over the 120 runs (median 22 s), read from its run
       folders. The whole ``.ci/run`` time is in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - With the trim at code 0 or 31 a slow DAC gate line leaves the first valid output after wake
       wrong by several millivolts, which a wake bench at mid code hides.
     - binding
     - The DAC reference leg runs at 2 uA into a 22-unit diode, so VBT carries about 0.9 pF, and VBP
       settles in about 0.15 us.
     - Project row ``wake_time_trim_ends``: the wake bench at codes 0 and 31 at every corner, 1.74 us
       at worst.

Review of the first circuit
---------------------------

The first whole column was read as netlists and waveforms, and single benches were run at one corner
each. Each case was reproduced with the bench named before its fix. Unless a run is named, the figures
after the fix are from the sign-off run given in the README, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Control lines swing beyond the rails. In the readout bench at tt TX reached 2.39 V and -0.72 V
       and RST 2.24 V and -0.47 V, and SHR and SHS 0.11 V beyond the rails.
     - binding
     - Each slow edge comes from a long device with its gate at a rail, behind a 0.5 um switch on the
       line side. First stages are 4 um long, so the output gates slew in about a nanosecond.
     - Project row ``line_overshoot``: the readout bench prints ``line_overshoot_mv``, the worst
       excursion of RST, RD, TX, SEL, SHR, SHS, PD and PDB beyond either rail, at most 100 mV at every
       corner. 67.8 mV at tt, 69.4 mV at ss and 65.6 mV at ff in the sign-off run.
   * - C2
     - The settling figure also stretched RST and TX, so the reference reset FD to another level and
       the figure could read 0.7 mV with no settling error at all, or hide a real one.
     - binding
     - The slow frame keeps the soft reset and TX at their fast widths and stretches only the settling
       gaps. The error is referred to the FD difference sampled in the same row (``settling_error_mv``),
       and the direct comparison is printed beside it (``settling_raw_mv``).
     - Locked row ``settling``: 0.0094 mV at tt, 0.010 mV at ss and 0.034 mV at ff in the sign-off run,
       on the extracted core. The planted fault tests/faults/column_sink_width.patch (the sink drawn
       2 um wide) fails the row in the same run. Applied to a copy of the tree, it read 45.2 mV at tt (``signoff sim
       signoff/locds.toml settling --corner tt``).
   * - C3
     - The soft reset remembers the previous read. A full row read 2.21 mV more after a dark row than
       after a full row at tt.
     - binding
     - Flushed reset: the reset drain is a row line RD, held low with RST high from cycle 60 of each
       row, and released at the start of the next row, so every soft reset starts from an empty FD.
     - Project row ``reset_history``: the history bench (rows full, full, dark, full) prints
       ``reset_history_mv``, at most 1 mV at every corner. 0.19 mV at tt, 0.14 mV at ss and 0.26 mV at
       ff in the sign-off run.
   * - C4
     - The follower width had no stated criterion, its optimum sat at the end of one width sweep, and
       the sweep's typical header lacked the simulator options of the sign-off.
     - design
     - The criterion is the CDS output noise referred to FD, in electrons, with the output noise
       beside it. The sweep covers length at the narrowest width and width at the best length, on
       signoff's own tt header. The lowest point (0.42/0.15) leaves the column too low at ss, so the
       follower is drawn at 0.42/0.35, the shortest length that keeps the column at full swing above
       0.12 V at ss.
     - ``make sweep`` writes doc/noise_sweep.rst. Its point at the drawn size, 258.1 uV with the
       model's flushed reset, equals ``signoff sim signoff/locds.toml model --corner tt --schematic``
       (258.06 uV).
   * - C5
     - CI never printed the pending list, so a reader of CI could not see what is not built.
     - process
     - ``.ci/run`` prints signoff/pending under a heading after the sign-off runs, whatever their
       result.
     - The CI log of the clean run given in the README ends with the list.
   * - C6
     - ``make gmid`` and ``make plots`` stopped on a clean machine for lack of matplotlib.
     - process
     - Both targets depend on ``make plotting``, which installs matplotlib where it is missing.
     - ``make plotting`` run on this machine, where matplotlib was missing, installed it.

Review of the model and the sequencer
-------------------------------------

The model was compared with the transistors at every corner, its measurements were given tests with
known answers, and the sequencer was given a reference model of its own. These cases failed on the way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The model took its reset level from a steady soft reset with RD at VDD, 1.54 V on FD at tt
       against 1.30 V after the flushed reset of the frame, and read the follower gain 0.2 V too high.
       Its CDS gain came out 1.8 % above the frame's.
     - binding
     - The reset deck runs one flushed reset through the drivers, and the gain is read at the middle of
       the swing below that level.
     - Locked row ``model_agreement``: 0.37 %, 0.31 % and 0.63 % at tt, ss and ff in the sign-off run.
       The planted fault tests/faults/pixel_follower_drain.patch fails the row (72 % at ss).
   * - M2
     - The extracted core swaps drain and source in half of the follower and source fingers. Units found
       by the drain's net alone missed half the sources, and signed currents cancelled (trim share
       -46 %).
     - design
     - Units are found by the net on either diffusion and their currents summed as magnitudes.
     - ``trim_share_pct`` reads 8.6 % at every corner in the sign-off run. gm, gds and the gate
       capacitances of a swapped unit were printed beside its twin's and agree.
   * - M3
     - The kit's switches give less than kT/C through .noise (0.862 for the 1/0.15 hold switch), so the
       kT/C test cannot meet 1 %. The model's hold term, which is kT/C itself, is conservative by 16 %.
     - test
     - None in the design. The case stays in as a listed miss, and the row stays in signoff/pending.
     - ``tests/switch_ktc.py``, in ``make test``. A kit resistor in the switch's place gives kT/C
       within 0.02 %. The attempts are in doc/failures.rst.
   * - M4
     - The operating-point reader refused a value with a unit suffix with a bare conversion message that
       did not name the entry.
     - process
     - The reader names the entry and the text.
     - ``tests/operating_point.py``, case not_a_number.
   * - M5
     - The row timing was written in the sequencer, in the model and in each bench, and the plan's own
       timing table (RST 0 to 3, SHR 4 to 11) no longer matches the sequencer (RST 0 to 1, SHR 2 to 11).
     - process
     - The sequencer's parameters are the only copy. ``make rtl`` writes them for the benches
       (``build/row_timing.inc``) and the model reads them from ``rtl/sequencer.sv``. The datasheet
       gives the timing that the sequencer produces.
     - The logic bench checks every output on every cycle against its own reference model (0
       failures). The readout and trim benches at tt gave the same figures before and after, and
       core_settling the same worst figure, 0.0039 mV at ff.


Review of the drawn core
------------------------

The column with its drawn core was read as netlists, extracted netlists, waveforms and layout, and
single benches were run at one corner each. Every configuration ended SIGNOFF PASS, yet the cases
below failed inside the specification's ranges, because the wake bench ran full-scale rows only and
started from an operating point. Unless a run is named, the figures after the fix are from single
runs of ``signoff sim signoff/locds.toml BENCH --corner C`` on the final tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - A dark first row after a wake read 1.09 mV off at ff (1.20 mV at code 31), so the first valid
       row was row 2 and the wake time 5.74 us. In row 1 VS jumped from about -0.08 V, where the
       output clamps had pulled it through the follower's gate, to the dark level, and the VR to VS
       coupling carried 0.77 mV of that step onto the held VR.
     - binding
     - SHS closes together with SHR (cycles 2 to 29), so VS makes its large step while the column
       still drives VR. After SHR opens, VS moves by the signal alone.
     - Project row ``wake_time_dark``: dark rows in both frames at codes 0, 16 and 31, at most 2 us
       at every corner. 1.74 us at tt, ss and ff, with a row 1 error of at most 0.005 mV at ff. The
       logic bench follows the new timing (0 failures).
   * - D2
     - A frame that ends on a dark row left COL floating at its dark level through power-down (0.81 V
       at ff), and the next frame's first reset started from it. Its first full row read 2.5 mV off at
       ff.
     - binding
     - Power-down clamp on COL in column_load, one 1/0.15 nfet gated by PD, which empties the column
       inside a one-clock power-down. The wake bench now runs a frame of full, full and dark rows,
       a power-down, and then the measured frame.
     - Locked row ``wake_time`` and project rows ``wake_time_dark``, ``wake_time_trim_ends`` and
       ``wake_time_long`` (a 30 us power-down, dark and full rows) all follow the finished dark frame.
       The planted fault tests/faults/column_clamp_missing.patch leaves the clamp out and fails
       ``wake_time`` at ff (row 1 2.52 mV off, 5.74 us, applied to a copy of the tree).
   * - D3
     - The hold wires between sample_hold and buffer_pair were in no extraction, while 0.1 fF between
       VR and VS was enough to break the wake row before D1's fix.
     - binding
     - spice/locds.sp carries a stated estimate until the column is drawn whole: 5 fF from VR and from
       VS to VSS (65 um of met2 each) and 4 fF between them (35 um side by side at minimum space).
       The model counts the top-level coupling in its hold gain factor.
     - With D1's timing the wake row at ff, code 31, moved by less than 0.03 mV for up to 50 fF of
       coupling (deck of ``signoff sim signoff/locds.toml wake --corner ff --at code=31`` rerun with
       the capacitor added). Every wake row is met with the estimate in place. Closed since by the
       whole extraction (see the review of the drawn column below).
   * - D4
     - The linearity bench swept a fixed 0.315 fC at every corner. At ss the swing
       was 0.175 V, and the 0.78 % shown became 1.14 % at a true 0.2 V.
     - binding
     - The bench's first row is a full row that calibrates the charge to a 0.2 V swing at the corner.
       A run whose full-scale swing misses 0.2 V by more than 2 % fails.
     - Locked row ``transfer_nonlinearity``, now judged at a 0.2 V swing: 1.14 % at ss, with
       ``swing_mv`` printed beside it (199.1 mV at ss).
   * - D5
     - When the flush pulled COL down at cycle 60, COL coupled 0.11 fF onto VR and 0.18 fF onto VS in
       the drawn sample_hold, and stepped the output by 0.10 mV inside the valid window (ff).
     - design
     - The hold switches are mirror images about the cell's centre, and COL runs under the VSS plate,
       so COL couples 0.108 fF onto VR and 0.109 fF onto VS (extracted).
     - Project row ``flush_step``: the flush bench prints the output's largest excursion over the
       flushed part of the valid window of a dark and a full row, at most 50 uV at codes 0, 16 and 31
       at every corner.
   * - D6
     - Found while D5 was repaired: as the flush takes the column to its floor, the sink leaves
       saturation and kicks its gate by about 1.2 mV. The VBP leg shared that gate line, so the kick
       reached the follower sources and the trim DAC, and the output swung by up to 0.14 mV at codes
       0 and 31 (ss) before it recovered.
     - design
     - The sink's gate line has its own diode in the bias cell, fed with 5 uA from VBP, and the VBP
       leg mirrors the input diode alone. The supply rises by 5 uA, and the readout noise estimate
       rises because the sink now carries the VBP leg's noise (column bias share 116 to 211 uV at tt).
     - ``flush_step``: at most 0.92 uV at tt, 0.51 uV at ss and 2.73 uV at ff. Two attempts that
       filtered or held the VBP leg's gate instead delayed VBP at the wake and failed the wake row at
       ss (doc/failures.rst).


Review of the drawn column
--------------------------

The whole column was drawn as one cell and extracted flat, and each block was extracted on its own.
The cases below were found in the first sign-off run with every block drawn, and in single runs of
``signoff sim signoff/macro.toml macro_readout --corner ss``. The figures after the fix are from the
sign-off run of ``.ci/run`` given in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - D3
     - The estimated VR to VS coupling of the top level stood in for wires that were drawn nowhere.
     - binding
     - The top cell draws VR and VS in met4 down the two sides of the sample-and-hold, with its VSS
       plate between them. The flat extraction gives 0.77 fF between VR and VS, of which 0.62 fF lie
       inside the cells, so the drawn wires add 0.15 fF. The estimate left ``spice/locds.sp``.
     - Project rows ``macro_wake_first_row_dark`` and ``macro_wake_time_dark`` on the flat
       extraction, dark rows after a finished dark frame at codes 0 and 31: at most 0.16 mV (ss, code
       31) and 0.994 us (ff).
   * - L1
     - In the drawn drivers RD lay between RST and TX. RD is held high through its long pull-up, and the
       RST edge at the start of each row kicked it 266 mV above VDD at ss (line_overshoot).
     - binding
     - TX and RD sit at the two ends of the drivers' output band, each with a VDD shield beside it.
       The pixel has VSS shields between its row lines, and its RD strap steps clear of the RST strap.
       The row lines' lanes have grounded lanes between them, in an order in which none crosses another
       row line's track.
     - Locked row ``line_overshoot`` and project row ``macro_line_overshoot`` (flat extraction):
       69.9 mV and 72.3 mV at ss against 69.4 mV on the schematic. What remains is the RST edge
       coupling onto RD through the reset device and the pixel's own wiring (0.33 fF RD to RST
       in the flat extraction) before RD's pull-down takes over.
   * - L2
     - The PD and PDB lanes ran side by side over the strip's height, and their tracks lay side by side
       in four blocks: 24 fF between them. At the wake PDB went 215 mV below VSS.
     - binding
     - The VDD lane runs between the PD and PDB lanes, and no block puts a complementary pair side by
       side. The flat extraction gives 2.3 fF.
     - ``macro_line_overshoot``: PDB goes 58 mV above VDD and 35 mV below VSS at ss, and RD (72 mV)
       is the worst line (the deck of ``signoff sim signoff/macro.toml macro_readout --corner ss`` run
       again with a measure on each line).
   * - L3
     - The model found the pixel's and the sink's devices by instance name, which the extraction
       renumbers, and its bench stopped (``no device XMsf in cell pixel``).
     - binding
     - The devices are found by their gate nets. Gate capacitances follow the device's operating mode,
       but junctions belong to their terminals, so the junction on FD is read from the terminal that
       the extraction puts on FD.
     - Locked rows ``readout_noise`` and ``model_agreement`` on the extracted blocks.

Time-domain check of the noise estimate
---------------------------------------

The readout noise was checked once in the time domain on the column before the bias hold, with
seeded Gaussian thermal sources across each device sized from the model's .noise, over 120 dark
rows at tt. The two findings below came out of it. The check is now ``make noise-check``
(``model/noise_check.py``), and its record on the present column is doc/noise_check.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - N1
     - Each follower's gate sees about 330 fF to its output against a 540 fF hold, so a floating hold
       follows its output by k = 0.38 and keeps the output noise present as SHR and SHS open, 0.9 us
       apart. The model counted follower noise at the readout instant only, and the noise on VBP as
       common mode.
     - estimate
     - The model adds the stored term g^2 integral of [S_r + S_s - 2 sqrt(S_r S_s) cos(2 pi f T)] df for
       every device after the holds, with g = A2 k / (1 - k A2) from the operating point and S_r, S_s
       from .noise at OUTR and OUTS with the holds driven. The noise groups follow the block that
       makes the noise, so the VBP leg and the PMOS diode are counted.
     - ``tests/noise_model.py`` (known answers that a factor of 2, a swapped instant or a wrong T
       would miss). Model bench: stored share 48 uV of 233 uV at tt (k = 0.389, g = 0.596). ``make
       noise-check CORNER=tt`` (doc/noise_check.rst): 181.7 uV over 120 dark rows, 95 % interval 161.3
       to 208.1 uV, against the model's 187.7 uV of thermal noise without the hold share (ratio 0.968).
   * - N2
     - The column bias was the loudest part of the column, about half of the variance (211 uV of
       305 uV at tt): the sink diode, the input diode, the VBP leg and both mirrors, in weak
       inversion, reached the column through VBN into the sink and through VBP into the followers.
     - estimate
     - VBP is held on its gates from cycle 2 to the end of each row by an lvt transmission gate on the
       sequencer's new BH line, so the noise of the input diode, the leg and the PMOS diode is frozen
       through both samples. VBN stays on its diode (a held sink gate compressed full-scale rows at
       ss, doc/failures.rst), and that diode and its PMOS feed, on the held VBP, run at six times the
       sink's current. Supply rises to 95.2 uA at tt.
     - Model bench: bias share 56.9 uV at tt (53.1 thermal, 20.4 flicker), 53.0 uV at ss and 61.7 uV
       at ff, readout_noise 233 / 216 / 260 uV. ``make noise-check CORNER=tt``, bias group alone: 46.4 uV (41.2 to 53.2) against the model's
       53.1 uV of thermal noise. The wake,
       settling, linearity, flush, supply and power-down rows hold in the sign-off run.

Review of the first row in every case
-------------------------------------

The column with its dark first rows, frames back to back, the column clamp and the sink's own diode
was read as netlists and waveforms and run at one corner per bench, with seventeen conditions inside
the specification's ranges that no configuration names (among them ss at 1.98 V and 70 C, ff at
1.62 V and 0 C, half-scale first rows, 1 us and 2 us power-downs, the bench current 10 % off). Every
binding row held in each. The five findings below bear on margin, coverage and cost.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - At ss with the bench current 10 % high, transfer_nonlinearity read 1.477 % against 1.5 % (1.141 %
       at 5 uA). At full swing COL sat at 0.126 V, a few millivolts above what the sink needs, and the
       bench current's tolerance was stated nowhere.
     - margin
     - Pixel follower 1/0.35 instead of 0.42/0.35, whose lower Vgs lifts COL at full swing at ss to
       0.178 V against a saturation voltage of 0.073 V in the sink's operating point (105 mV above it).
       The datasheet accepts 4.5 uA to 5.5 uA.
     - Sign-off run: transfer_nonlinearity 0.58 % at ss (0.45 % at tt, 0.36 % at ff), 61 % inside its
       limit. transfer_nonlinearity_bias_ends at ss reads 0.62 % at 4.5 uA and 0.56 % at 5.5 uA. The
       linearity bench prints the sink's margin, ``sink_margin_mv``: 105 mV at ss and 106 mV at the
       ss_cap_low crossing.
   * - E2
     - wake_time could read only 1.74 us (row 1 within 1 mV) or 5.74 us (row 2), so a first-row error of
       0.15 mV and one of 0.95 mV printed the same figure.
     - coverage
     - The first-row error of every wake bench is a row of its own, at most 1 mV: wake_first_row,
       wake_first_row_trim_ends, wake_first_row_dark, wake_first_row_long and
       wake_first_row_bias_ends.
     - Sign-off run: every first-row error is at most 0.20 mV at tt and ss and 0.074 mV at ff, and at
       most 0.34 mV at the crossings (ff_cap_high). With the column clamp left out (planted fault) the
       first row reads 1.9 to 3.8 mV at the three corners (fault check of the sign-off run).
   * - E3
     - The late-bias run of case R4 (``--at tibias=1.35e-6``) turned the bench current on during the
       first frame of the two-frame wake bench, about 12 us before the measured wake.
     - coverage
     - The wake bench's ``tbias_late`` stops the bench current as PD rises between the frames and brings
       it back that long after the measured frame's PD falls. The bench prints the delay it achieved
       (``bias_delay_ns``), and ``tests/wake_bias.py`` checks its measures on a stand-in.
     - Case R4 above, rerun at 300 ns: the first valid row is row 3, 8.99 us at tt and ss.
   * - E4
     - A clean ``.ci/run`` took 2209 s on 8 cores, of which the trim row's 120 searches took about
       10,000 of 13,500 ngspice CPU seconds.
     - cost
     - The trim deck reads the first dark row after the wake and stops just past its window. Its holds
       start at the levels of a short priming run at the same conditions, because from the operating
       point they start near 0 V and their first step kicks the held VBP by 0.3 mV in row 1.
       ``tests/trim_holds.py`` checks the hand-over of the hold levels.
     - One search at tt costs 0.54 of the CPU time of the deck at commit 8067933 (78 s against 145 s,
       ``signoff sim signoff/locds.toml trim --corner tt --samples 2 --seed 5`` on both trees, side by
       side). A clean ``.ci/run`` took 2301 s of wall time on 8 cores.
   * - E5
     - The sink's own diode raised readout_noise from 253 to 305 uV at tt, and the column bias was
       211 uV of it.
     - estimate
     - The quiet bias of case N2: VBP held through both samples, and the sink diode with its PMOS feed
       on the held VBP at four times the sink's current (six before the supply was cut, doc/failures.rst).
     - Sign-off run, model bench: readout_noise 229 / 208 / 259 uV at tt / ss / ff. The bias share is
       62.8 uV at tt (59.6 thermal, 19.8 flicker), 56.8 uV at ss and 70.0 uV at ff, against 56.9 uV at
       tt with the sixfold diode, which held the supply at 95.2 uA.

First frame after power-on
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - Discharged holds, after power-on or a long power-down: the first row read 1.45 mV at tt, 1.83 mV at ff.
     - binding
     - A third RST cycle; SHR and SHS close at cycle 1.5, TX rises at 9.5.
     - wake_time_poweron, wake_first_row_poweron.
