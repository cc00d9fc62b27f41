.. Written by make crossings from the output of signoff sim. Edit the writer, not this file.

Corner crossings
================

Watlift is signed off at five corners that pair slow devices with low supply and fast devices with high supply, with the passives at one end. The crossings below are the other combinations of process, supply, temperature and passives that the specification's ranges allow, with VDD3 and VH at three and four times VDD. They are the corners of ``benches/crossings.toml``, which includes the sign-off configuration. The sign-off command ran the shortest bench of each block (function, edges, ramp_1us, disturb and coupling) once at each crossing, without mismatch, and judged every row of those benches there, with the crossings in place of each row's own corners. The verdicts and figures below are signoff's own, as it printed them and wrote them to its values table.

=====================  =======  =======  ========  ======  ========  ========
Crossing               Process  VDD (V)  VDD3 (V)  VH (V)  Temp (C)  Res, cap
=====================  =======  =======  ========  ======  ========  ========
sf_cold                sf       1.62     4.86      6.48    -40       typical
sf_hot                 sf       1.62     4.86      6.48    125       typical
fs_cold                fs       1.62     4.86      6.48    -40       typical
fs_hot                 fs       1.62     4.86      6.48    125       typical
ff_low_hot             ff       1.62     4.86      6.48    125       low
ss_high_cold           ss       1.98     5.94      7.92    -40       low
ss_cold_passives_high  ss       1.62     4.86      6.48    -40       high
ss_hot_passives_low    ss       1.62     4.86      6.48    125       low
ff_cold_passives_low   ff       1.98     5.94      7.92    -40       low
ff_hot_passives_high   ff       1.98     5.94      7.92    125       high
=====================  =======  =======  ========  ======  ========  ========

Verdicts
--------

A verdict covers the row at every crossing, and the worst figure is given with its crossing. A stretch row gates nothing.

==========================  ===========================  =============  =====================  ==================================================
Row                         Limit                        Worst          Crossing               Verdict
==========================  ===========================  =============  =====================  ==================================================
function_typical            at most 0                    0              sf_cold                met on the schematic
function                    at most 0                    0              sf_cold                met on the schematic
delay_rise                  at most 1.5                  1.00032 ns     ss_cold_passives_high  met on the schematic
delay_fall                  at most 1.5                  1.15723 ns     ss_cold_passives_high  met on the schematic
distortion                  at most 0.5                  0.230349 ns    sf_cold                met on the schematic
delay_rise_stretch          at most 0.6                  1.00032 ns     ss_cold_passives_high  missed on the schematic, 8 of 10 outside (stretch)
delay_fall_stretch          at most 0.6                  1.15723 ns     ss_cold_passives_high  missed on the schematic, 8 of 10 outside (stretch)
stress_switching_peak       at most 2.2                  2.29292 V      ss_high_cold           missed on the schematic, 3 of 10 outside
stress_switching_steady     at least 0                   -0.211743 V    ss_cold_passives_high  missed on the schematic, 8 of 10 outside
stress_ramp_1us_peak        at most 2.2                  2.24186 V      ss_high_cold           missed on the schematic, 3 of 10 outside
stress_ramp_1us_steady      at least 0                   -0.21763 V     ss_cold_passives_high  missed on the schematic, 8 of 10 outside
ramp_1us_gate               at most 0.3                  0.122377 V     ss_high_cold           met on the schematic
release_low_1us             at most 4                    1.30105 us     ss_cold_passives_high  met on the schematic
release_high_1us            at most 4                    1.30237 us     ss_cold_passives_high  met on the schematic
bounce_disturbance          at most 0.3                  1.05863e-06 V  ss_hot_passives_low    met on the schematic
slew_disturbance            at most 0.3                  0.000924295 V  ss_hot_passives_low    met on the schematic
false_toggles               at most 0                    0              sf_cold                met on the schematic
bounce_disturbance_stretch  at most 0.15                 1.05863e-06 V  ss_hot_passives_low    met on the schematic (stretch)
slew_disturbance_stretch    at most 0.15                 0.000924295 V  ss_hot_passives_low    met on the schematic (stretch)
stack_switching_peak        at most 2.2                  2.23013 V      ss_high_cold           missed on the schematic, 1 of 10 outside
stack_switching_steady      at least 0                   -0.0323313 V   ff_hot_passives_high   missed on the schematic, 1 of 10 outside
stack_ramp_1us_peak         at most 2.2                  2.22443 V      ss_high_cold           missed on the schematic, 1 of 10 outside
stack_ramp_1us_steady       at least 0                   0.0237494 V    ss_hot_passives_low    met on the schematic
stack_disturb_peak          at most 2.2                  2.22597 V      ss_high_cold           missed on the schematic, 1 of 10 outside
disturb_stress_peak         at most 2.2                  2.46713 V      ss_high_cold           missed on the schematic, 3 of 10 outside
switch_switching_peak       at most 2.2                  2.23013 V      ss_high_cold           missed on the schematic, 1 of 10 outside
switch_switching_steady     at least 0                   -0.0322968 V   ff_hot_passives_high   missed on the schematic, 1 of 10 outside
switch_ramp_1us_peak        at most 2.2                  2.22443 V      ss_high_cold           missed on the schematic, 1 of 10 outside
switch_ramp_1us_steady      at least 0                   0.0237494 V    ss_hot_passives_low    met on the schematic
switch_disturb_peak         at most 2.2                  2.22597 V      ss_high_cold           missed on the schematic, 1 of 10 outside
switch_drop                 at most 0.4                  0.243839 V     sf_cold                met on the schematic
tap_drift_burst             at most 0.1                  0.00340569 V   ff_cold_passives_low   met on the schematic
coupling_q                  at least 0.65, at most 0.85  0.775775       ss_cold_passives_high  met on the schematic
coupling_qb                 at least 0.65, at most 0.85  0.68024        ss_hot_passives_low    met on the schematic
==========================  ===========================  =============  =====================  ==================================================

