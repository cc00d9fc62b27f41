.. Written by make crossings5 from the output of signoff sim. Edit the writer, not this file.

Corner crossings of the 5 x VDD mode
====================================

Watlift is signed off at five corners that pair slow devices with low supply and fast devices with high supply, with the passives at one end. The crossings below are the other combinations of process, supply, temperature and passives that the specification's ranges allow, with VDD4 and VH at four and five times VDD. They are the corners of ``benches/crossings5.toml``, which includes the sign-off configuration. The sign-off command ran the shortest bench of each block (function, edges, ramp_1us, disturb and coupling) once at each crossing, without mismatch, and judged every row of those benches there, with the crossings in place of each row's own corners. The verdicts and figures below are signoff's own, as it printed them and wrote them to its values table.

=====================  =======  =======  ========  ======  ========  ========
Crossing               Process  VDD (V)  VDD4 (V)  VH (V)  Temp (C)  Res, cap
=====================  =======  =======  ========  ======  ========  ========
sf_cold                sf       1.62     6.48      8.10    -40       typical
sf_hot                 sf       1.62     6.48      8.10    125       typical
fs_cold                fs       1.62     6.48      8.10    -40       typical
fs_hot                 fs       1.62     6.48      8.10    125       typical
ff_low_hot             ff       1.62     6.48      8.10    125       low
ss_high_cold           ss       1.98     7.92      9.90    -40       low
ss_cold_passives_high  ss       1.62     6.48      8.10    -40       high
ss_hot_passives_low    ss       1.62     6.48      8.10    125       low
ff_cold_passives_low   ff       1.98     7.92      9.90    -40       low
ff_hot_passives_high   ff       1.98     7.92      9.90    125       high
=====================  =======  =======  ========  ======  ========  ========

Verdicts
--------

A verdict covers the row at every crossing, and the worst figure is given with its crossing. A stretch row gates nothing.

==========================  ===========================  =============  =====================  ==================================================
Row                         Limit                        Worst          Crossing               Verdict
==========================  ===========================  =============  =====================  ==================================================
function_typical            at most 0                    0              sf_cold                met on the schematic
function                    at most 0                    0              sf_cold                met on the schematic
delay_rise                  at most 1.5                  0.935648 ns    ss_cold_passives_high  met on the schematic
delay_fall                  at most 1.5                  1.11977 ns     ss_cold_passives_high  met on the schematic
distortion                  at most 0.5                  0.233217 ns    sf_cold                met on the schematic
delay_rise_stretch          at most 0.6                  0.935648 ns    ss_cold_passives_high  missed on the schematic, 7 of 10 outside (stretch)
delay_fall_stretch          at most 0.6                  1.11977 ns     ss_cold_passives_high  missed on the schematic, 8 of 10 outside (stretch)
stress_switching_peak       at most 2.2                  2.1592 V       ff_hot_passives_high   met on the schematic
stress_switching_steady     at least 0                   0.0214357 V    fs_hot                 met on the schematic
switch_switching_peak       at most 2.2                  2.18003 V      ss_high_cold           met on the schematic
switch_switching_steady     at least 0                   0.0135302 V    sf_cold                met on the schematic
mim_switching_peak          at most 5                    4.14739 V      ff_cold_passives_low   met on the schematic
stress_ramp_1us_peak        at most 2.2                  2.18002 V      ss_high_cold           met on the schematic
stress_ramp_1us_steady      at least 0                   0.0730792 V    ss_hot_passives_low    met on the schematic
switch_ramp_1us_peak        at most 2.2                  2.17946 V      ff_cold_passives_low   met on the schematic
switch_ramp_1us_steady      at least 0                   0.0645449 V    ss_hot_passives_low    met on the schematic
mim_ramp_1us_peak           at most 5                    4.14113 V      ff_cold_passives_low   met on the schematic
stress_disturb_peak         at most 2.2                  2.22781 V      ss_high_cold           missed on the schematic, 3 of 10 outside
stress_disturb_steady       at least 0                   0.0213407 V    fs_hot                 met on the schematic
switch_disturb_peak         at most 2.2                  2.17992 V      ss_high_cold           met on the schematic
switch_disturb_steady       at least 0                   0.0139187 V    sf_cold                met on the schematic
mim_disturb_peak            at most 5                    4.182 V        ff_hot_passives_high   met on the schematic
ramp_1us_gate               at most 0.3                  0.10604 V      ss_high_cold           met on the schematic
release_low_1us             at most 4                    1.30105 us     ss_cold_passives_high  met on the schematic
release_high_1us            at most 4                    1.30231 us     ss_cold_passives_high  met on the schematic
bounce_disturbance          at most 0.3                  1.32596e-06 V  fs_hot                 met on the schematic
slew_disturbance            at most 0.3                  0.000664152 V  ss_hot_passives_low    met on the schematic
false_toggles               at most 0                    0              sf_cold                met on the schematic
bounce_disturbance_stretch  at most 0.15                 1.32596e-06 V  fs_hot                 met on the schematic (stretch)
slew_disturbance_stretch    at most 0.15                 0.000664152 V  ss_hot_passives_low    met on the schematic (stretch)
switch_drop                 at most 0.4                  0.293168 V     sf_cold                met on the schematic
tap_drift_burst             at most 0.1                  0.00250883 V   ss_high_cold           met on the schematic
tap_error_release           at most 0.1                  0.00848295 V   ff_hot_passives_high   met on the schematic
tap_error_slew              at most 0.1                  0.0372102 V    ss_high_cold           met on the schematic
coupling_q                  at least 0.65, at most 0.85  0.810658       ss_cold_passives_high  met on the schematic
coupling_qb                 at least 0.65, at most 0.85  0.788553       ss_cold_passives_high  met on the schematic
mim_rest                    at most 5                    3.96 V         ss_high_cold           met on the schematic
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

