Crossings of the ranges
=======================

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff
(1.98 V, 70 C, resistors and capacitors low). Slow and cold at low supply is the ss corner itself. The
crossings below put the process against the supply and against the resistors and MIM capacitors:

============== ======= ======== ====== ====================
corner         process supply   temp   resistors, MIM caps
============== ======= ======== ====== ====================
ff_low_supply  ff      1.62 V   70 C   low
ff_cap_high    ff      1.98 V   70 C   high
ss_cap_low     ss      1.62 V   0 C    low
============== ======= ======== ====== ====================

They are defined once in crossings/corners.toml, which crossings/locds.toml and crossings/core.toml
include beside the sign-off configurations. Each block's shortest bench was run once at each crossing on
2026-12-23, on the extracted core, with commands of the form
``signoff sim crossings/locds.toml BENCH --corner CORNER`` (``make -j3 crossings`` runs them all, a
corner a job). CI does not run them. The trim search with its 40 mismatch samples and the bench-current
rows were not run at the crossings.

Results
-------

Every row is met at every crossing. The figures are from ``make -j3 crossings`` on commit abf457e,
whose circuit and benches are those of the final tree but for core_settling and the trim search.
core_settling's bench then still held TX for three cycles where the sequencer holds it for two, and
read 1.19 mV at ff_cap_high. Its row was run again at the three crossings once its bench took the TX
width from the sequencer, on the final tree, and those figures are given.

=============================================== ============= ============= ============= =========
figure (bench)                                  ff_low_supply ff_cap_high   ss_cap_low    limit
=============================================== ============= ============= ============= =========
CDS gain (readout)                              0.824         0.852         0.817         >= 0.65
line_overshoot_mv (readout)                     60.0          65.6          69.4          <= 100
COL at reset, V (readout)                       0.573         0.919         0.345
COL at full swing, V (readout)                  0.427         0.769         0.225
follower headroom, V (readout)                  0.90          0.93          0.80
nonlinearity_pct at a 0.2 V swing (linearity)   0.44          0.47          0.53          <= 1.5
sink_margin_mv at full swing (linearity)        313           661           106
settling_error_mv (settling)                    0.21          0.40          0.088         <= 1
reset_history_mv (history)                      0.31          0.66          0.12          <= 1
wake_time_us, full rows (wake)                  0.992         0.995         0.991         <= 2
first-row error after wake, mV (wake)           0.037         0.34          0.32          <= 1
wake_time_us at codes 0 and 31 (wake_trim)      0.992         0.995         0.991         <= 2
first-row error at codes 0 and 31, mV           0.045         0.34          0.34          <= 1
wake_time_us, dark rows, codes 0, 16, 31        0.992         0.995         0.991         <= 2
first-row error, dark rows, mV (wake_dark)      0.0092        0.12          0.063         <= 1
flush_step_uv, codes 0, 16 and 31 (flush)       1.85          1.46          0.76          <= 50
powerdown_current_na (powerdown)                0.36          0.45          0.16          <= 100
readout_noise_uv (model, estimate)              254.0         241.0         223.7         <= 600
core settling_error_mv (core_settling)          0.21          0.43          0.078         <= 1
=============================================== ============= ============= ============= =========

The model agrees with the readout frame within 1.15 % at the three crossings (ff_cap_high), and
0.64 % at the other two. The tightest figures against their limits are reset_history and the first-row
errors at ff_cap_high, about a third of their limits. The sink's margin above its saturation voltage at
full swing is smallest at ss_cap_low, as at the ss corner, because the column level depends on the
transistors and not on the resistors or capacitors.