Figures
-------

function
~~~~~~~~

================  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================
Row               Unit  sf_cold  sf_hot  fs_cold  fs_hot  ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
================  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================
function_typical        0        0       0        0       0           0             0                      0                    0                     0
function                0        0       0        0       0           0             0                      0                    0                     0
================  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================

edges
~~~~~

=======================  ====  ========  ========  ========  ========  ==========  ============  =====================  ===================  ====================  ====================
Row                      Unit  sf_cold   sf_hot    fs_cold   fs_hot    ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
=======================  ====  ========  ========  ========  ========  ==========  ============  =====================  ===================  ====================  ====================
delay_rise               ns    0.8625    0.7482    0.8495    0.7862    0.6894      0.6268        1                      0.9219               0.4744                0.5234
delay_fall               ns    1.092     0.8513    0.8429    0.7913    0.7264      0.7217        1.157                  0.9937               0.5436                0.5576
distortion               ns    0.2303    0.1031    0.02257   0.006234  0.03726     0.09489       0.1595                 0.0729               0.07326               0.03423
delay_rise_stretch       ns    0.8625    0.7482    0.8495    0.7862    0.6894      0.6268        1                      0.9219               0.4744                0.5234
delay_fall_stretch       ns    1.092     0.8513    0.8429    0.7913    0.7264      0.7217        1.157                  0.9937               0.5436                0.5576
stress_switching_peak    V     1.942     1.857     1.894     1.805     1.806       2.293         1.954                  1.866                2.226                 2.204
stress_switching_steady  V     -0.1616   -0.06673  -0.1576   0.01873   0.05129     -0.1866       -0.2117                -0.04264             -0.1103               -0.03233
stack_switching_peak     V     1.942     1.797     1.848     1.719     1.706       2.23          1.891                  1.866                2.163                 2.168
stack_switching_steady   V     0.02493   0.0369    0.03606   0.06062   0.08727     0.02653       0.03397                0.02375              0.02607               -0.03233
switch_switching_peak    V     1.942     1.797     1.832     1.719     1.706       2.23          1.891                  1.866                2.163                 2.168
switch_switching_steady  V     0.02493   0.0369    0.03606   0.06062   0.08727     0.02653       0.03397                0.02375              0.02607               -0.0323
tap_drift_burst          V     0.002096  0.00208   0.002198  0.002169  0.002824    0.003394      0.001483               0.002839             0.003406              0.001626
=======================  ====  ========  ========  ========  ========  ==========  ============  =====================  ===================  ====================  ====================

