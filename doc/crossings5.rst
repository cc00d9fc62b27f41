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

==========================  ===========================  =============  =====================  ===================================================
Row                         Limit                        Worst          Crossing               Verdict
==========================  ===========================  =============  =====================  ===================================================
function_typical            at most 0                    0              sf_cold                met on the schematic
function                    at most 0                    0              sf_cold                met on the schematic
delay_rise                  at most 1.5                  1.20114 ns     ss_cold_passives_high  met on the schematic
delay_fall                  at most 1.5                  1.27368 ns     ss_cold_passives_high  met on the schematic
distortion                  at most 0.5                  0.0869182 ns   sf_cold                met on the schematic
delay_rise_stretch          at most 0.6                  1.20114 ns     ss_cold_passives_high  missed on the schematic, 10 of 10 outside (stretch)
delay_fall_stretch          at most 0.6                  1.27368 ns     ss_cold_passives_high  missed on the schematic, 10 of 10 outside (stretch)
stress_switching_peak       at most 2.2                  2.15915 V      ff_hot_passives_high   met on the schematic
stress_switching_steady     at least 0                   0.021603 V     fs_hot                 met on the schematic
switch_switching_peak       at most 2.2                  2.17997 V      ss_high_cold           met on the schematic
switch_switching_steady     at least 0                   0.0136764 V    sf_cold                met on the schematic
mim_switching_peak          at most 5                    4.15809 V      ff_cold_passives_low   met on the schematic
stress_ramp_1us_peak        at most 2.2                  2.18002 V      ss_high_cold           met on the schematic
stress_ramp_1us_steady      at least 0                   0.0730792 V    ss_hot_passives_low    met on the schematic
switch_ramp_1us_peak        at most 2.2                  2.17946 V      ff_cold_passives_low   met on the schematic
switch_ramp_1us_steady      at least 0                   0.0645448 V    ss_hot_passives_low    met on the schematic
mim_ramp_1us_peak           at most 5                    4.1495 V       ff_cold_passives_low   met on the schematic
stress_disturb_peak         at most 2.2                  2.18507 V      ss_high_cold           met on the schematic
stress_disturb_steady       at least 0                   0.0213851 V    fs_hot                 met on the schematic
switch_disturb_peak         at most 2.2                  2.17968 V      ss_high_cold           met on the schematic
switch_disturb_steady       at least 0                   0.0139014 V    sf_cold                met on the schematic
mim_disturb_peak            at most 5                    4.18201 V      ff_hot_passives_high   met on the schematic
ramp_1us_gate               at most 0.3                  0.10604 V      ss_high_cold           met on the schematic
release_low_1us             at most 4                    1.30105 us     ss_cold_passives_high  met on the schematic
release_high_1us            at most 4                    1.30262 us     ss_cold_passives_high  met on the schematic
bounce_disturbance          at most 0.3                  1.32728e-06 V  fs_hot                 met on the schematic
slew_disturbance            at most 0.3                  0.000664152 V  ss_hot_passives_low    met on the schematic
false_toggles               at most 0                    0              sf_cold                met on the schematic
bounce_disturbance_stretch  at most 0.15                 1.32728e-06 V  fs_hot                 met on the schematic (stretch)
slew_disturbance_stretch    at most 0.15                 0.000664152 V  ss_hot_passives_low    met on the schematic (stretch)
switch_drop                 at most 0.4                  0.293168 V     sf_cold                met on the schematic
tap_drift_burst             at most 0.1                  0.00251161 V   ss_high_cold           met on the schematic
tap_error_release           at most 0.1                  0.00848309 V   ff_hot_passives_high   met on the schematic
tap_error_slew              at most 0.1                  0.0372171 V    ss_high_cold           met on the schematic
coupling_q                  at least 0.65, at most 0.85  0.810658       ss_cold_passives_high  met on the schematic
coupling_qb                 at least 0.65, at most 0.85  0.788553       ss_cold_passives_high  met on the schematic
mim_rest                    at most 5                    3.96 V         ss_high_cold           met on the schematic
==========================  ===========================  =============  =====================  ===================================================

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
delay_rise               ns    1.065      0.9402     0.9847     0.9397     0.8298      0.7556        1.201                  1.047                0.6119                0.7238
delay_fall               ns    1.151      0.9791     0.9811     0.9716     0.8438      0.812         1.274                  1.095                0.6484                0.7294
distortion               ns    0.08692    0.03928    0.01623    0.03228    0.01443     0.05681       0.07335                0.04818              0.03666               0.00588
delay_rise_stretch       ns    1.065      0.9402     0.9847     0.9397     0.8298      0.7556        1.201                  1.047                0.6119                0.7238
delay_fall_stretch       ns    1.151      0.9791     0.9811     0.9716     0.8438      0.812         1.274                  1.095                0.6484                0.7294
stress_switching_peak    V     1.742      1.729      1.71       1.74       1.738       2.099         1.726                  1.749                2.108                 2.159
stress_switching_steady  V     0.08428    0.07959    0.08735    0.0216     0.04099     0.08581       0.08692                0.04184              0.08547               0.07804
switch_switching_peak    V     1.983      1.728      1.799      1.743      1.737       2.18          1.886                  1.785                2.107                 2.158
switch_switching_steady  V     0.01368    0.07111    0.07395    0.022      0.04208     0.0715        0.04323                0.04219              0.07464               0.07925
mim_switching_peak       V     3.369      3.365      3.386      3.374      3.393       4.149         3.356                  3.39                 4.158                 4.097
tap_drift_burst          V     0.0008573  0.0006446  0.0009227  0.0005471  0.001527    0.002512      0.001403               0.001743             0.002182              0.002052
=======================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================

