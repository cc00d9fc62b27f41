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
delay_rise                  at most 1.5                  1.00391 ns     ss_cold_passives_high  met on the schematic
delay_fall                  at most 1.5                  1.15825 ns     ss_cold_passives_high  met on the schematic
distortion                  at most 0.5                  0.229888 ns    sf_cold                met on the schematic
delay_rise_stretch          at most 0.6                  1.00391 ns     ss_cold_passives_high  missed on the schematic, 8 of 10 outside (stretch)
delay_fall_stretch          at most 0.6                  1.15825 ns     ss_cold_passives_high  missed on the schematic, 8 of 10 outside (stretch)
stress_switching_peak       at most 2.2                  2.29292 V      ss_high_cold           missed on the schematic, 3 of 10 outside
stress_switching_steady     at least 0                   -0.211743 V    ss_cold_passives_high  missed on the schematic, 7 of 10 outside
stress_ramp_1us_peak        at most 2.2                  2.24186 V      ss_high_cold           missed on the schematic, 3 of 10 outside
stress_ramp_1us_steady      at least 0                   -0.21763 V     ss_cold_passives_high  missed on the schematic, 8 of 10 outside
ramp_1us_gate               at most 0.3                  0.124363 V     ss_high_cold           met on the schematic
release_low_1us             at most 4                    1.30105 us     ss_cold_passives_high  met on the schematic
release_high_1us            at most 4                    1.30238 us     ss_cold_passives_high  met on the schematic
bounce_disturbance          at most 0.3                  1.0587e-06 V   ss_hot_passives_low    met on the schematic
slew_disturbance            at most 0.3                  0.000796818 V  ss_hot_passives_low    met on the schematic
false_toggles               at most 0                    0              sf_cold                met on the schematic
bounce_disturbance_stretch  at most 0.15                 1.0587e-06 V   ss_hot_passives_low    met on the schematic (stretch)
slew_disturbance_stretch    at most 0.15                 0.000796818 V  ss_hot_passives_low    met on the schematic (stretch)
stack_switching_peak        at most 2.2                  2.20589 V      ss_high_cold           missed on the schematic, 1 of 10 outside
stack_switching_steady      at least 0                   0.047447 V     sf_cold                met on the schematic
stack_ramp_1us_peak         at most 2.2                  2.19987 V      ss_high_cold           met on the schematic
stack_ramp_1us_steady       at least 0                   0.0743492 V    ss_hot_passives_low    met on the schematic
stack_disturb_peak          at most 2.2                  2.20565 V      ss_high_cold           missed on the schematic, 1 of 10 outside
disturb_stress_peak         at most 2.2                  2.46713 V      ss_high_cold           missed on the schematic, 3 of 10 outside
switch_switching_peak       at most 2.2                  2.2057 V       ss_high_cold           missed on the schematic, 1 of 10 outside
switch_switching_steady     at least 0                   0.047447 V     sf_cold                met on the schematic
switch_ramp_1us_peak        at most 2.2                  2.17767 V      ss_high_cold           met on the schematic
switch_ramp_1us_steady      at least 0                   0.0743492 V    ss_hot_passives_low    met on the schematic
switch_disturb_peak         at most 2.2                  2.20565 V      ss_high_cold           missed on the schematic, 1 of 10 outside
switch_drop                 at most 0.4                  0.243839 V     sf_cold                met on the schematic
tap_drift_burst             at most 0.1                  0.00340441 V   ff_cold_passives_low   met on the schematic
coupling_q                  at least 0.65, at most 0.85  0.775774       ss_cold_passives_high  met on the schematic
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
delay_rise               ns    0.8657    0.7501    0.8528    0.7873    0.6904      0.6286        1.004                  0.9245               0.47                  0.5239
delay_fall               ns    1.093     0.8522    0.8396    0.792     0.7272      0.7224        1.158                  0.9945               0.5442                0.5583
distortion               ns    0.2299    0.1034    0.02195   0.006305  0.03729     0.09494       0.1586                 0.07776              0.07472               0.03481
delay_rise_stretch       ns    0.8657    0.7501    0.8528    0.7873    0.6904      0.6286        1.004                  0.9245               0.47                  0.5239
delay_fall_stretch       ns    1.093     0.8522    0.8396    0.792     0.7272      0.7224        1.158                  0.9945               0.5442                0.5583
stress_switching_peak    V     1.923     1.857     1.894     1.805     1.806       2.293         1.954                  1.831                2.226                 2.204
stress_switching_steady  V     -0.1616   -0.06673  -0.1576   0.01873   0.05129     -0.1866       -0.2117                -0.04264             -0.1103               0.04907
stack_switching_peak     V     1.923     1.774     1.855     1.716     1.719       2.206         1.898                  1.831                2.137                 2.145
stack_switching_steady   V     0.04745   0.08452   0.07505   0.07654   0.1         0.06765       0.06427                0.07435              0.0698                0.1
switch_switching_peak    V     1.923     1.774     1.805     1.715     1.718       2.206         1.869                  1.831                2.137                 2.144
switch_switching_steady  V     0.04745   0.08452   0.07505   0.07654   0.1002      0.06765       0.06427                0.07435              0.0698                0.1004
tap_drift_burst          V     0.002096  0.002078  0.002198  0.002168  0.002823    0.003393      0.001483               0.002838             0.003404              0.001621
=======================  ====  ========  ========  ========  ========  ==========  ============  =====================  ===================  ====================  ====================