ramp_1us
~~~~~~~~

======================  ====  =======  ========  =======  =========  ==========  ============  =====================  ===================  ====================  ====================
Row                     Unit  sf_cold  sf_hot    fs_cold  fs_hot     ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
======================  ====  =======  ========  =======  =========  ==========  ============  =====================  ===================  ====================  ====================
stress_ramp_1us_peak    V     1.92     1.857     1.87     1.806      1.795       2.242         1.954                  1.856                2.226                 2.203
stress_ramp_1us_steady  V     -0.1616  -0.06673  -0.13    -0.006074  0.04472     -0.128        -0.2176                -0.04296             -0.1103               0.0487
ramp_1us_gate           V     0.1152   0.05951   0.1136   0.04759    0.0404      0.1224        0.1095                 0.07233              0.1066                0.04065
release_low_1us         us    1.301    1.301     1.301    1.301      1.301       1.301         1.301                  1.301                1.3                   1.3
release_high_1us        us    1.302    1.302     1.302    1.302      1.302       1.301         1.302                  1.302                1.301                 1.301
stack_ramp_1us_peak     V     1.92     1.787     1.84     1.725      1.705       2.224         1.898                  1.856                2.158                 2.009
stack_ramp_1us_steady   V     0.03649  0.0369    0.03606  0.06062    0.1         0.02653       0.03397                0.02375              0.02607               0.1
switch_ramp_1us_peak    V     1.92     1.787     1.83     1.719      1.705       2.224         1.886                  1.856                2.158                 2.001
switch_ramp_1us_steady  V     0.03649  0.0369    0.03606  0.06062    0.1053      0.02653       0.03397                0.02375              0.02607               0.1043
switch_drop             V     0.2438   0.1958    0.1849   0.1703     0.1921      0.1935        0.2053                 0.2423               0.1616                0.1167
======================  ====  =======  ========  =======  =========  ==========  ============  =====================  ===================  ====================  ====================

disturb
~~~~~~~

==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
Row                         Unit  sf_cold    sf_hot     fs_cold    fs_hot     ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
bounce_disturbance          V     6.302e-07  8.426e-07  6.727e-07  1.056e-06  9.303e-07   6.41e-07      6.761e-07              1.059e-06            4.66e-07              7.322e-07
slew_disturbance            V     0.0009056  0.0008079  0.0007356  0.0007012  0.0007181   0.0007008     0.0007969              0.0009243            0.0006146             0.0004681
false_toggles                     0          0          0          0          0           0             0                      0                    0                     0
bounce_disturbance_stretch  V     6.302e-07  8.426e-07  6.727e-07  1.056e-06  9.303e-07   6.41e-07      6.761e-07              1.059e-06            4.66e-07              7.322e-07
slew_disturbance_stretch    V     0.0009056  0.0008079  0.0007356  0.0007012  0.0007181   0.0007008     0.0007969              0.0009243            0.0006146             0.0004681
stack_disturb_peak          V     1.941      1.791      1.849      1.846      1.844       2.226         1.891                  1.86                 2.17                  2.168
disturb_stress_peak         V     2          1.876      2.078      1.884      1.872       2.467         1.954                  1.951                2.241                 2.234
switch_disturb_peak         V     1.941      1.789      1.83       1.75       1.74        2.226         1.89                   1.86                 2.17                  2.168
==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================

coupling
~~~~~~~~

===========  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================
Row          Unit  sf_cold  sf_hot  fs_cold  fs_hot  ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
===========  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================
coupling_q         0.7553   0.7557  0.7563   0.753   0.729       0.7324        0.7758                 0.7334               0.7317                0.771
coupling_qb        0.7156   0.7078  0.7111   0.7052  0.6818      0.6888        0.7339                 0.6802               0.6939                0.7316
===========  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================

Failed runs
-----------

Every run printed its figures.

Run
---

``signoff sim benches/crossings.toml function edges ramp_1us disturb coupling --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_low_hot,ss_high_cold,ss_cold_passives_high,ss_hot_passives_low,ff_cold_passives_low,ff_hot_passives_high --samples 0 -j 3 --out build/crossings`` finished on 2026-12-21 with exit status 1. Its closing line named the netlists as "Schematic of load_switch, watlift_driver, watlift_bias, watlift_stack".