ramp_1us
~~~~~~~~

======================  ====  ========  ========  ========  ========  ==========  ============  =====================  ===================  ====================  ====================
Row                     Unit  sf_cold   sf_hot    fs_cold   fs_hot    ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
======================  ====  ========  ========  ========  ========  ==========  ============  =====================  ===================  ====================  ====================
stress_ramp_1us_peak    V     1.82      1.82      1.82      1.82      1.82        2.18          1.82                   1.82                 2.18                  2.18
stress_ramp_1us_steady  V     0.08738   0.08248   0.08738   0.09912   0.09994     0.08583       0.08695                0.07308              0.08548               0.1
switch_ramp_1us_peak    V     1.919     1.819     1.819     1.817     1.812       2.179         1.847                  1.819                2.179                 2.165
switch_ramp_1us_steady  V     0.08459   0.07316   0.08393   0.0662    0.1003      0.08368       0.08239                0.06454              0.08389               0.1015
mim_ramp_1us_peak       V     3.369     3.364     3.38      3.378     3.391       4.14          3.355                  3.391                4.149                 4.096
ramp_1us_gate           V     0.1002    0.06068   0.09665   0.03441   0.02797     0.106         0.09536                0.06277              0.08887               0.02934
release_low_1us         us    1.301     1.301     1.301     1.301     1.301       1.301         1.301                  1.301                1.3                   1.3
release_high_1us        us    1.302     1.302     1.302     1.302     1.302       1.302         1.303                  1.302                1.301                 1.301
switch_drop             V     0.2932    0.2283    0.2167    0.1978    0.2237      0.224         0.243                  0.2842               0.1863                0.1341
tap_error_release       V     0.005163  0.003796  0.004915  0.003978  0.005688    0.007372      0.004271               0.005983             0.007052              0.008483
======================  ====  ========  ========  ========  ========  ==========  ============  =====================  ===================  ====================  ====================

disturb
~~~~~~~

==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
Row                         Unit  sf_cold    sf_hot     fs_cold    fs_hot     ff_low_hot  ss_high_cold  ss_cold_passives_high  ss_hot_passives_low  ff_cold_passives_low  ff_hot_passives_high
==========================  ====  =========  =========  =========  =========  ==========  ============  =====================  ===================  ====================  ====================
stress_disturb_peak         V     1.822      1.822      1.823      1.823      1.824       2.185         1.821                  1.824                2.185                 2.18
stress_disturb_steady       V     0.08427    0.07961    0.08735    0.02139    0.04087     0.08581       0.08692                0.04215              0.08547               0.07806
switch_disturb_peak         V     1.982      1.761      1.792      1.745      1.737       2.18          1.885                  1.782                2.119                 2.158
switch_disturb_steady       V     0.0139     0.07111    0.07398    0.02179    0.04196     0.07153       0.0432                 0.04251              0.07473               0.07928
mim_disturb_peak            V     3.453      3.456      3.456      3.458      3.458       4.179         3.453                  3.456                4.18                  4.182
bounce_disturbance          V     7.584e-07  1.033e-06  8.29e-07   1.327e-06  1.207e-06   7.899e-07     8.094e-07              1.307e-06            5.898e-07             9.306e-07
slew_disturbance            V     0.0006067  0.0005912  0.0005017  0.0005225  0.0005049   0.0004412     0.0005755              0.0006642            0.0003671             0.0003598
false_toggles                     0          0          0          0          0           0             0                      0                    0                     0
bounce_disturbance_stretch  V     7.584e-07  1.033e-06  8.29e-07   1.327e-06  1.207e-06   7.899e-07     8.094e-07              1.307e-06            5.898e-07             9.306e-07
slew_disturbance_stretch    V     0.0006067  0.0005912  0.0005017  0.0005225  0.0005049   0.0004412     0.0005755              0.0006642            0.0003671             0.0003598
tap_error_slew              V     0.03348    0.03173    0.03348    0.03205    0.03483     0.03722       0.03024                0.03519              0.03674               0.02613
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

``signoff sim benches/crossings5.toml function edges ramp_1us disturb coupling --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_low_hot,ss_high_cold,ss_cold_passives_high,ss_hot_passives_low,ff_cold_passives_low,ff_hot_passives_high --samples 0 -j 6 --out build/crossings5`` finished on 2026-12-21 with exit status 0. Its closing line named the netlists as "Schematic of load_switch5, watlift5_driver, watlift5_coupler, watlift5_bias, watlift5_stack".
