.. Written by make stack5-block from the post logs of signoff sim. Edit the writer, not this file.

Stack bias block run, 5 x VDD mode
==================================

The stack bias of the 5 x VDD mode, its divider and the five-device switch with its 5 mA load run on their own, with the switch gate driven from a source between VDD4 and VH (the stack bench), and again with 100 pF beside the load (the stack_cload bench). Every block is the schematic, with junction areas and estimated wire loads. The corners are ss_cold, ss_high_cold, ff_hot_passives_high, where ss_high_cold is ss with VDD 1.98 V and -40 C and ff_hot_passives_high is ff at 125 C with the resistors and capacitors high.

A peak is the largest terminal voltage of the device over the fast edges of the stack bench (a fast turn-on and turn-off, a burst of four pulses and four periods at 1 MHz) or over the whole run of the stack_cload bench. A settled figure is the largest voltage in the settled windows, against VDD + 0.1 V. The worst pair is named beside each figure.

stack, 0 pF on out
------------------

==========================  ========  ============  ====================
Figure                      ss_cold   ss_high_cold  ff_hot_passives_high
==========================  ========  ============  ====================
switch_fast_peak_v          2.037     2.169         2.158
switch_steady_margin_v      0.027     0.07585       0.08268
stack_bias_steady_margin_v  0.08872   0.08585       0.08143
node_tap_error_v            0.09731   0.0437        0.1343
tap_drift_burst_v           0.002754  0.003366      0.002099
tap_drift_1mhz_v            0.005566  0.006803      0.007234
switch_drop_v               0.3564    0.224         0.1341
==========================  ========  ============  ====================

Each cell gives the peak and the settled figure of the device, in volts, with their pairs.

===========  ==================  ==================  ====================
Device       ss_cold             ss_high_cold        ff_hot_passives_high
===========  ==================  ==================  ====================
xload.xp1    1.659 ds, 1.620 ds  2.088 ds, 1.980 ds  2.158 gd, 1.979 ds
xload.xp2    1.732 ds, 1.608 ds  2.106 ds, 1.976 ds  2.016 ds, 1.968 ds
xload.xp3    1.755 ds, 1.607 ds  2.084 ds, 1.967 ds  2.026 ds, 1.997 ds
xload.xp4    1.877 ds, 1.631 ds  2.154 ds, 1.994 ds  1.973 ds, 1.954 ds
xload.xp5    2.037 ds, 1.693 ds  2.169 ds, 2.004 ds  1.965 gd, 1.955 gd
xstack.xa2   1.573 gd, 1.558 ds  1.947 gd, 1.932 ds  1.954 gd, 1.949 ds
xstack.xa2n  1.659 gs, 1.620 gs  2.089 gs, 1.980 gs  2.159 gs, 1.979 gs
xstack.xa3   1.608 gs, 1.608 gs  1.976 gs, 1.976 gs  1.968 gs, 1.968 gs
xstack.xa3f  1.608 gs, 1.608 gs  1.984 gs, 1.977 gs  1.983 gs, 1.967 gs
xstack.xa3p  1.755 gs, 1.607 gs  2.084 gs, 1.967 gs  2.026 gs, 1.997 gs
xstack.xa4   1.608 gs, 1.607 gs  1.967 gs, 1.967 gs  2.005 gs, 1.999 gs
xstack.xa4f  1.431 ds, 1.431 ds  1.844 ds, 1.844 ds  1.895 ds, 1.895 ds
xstack.xa5   1.632 gs, 1.631 gs  1.996 gs, 1.994 gs  1.963 gd, 1.954 gd
xstack.xa5f  1.354 ds, 1.354 ds  1.798 ds, 1.798 ds  1.868 ds, 1.867 ds
xstack.xb2   1.684 gd, 1.620 gs  2.021 gd, 1.980 gs  2.007 gd, 1.980 gd
xstack.xb3   1.608 ds, 1.608 ds  1.976 ds, 1.976 ds  1.968 ds, 1.968 ds
xstack.xb4   1.608 ds, 1.607 ds  1.967 ds, 1.967 ds  2.005 ds, 1.999 ds
xstack.xb5   1.632 ds, 1.631 ds  1.996 ds, 1.994 ds  1.963 gd, 1.954 gd
xstack.xbn   1.684 ds, 1.620 gs  2.021 ds, 1.980 gs  2.007 ds, 1.980 gs
xstack.xbp   1.674 ds, 1.620 gs  1.997 ds, 1.980 gs  1.989 ds, 1.980 gs
xstack.xh1   1.659 gs, 1.620 gs  2.088 gs, 1.980 gs  2.158 gs, 1.980 gd
xstack.xs3n  1.610 gd, 1.607 gs  1.969 gd, 1.967 gs  2.005 gs, 1.999 gs
xstack.xs3p  1.610 gd, 1.607 gs  1.969 gd, 1.967 gs  2.005 gd, 1.999 gd
xstack.xs4n  1.633 gd, 1.631 gs  1.996 gs, 1.994 gs  1.961 gs, 1.953 gs
xstack.xs4p  1.633 gd, 1.631 gs  1.996 gs, 1.994 gs  1.963 gs, 1.954 gs
xstack.xsn   1.627 gd, 1.620 gs  1.989 gd, 1.980 gs  1.984 gs, 1.980 gs
xstack.xsp   1.659 gs, 1.620 gs  2.088 gs, 1.980 gs  2.158 gs, 1.980 gd
===========  ==================  ==================  ====================

