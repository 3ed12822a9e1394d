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
2026-12-23, with every block extracted from its own layout, with commands of the form
``signoff sim crossings/locds.toml BENCH --corner CORNER`` (``make -j3 crossings`` runs them all, a
corner a job). CI does not run them. The trim search with its 40 mismatch samples, the bench-current
rows and the benches of the whole extracted macro (``signoff/macro.toml``) were not run at the
crossings.

Results
-------

Every row is met at every crossing. The figures are from ``make -j3 crossings`` on commit 8d5003b. The
later commit 993e6c5 changed only the top cell's wiring, which these benches do not simulate.

=============================================== ============= ============= ============= =========
figure (bench)                                  ff_low_supply ff_cap_high   ss_cap_low    limit
=============================================== ============= ============= ============= =========
CDS gain (readout)                              0.830         0.857         0.825         >= 0.65
line_overshoot_mv (readout)                     59.2          66.1          69.9          <= 100
COL at reset, V (readout)                       0.561         0.887         0.343
COL at full swing, V (readout)                  0.432         0.756         0.234
follower headroom, V (readout)                  0.92          0.97          0.81
nonlinearity_pct at a 0.2 V swing (linearity)   0.39          0.41          0.49          <= 1.5
sink_margin_mv at full swing (linearity)        297           625           99
settling_error_mv (settling)                    0.25          0.43          0.12          <= 1
reset_history_mv (history)                      0.22          0.47          0.094         <= 1
wake_time_us, full rows (wake)                  0.991         0.994         0.989         <= 2
first-row error after wake, mV (wake)           0.065         0.20          0.32          <= 1
wake_time_us at codes 0 and 31 (wake_trim)      0.991         0.994         0.989         <= 2
first-row error at codes 0 and 31, mV           0.075         0.20          0.36          <= 1
wake_time_us, dark rows, codes 0, 16, 31        0.991         0.994         0.989         <= 2
first-row error, dark rows, mV (wake_dark)      0.069         0.050         0.18          <= 1
flush_step_uv, codes 0, 16 and 31 (flush)       3.06          2.94          2.24          <= 50
powerdown_current_na (powerdown)                0.36          0.44          0.17          <= 100
readout_noise_uv (model, estimate)              250.2         236.5         221.3         <= 600
core settling_error_mv (core_settling)          0.21          0.43          0.078         <= 1
=============================================== ============= ============= ============= =========

The model agrees with the readout frame within 1.14 % at the three crossings (ff_cap_high), and
within 0.67 % at the other two. The tightest figure against its limit is line_overshoot at
ss_cap_low, 69.9 mV against 100 mV. reset_history and settling at ff_cap_high are under half of theirs. The sink's
margin above its saturation voltage at full swing is smallest at ss_cap_low, as at the ss corner,
because the column level depends on the transistors and not on the resistors or capacitors.
