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
2026-12-24, with every block extracted from its own layout, with commands of the form
``signoff sim crossings/locds.toml BENCH --corner CORNER`` (``make -j3 crossings`` runs them all, a
corner a job). CI does not run them. The trim search with its 40 mismatch samples, the bench-current
rows and the benches of the whole extracted macro (``signoff/macro.toml``) were not run at the
crossings.

Results
-------

Every row is met at every crossing. The figures are from ``make -j3 crossings`` on commit d306e2b,
and the first frame after power-on (wake_poweron) from ``signoff sim crossings/locds.toml wake_poweron
--corner CORNER`` on the same commit, which the target now runs too.

=============================================== ============= ============= ============= =========
figure (bench)                                  ff_low_supply ff_cap_high   ss_cap_low    limit
=============================================== ============= ============= ============= =========
CDS gain (readout)                              0.827         0.849         0.822         >= 0.65
line_overshoot_mv (readout)                     59.5          66.1          69.9          <= 100
COL at reset, V (readout)                       0.579         0.911         0.356
COL in the full row, V (readout)                0.434         0.756         0.239
follower headroom, V (readout)                  0.90          0.94          0.80
nonlinearity_pct at a 0.2 V swing (linearity)   0.31          0.25          0.46          <= 1.5
sink_margin_mv at full swing (linearity)        301           627           105
settling_error_mv (settling)                    0.082         0.20          0.048         <= 1
reset_history_mv (history)                      0.028         0.10          0.017         <= 1
wake_time_us, full rows (wake)                  0.991         0.994         0.989         <= 2
first-row error after wake, mV (wake)           0.21          0.10          0.27          <= 1
wake_time_us at codes 0 and 31 (wake_trim)      0.991         0.994         0.989         <= 2
first-row error at codes 0 and 31, mV           0.22          0.11          0.28          <= 1
wake_time_us, dark rows, codes 0, 16, 31        0.991         0.994         0.989         <= 2
first-row error, dark rows, mV (wake_dark)      0.040         0.072         0.031         <= 1
first-row error after power-on, dark, mV        0.40          0.84          0.19          <= 1
first-row error after power-on, full, mV        0.016         0.41          0.049         <= 1
flush_step_uv, codes 0, 16 and 31 (flush)       3.06          2.92          2.23          <= 50
powerdown_current_na (powerdown)                0.36          0.44          0.17          <= 100
readout_noise_uv (model, estimate)              250.2         236.3         221.4         <= 600
core settling_error_mv (core_settling)          0.17          0.37          0.091         <= 1
=============================================== ============= ============= ============= =========

The model agrees with the readout frame within 0.32 % at the three crossings (ss_cap_low). The
tightest figure against its limit is the dark first row after power-on at ff_cap_high, 0.84 mV
against 1 mV, 16 % inside it, with the wake time at 0.994 us. Its waveforms were not examined. Next is line_overshoot at ss_cap_low, 69.9 mV against
100 mV. The sink's margin above its saturation voltage at full swing is smallest at ss_cap_low, as at
the ss corner, because the column level depends on the transistors and not on the resistors or
capacitors.