stack_cload, 100 pF on out
--------------------------

==========================  =======  ============  ====================
Figure                      ss_cold  ss_high_cold  ff_hot_passives_high
==========================  =======  ============  ====================
switch_stress_peak_v        6.686    7.841         6.199
switch_steady_margin_v      -3.463   -2.929        0.1015
stack_bias_peak_v           2.374    2.826         2.517
stack_bias_steady_margin_v  0.08883  -0.02458      0.1
out_rise_ns                 132.2    53.99         31.87
out_fall_ns                 308.6    374.9         562.1
==========================  =======  ============  ====================

Each cell gives the peak and the settled figure of the device, in volts, with their pairs.

===========  ==================  ==================  ====================
Device       ss_cold             ss_high_cold        ff_hot_passives_high
===========  ==================  ==================  ====================
xload.xp1    1.645 ds, 1.621 ds  2.004 ds, 1.981 ds  1.989 ds, 1.978 ds
xload.xp2    1.961 ds, 1.608 ds  2.366 ds, 1.965 ds  2.222 ds, 1.949 gs
xload.xp3    2.374 ds, 1.607 ds  2.826 ds, 1.964 ds  2.517 ds, 1.947 ds
xload.xp4    3.115 ds, 1.631 ds  3.746 ds, 2.105 ds  3.207 ds, 1.947 ds
xload.xp5    6.686 ds, 5.183 gd  7.841 ds, 5.009 gd  6.199 ds, 1.947 ds
xstack.xa2   1.576 gd, 0.001 gs  1.947 gd, 0.001 gs  1.955 gd, 1.949 ds
xstack.xa2n  1.645 gs, 1.621 gs  2.004 gs, 1.981 gs  1.989 gs, 1.978 gs
xstack.xa3   1.608 gs, 1.608 gs  1.965 gs, 1.965 gs  1.948 gs, 1.947 gs
xstack.xa3f  1.696 gd, 1.608 gs  2.042 gd, 1.965 gs  1.958 gd, 1.949 gd
xstack.xa3p  2.374 gs, 1.607 gs  2.826 gs, 1.964 gs  2.517 gs, 1.947 gs
xstack.xa4   1.734 gs, 1.607 gs  2.140 gs, 1.964 gs  2.089 gs, 1.947 gs
xstack.xa4f  1.431 ds, 0.207 gs  1.844 ds, 0.002 gs  1.895 ds, 1.895 ds
xstack.xa5   2.193 gd, 1.631 gs  2.738 gd, 2.105 gs  2.481 gd, 1.947 gs
xstack.xa5f  1.354 ds, 0.237 ds  1.798 ds, 0.002 gs  1.867 ds, 1.867 ds
xstack.xb2   1.690 gs, 0.001 gs  2.024 gs, 0.001 gs  2.009 gd, 1.980 gd
xstack.xb3   1.608 ds, 1.608 ds  1.965 ds, 1.965 ds  1.948 ds, 1.947 ds
xstack.xb4   1.734 ds, 1.607 ds  2.140 ds, 1.964 ds  2.089 ds, 1.947 ds
xstack.xb5   2.193 gd, 1.631 ds  2.738 gd, 2.105 ds  2.481 gd, 1.947 ds
xstack.xbn   1.690 ds, 1.620 gs  2.024 ds, 1.980 gs  2.009 ds, 1.980 gs
xstack.xbp   1.674 ds, 1.620 ds  1.997 ds, 1.980 ds  1.991 gd, 1.980 gs
xstack.xh1   1.645 gs, 1.621 gs  2.004 gs, 1.981 gs  1.989 gs, 1.980 gd
xstack.xs3n  1.734 gs, 1.607 gs  2.140 gs, 1.964 gs  2.089 gs, 1.947 gs
xstack.xs3p  1.734 gd, 1.607 gs  2.140 gd, 1.964 gs  2.089 gd, 1.947 gs
xstack.xs4n  2.047 gs, 1.631 gs  2.522 gs, 2.105 gs  2.231 gs, 1.947 gs
xstack.xs4p  2.193 gs, 1.631 gs  2.738 gs, 2.105 gs  2.481 gs, 1.947 gs
xstack.xsn   1.623 gd, 1.620 gs  1.981 gs, 1.980 gs  1.980 gs, 1.980 gs
xstack.xsp   1.645 gs, 1.621 gs  2.004 gs, 1.981 gs  1.989 gs, 1.980 gd
===========  ==================  ==================  ====================

Run
---

``signoff sim benches/crossings5.toml stack stack_cload --corner ss_cold,ss_high_cold,ff_hot_passives_high --samples 0 -j 3 --out build/stack5_block`` finished on 2026-12-21 with exit status 1.