ramp_1us
~~~~~~~~

======================  ====  =======  ========  =======  =========  ==========  ============  =====================  ===================  ====================  ====================
Row                     Unit  sf_cold  sf_hot    fs_cold  fs_hot     ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
======================  ====  =======  ========  =======  =========  ==========  ============  =====================  ===================  ====================  ====================
stress_ramp_1us_peak    V     1.907    1.857     1.87     1.806      1.795       2.242         1.954                  1.829                2.226                 2.203
stress_ramp_1us_steady  V     -0.1616  -0.06673  -0.13    -0.006074  0.04472     -0.128        -0.2176                -0.04296             -0.1103               0.0487
ramp_1us_gate           V     0.1176   0.06039   0.1153   0.04839    0.04102     0.1244        0.1113                 0.07342              0.1084                0.04128
release_low_1us         us    1.301    1.301     1.301    1.301      1.301       1.301         1.301                  1.301                1.3                   1.3
release_high_1us        us    1.302    1.302     1.302    1.302      1.302       1.301         1.302                  1.302                1.301                 1.301
stack_ramp_1us_peak     V     1.879    1.767     1.857    1.724      1.703       2.2           1.908                  1.829                2.11                  2.008
stack_ramp_1us_steady   V     0.09776  0.0852    0.09716  0.07654    0.1         0.09806       0.09668                0.07435              0.0984                0.1001
switch_ramp_1us_peak    V     1.879    1.766     1.783    1.702      1.703       2.178         1.84                   1.829                2.11                  1.994
switch_ramp_1us_steady  V     0.09776  0.0852    0.09716  0.07654    0.1003      0.09806       0.09668                0.07435              0.0984                0.1014
switch_drop             V     0.2438   0.1958    0.1849   0.1703     0.1921      0.1935        0.2053                 0.2423               0.1616                0.1167
======================  ====  =======  ========  =======  =========  ==========  ============  =====================  ===================  ====================  ====================

disturb
~~~~~~~

==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
Row                         Unit  sf_cold    sf_hot     fs_cold    fs_hot     ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
bounce_disturbance          V     6.304e-07  8.427e-07  6.73e-07   1.057e-06  9.308e-07   6.413e-07     6.762e-07              1.059e-06            4.662e-07             7.325e-07
slew_disturbance            V     0.0007173  0.0006986  0.0005938  0.0006163  0.0006018   0.0005254     0.0006735              0.0007968            0.0004356             0.0004105
false_toggles                     0          0          0          0          0           0             0                      0                    0                     0
bounce_disturbance_stretch  V     6.304e-07  8.427e-07  6.73e-07   1.057e-06  9.308e-07   6.413e-07     6.762e-07              1.059e-06            4.662e-07             7.325e-07
slew_disturbance_stretch    V     0.0007173  0.0006986  0.0005938  0.0006163  0.0006018   0.0005254     0.0006735              0.0007968            0.0004356             0.0004105
stack_disturb_peak          V     1.923      1.794      1.856      1.791      1.786       2.206         1.91                   1.83                 2.148                 2.145
disturb_stress_peak         V     2          1.876      2.078      1.884      1.872       2.467         1.954                  1.951                2.241                 2.234
switch_disturb_peak         V     1.923      1.794      1.805      1.782      1.77        2.206         1.869                  1.83                 2.148                 2.144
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

``signoff sim benches/crossings.toml function edges ramp_1us disturb coupling --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_low_hot,ss_high_cold,ss_cold_passives_high,ss_hot_passives_low,ff_cold_passives_low,ff_hot_passives_high --samples 0 -j 4 --out build/crossings`` finished on 2026-12-21 with exit status 1. Its closing line named the netlists as "Schematic of load_switch, watlift_driver, watlift_bias, watlift_stack".