=======================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
Row                      Unit  sf_cold    sf_hot     fs_cold    fs_hot     ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
=======================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
delay_rise               ns    0.8146     0.7425     0.7821     0.7831     0.6828      0.5995        0.9356                 0.8949               0.4553                0.5314
delay_fall               ns    1.047      0.8457     0.8259     0.7821     0.722       0.708         1.12                   0.972                0.544                 0.5667
distortion               ns    0.2332     0.104      0.04454    0.01864    0.03951     0.1092        0.186                  0.07783              0.0889                0.03549
delay_rise_stretch       ns    0.8146     0.7425     0.7821     0.7831     0.6828      0.5995        0.9356                 0.8949               0.4553                0.5314
delay_fall_stretch       ns    1.047      0.8457     0.8259     0.7821     0.722       0.708         1.12                   0.972                0.544                 0.5667
stress_switching_peak    V     1.743      1.729      1.765      1.741      1.738       2.099         1.729                  1.752                2.108                 2.159
stress_switching_steady  V     0.08425    0.07963    0.08735    0.02144    0.04112     0.08581       0.08692                0.04216              0.08547               0.07815
switch_switching_peak    V     1.983      1.728      1.798      1.743      1.737       2.18          1.885                  1.785                2.107                 2.158
switch_switching_steady  V     0.01353    0.07111    0.07404    0.02184    0.0422      0.07153       0.04313                0.0425               0.07471               0.07936
mim_switching_peak       V     3.365      3.363      3.378      3.372      3.389       4.147         3.352                  3.388                4.147                 4.09
tap_drift_burst          V     0.0008669  0.0006445  0.0009181  0.0005452  0.001533    0.002509      0.001402               0.001745             0.002184              0.002032
=======================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================

ramp_1us
~~~~~~~~

