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
``signoff sim crossings/locds.toml BENCH --corner CORNER`` (``make crossings`` runs them all). CI does
not run them. The trim search with its 40 mismatch samples was not run at the crossings.

Results
-------

Every row is met at every crossing. The figures are from the tree whose sign-off run is given in the
README (SHS from cycle 2, the column clamp, the sink's own bias diode, and the estimated hold wires).

=============================================== ============= ============= ============= =========
figure (bench)                                  ff_low_supply ff_cap_high   ss_cap_low    limit
=============================================== ============= ============= ============= =========
CDS gain (readout)                              0.806         0.834         0.787         >= 0.65
line_overshoot_mv (readout)                     60.1          65.6          69.4          <= 100
COL at reset, V (readout)                       0.491         0.809         0.272
COL at full swing, V (readout)                  0.303         0.606         0.126
follower headroom, V (readout)                  0.98          1.03          0.87
nonlinearity_pct at a 0.2 V swing (linearity)   0.40          0.32          1.14          <= 1.5
settling_error_mv (settling)                    0.068         0.086         0.020         <= 1
reset_history_mv (history)                      0.038         0.096         0.0018        <= 1
wake_time_us, full rows (wake)                  1.742         1.745         1.740         <= 2
first-row error after wake, mV (wake)           0.035         0.092         0.0055
wake_time_us at codes 0 and 31 (wake_trim)      1.742         1.745         1.741         <= 2
wake_time_us, dark rows, codes 0, 16, 31        1.742         1.745         1.741         <= 2
first-row error, dark rows, mV (wake_dark)      0.0071        0.0033        0.0050
flush_step_uv, codes 0, 16 and 31 (flush)       2.37          2.12          0.69          <= 50
powerdown_current_na (powerdown)                0.20          0.28          0.023         <= 100
readout_noise_uv (model, estimate)              323.8         320.4         296.4         <= 600
core settling_error_mv (core_settling)          0.084         0.111         0.015         <= 1
=============================================== ============= ============= ============= =========

The model agrees with the readout frame within 0.086 % at the three crossings. The tightest figure is
the column at full swing at ss_cap_low, 0.126 V, just above the 0.12 V from which the sink is
saturated. It is the same as at the ss corner, because the column level depends on the transistors
and not on the resistors or capacitors.
