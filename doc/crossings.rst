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
2026-12-22, on the extracted core, with commands of the form
``signoff sim crossings/locds.toml BENCH --corner CORNER`` (``make crossings`` runs them all). CI does
not run them. The trim search with its 40 mismatch samples was not run at the crossings.

Results
-------

Every row is met at every crossing. The figures are from the tree whose sign-off run is given in the
README (pixel follower 0.42/0.35, full-scale charge 0.315 fC).

=============================================== ============= ============= ============= =========
figure (bench)                                  ff_low_supply ff_cap_high   ss_cap_low    limit
=============================================== ============= ============= ============= =========
CDS gain (readout)                              0.810         0.835         0.791         >= 0.65
line_overshoot_mv (readout)                     60.1          65.6          69.4          <= 100
COL at reset, V (readout)                       0.493         0.816         0.272
COL at full swing, V (readout)                  0.305         0.613         0.126
follower headroom, V (readout)                  0.98          1.02          0.87
nonlinearity_pct (linearity)                    0.44          0.33          0.78          <= 1.5
settling_error_mv (settling)                    0.044         0.039         0.0091        <= 1
reset_history_mv (history)                      0.23          0.21          0.18          <= 1
wake_time_us (wake)                             1.742         1.745         1.741         <= 2
first-row error after wake, mV (wake)           0.41          0.59          0.25
wake_time_us at codes 0 and 31 (wake_trim)      1.742         1.745         1.741         <= 2
powerdown_current_na (powerdown)                0.14          0.19          0.023         <= 100
readout_noise_uv (model, estimate)              275.8         265.0         253.0         <= 600
core settling_error_mv (core_settling)          0.0048        0.0030        0.00031       <= 1
=============================================== ============= ============= ============= =========

The tightest figure is the column at full swing at ss_cap_low, 0.126 V, just above the 0.12 V from
which the sink is saturated. It is the same as at the ss corner, because the column level depends on
the transistors and not on the resistors or capacitors.