======================  ====  ========  ========  =======  ========  ==========  ============  =====================  ===================  ====================  ====================
Row                     Unit  sf_cold   sf_hot    fs_cold  fs_hot    ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
======================  ====  ========  ========  =======  ========  ==========  ============  =====================  ===================  ====================  ====================
stress_ramp_1us_peak    V     1.82      1.82      1.82     1.82      1.82        2.18          1.82                   1.82                 2.18                  2.18
stress_ramp_1us_steady  V     0.08738   0.08248   0.08738  0.09912   0.09994     0.08583       0.08695                0.07308              0.08548               0.1
switch_ramp_1us_peak    V     1.918     1.819     1.819    1.817     1.812       2.179         1.847                  1.819                2.179                 2.165
switch_ramp_1us_steady  V     0.08459   0.07316   0.08393  0.0662    0.1003      0.08368       0.08239                0.06454              0.08389               0.1015
mim_ramp_1us_peak       V     3.365     3.362     3.375    3.372     3.388       4.135         3.352                  3.386                4.141                 4.094
ramp_1us_gate           V     0.1002    0.06068   0.09665  0.03441   0.02797     0.106         0.09536                0.06277              0.08887               0.02934
release_low_1us         us    1.301     1.301     1.301    1.301     1.301       1.301         1.301                  1.301                1.3                   1.3
release_high_1us        us    1.302     1.302     1.302    1.302     1.302       1.301         1.302                  1.302                1.301                 1.301
switch_drop             V     0.2932    0.2283    0.2167   0.1978    0.2237      0.224         0.243                  0.2842               0.1863                0.1341
tap_error_release       V     0.005155  0.003786  0.00491  0.003975  0.005686    0.007388      0.004279               0.00598              0.007051              0.008483
======================  ====  ========  ========  =======  ========  ==========  ============  =====================  ===================  ====================  ====================

disturb
~~~~~~~

==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
Row                         Unit  sf_cold    sf_hot     fs_cold    fs_hot     ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
stress_disturb_peak         V     1.865      1.863      1.861      1.861      1.861       2.228         1.864                  1.864                2.226                 2.223
stress_disturb_steady       V     0.08429    0.07965    0.08735    0.02134    0.04107     0.08581       0.08692                0.04236              0.08547               0.07815
switch_disturb_peak         V     1.983      1.761      1.797      1.745      1.737       2.18          1.885                  1.782                2.119                 2.158
switch_disturb_steady       V     0.01392    0.07111    0.07405    0.02174    0.04215     0.07146       0.0431                 0.04268              0.07486               0.07936
mim_disturb_peak            V     3.453      3.456      3.456      3.458      3.458       4.179         3.453                  3.456                4.18                  4.182
bounce_disturbance          V     7.581e-07  1.031e-06  8.287e-07  1.326e-06  1.206e-06   7.899e-07     8.087e-07              1.306e-06            5.901e-07             9.287e-07
slew_disturbance            V     0.0006067  0.0005912  0.0005017  0.0005225  0.0005049   0.0004412     0.0005755              0.0006642            0.0003671             0.0003598
false_toggles                     0          0          0          0          0           0             0                      0                    0                     0
bounce_disturbance_stretch  V     7.581e-07  1.031e-06  8.287e-07  1.326e-06  1.206e-06   7.899e-07     8.087e-07              1.306e-06            5.901e-07             9.287e-07
slew_disturbance_stretch    V     0.0006067  0.0005912  0.0005017  0.0005225  0.0005049   0.0004412     0.0005755              0.0006642            0.0003671             0.0003598
tap_error_slew              V     0.03353    0.03173    0.03348    0.03205    0.03483     0.03721       0.03023                0.03519              0.03674               0.02613
==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================

coupling
~~~~~~~~

===========  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================
Row          Unit  sf_cold  sf_hot  fs_cold  fs_hot  ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
===========  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================
coupling_q         0.7925   0.7935  0.7931   0.7914  0.7698      0.7714        0.8107                 0.7738               0.7704                0.8069
coupling_qb        0.7752   0.7662  0.7693   0.7638  0.7437      0.7496        0.7886                 0.7421               0.7555                0.7866
mim_rest     V     3.24     3.24    3.24     3.24    3.24        3.96          3.24                   3.24                 3.96                  3.96
===========  ====  =======  ======  =======  ======  ==========  ============  =====================  ===================  ====================  ====================

Failed runs
-----------

Every run printed its figures.

Run
---

``signoff sim benches/crossings5.toml function edges ramp_1us disturb coupling --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_low_hot,ss_high_cold,ss_cold_passives_high,ss_hot_passives_low,ff_cold_passives_low,ff_hot_passives_high --samples 0 -j 6 --out build/crossings5`` finished on 2026-12-21 with exit status 1. Its closing line named the netlists as "Schematic of load_switch5, watlift5_driver, watlift5_coupler, watlift5_bias, watlift5_stack".
