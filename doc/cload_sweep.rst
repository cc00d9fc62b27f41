.. Written by make cload-sweep from the output of signoff sim. Edit the writer, not this file.

Capacitive load sweep
=====================

Every load on ``out`` has some capacitance of its own. A pad and a short wire are a few picofarads, and an actuator's input can be far more. We place a capacitor from ``out`` to VSS beside the 5 mA load resistor and run the stack bench with a capacitor (``benches/stack_cload.spice``) once for each value below, at tt, ss_cold and ff_cold. The bench holds the divider, the stack bias and the switch, and its gate source swings between VH and VDD3 with 150 ps edges through 50 Ohm.

After the 1 us rail ramp the gate turns the switch on four times: a long pulse, a 20 ns pulse that ends while ``out`` is still rising, a 200 ns pulse and a second long pulse. Every hold lasts six time constants of the load resistor and the capacitor, and at least 1.5 us, so ``out`` settles before the next edge.

The figures are from the schematic netlists of the divider, the stack bias and the switch, without mismatch or layout parasitics.

Figures
-------

* Peak: the largest voltage across a terminal pair of a switch device (P1 to P4) or of a stack-bias device, from the end of the rail ramp. The specification's limit is 2.2 V.
* Settled margin: VDD + 0.1 V less the largest pair voltage while the switch is at rest, which is from 50 ns after a gate edge, and from ``out`` coming within 0.1 x VDD of its rail, to the next edge. It must be at least 0 V.
* Rise and fall: ``out`` from 10 to 90 % of VH and back, the worse of the two long pulses.

Stack bias
----------

The stack bias was ``cells/watlift_stack.spice`` as committed in d20b90c7e705 (SHA-256 beginning 4eb8a1173fd0).

Results
-------

A device exceeds 2.2 V from 1 pF on (at ff_cold, ss_cold and tt), and the largest switch-device voltage is 6.60 V, at 1000 pF and ff_cold. The settled margin is negative at 30, 100, 300 and 1000 pF.

======  =======  ======  ======  ======  ======  ==========  ==============  =================  =====================  =========  =========  ============
C (pF)  Corner   P1 (V)  P2 (V)  P3 (V)  P4 (V)  Switch (V)  Stack bias (V)  Switch margin (V)  Stack-bias margin (V)  Rise (ns)  Fall (ns)  Status
======  =======  ======  ======  ======  ======  ==========  ==============  =================  =====================  =========  =========  ============
0       tt       1.895   1.896   1.927   1.942   1.942       2.042           0.084              0.084                  1.1        5.9        within 2.2 V
0       ss_cold  1.661   1.746   1.860   1.973   1.973       1.973           0.057              0.057                  2.0        3.9        within 2.2 V
0       ff_cold  2.103   2.076   2.091   2.087   2.103       2.192           0.070              0.070                  0.8        8.4        within 2.2 V
1       tt       1.919   1.992   2.153   2.405   2.405       2.405           0.084              0.084                  1.4        9.4        over 2.2 V
1       ss_cold  1.683   1.852   2.109   2.468   2.468       2.468           0.057              0.057                  2.9        6.3        over 2.2 V
1       ff_cold  2.116   2.164   2.312   2.538   2.538       2.538           0.069              0.069                  1.1        12.8       over 2.2 V
3       tt       1.934   2.075   2.398   3.042   3.042       3.042           0.083              0.083                  2.1        16.4       over 2.2 V
3       ss_cold  1.704   1.926   2.359   3.138   3.138       3.138           0.058              0.058                  4.7        11.4       over 2.2 V
3       ff_cold  2.116   2.244   2.567   3.173   3.173       3.173           0.068              0.068                  1.5        21.3       over 2.2 V
10      tt       1.921   2.150   2.689   4.104   4.104       4.104           0.081              0.081                  4.7        39.9       over 2.2 V
10      ss_cold  1.712   1.992   2.639   4.190   4.190       4.190           0.059              0.059                  11.2       29.0       over 2.2 V
10      ff_cold  2.088   2.335   2.873   4.268   4.268       4.268           0.068              0.068                  3.3        49.7       over 2.2 V
30      tt       1.878   2.184   2.856   4.995   4.995       4.995           0.079              0.079                  12.1       105.7      over 2.2 V
30      ss_cold  1.690   2.047   2.791   5.145   5.145       5.145           -1.057             -1.057                 30.0       78.3       over 2.2 V
30      ff_cold  2.039   2.375   3.063   5.204   5.204       5.204           0.069              0.069                  8.5        129.7      over 2.2 V
100     tt       1.832   2.212   2.931   5.773   5.773       5.773           -1.604             -1.604                 38.8       335.2      over 2.2 V
100     ss_cold  1.651   2.061   2.865   5.666   5.666       5.666           -2.458             -2.458                 97.2       250.2      over 2.2 V
100     ff_cold  2.003   2.391   3.152   5.904   5.904       5.904           -1.011             -1.011                 27.3       408.7      over 2.2 V
300     tt       1.811   2.216   2.954   6.071   6.071       6.071           -2.321             -2.321                 115.4      990.1      over 2.2 V
300     ss_cold  1.632   2.065   2.887   5.782   5.782       5.782           -2.928             -2.928                 289.3      741.0      over 2.2 V
300     ff_cold  1.987   2.395   3.178   6.351   6.351       6.351           -1.807             -1.807                 81.1       1203.5     over 2.2 V
1000    tt       1.805   2.217   2.961   6.191   6.191       6.191           -2.276             -2.276                 383.3      3281.2     over 2.2 V
1000    ss_cold  1.627   2.066   2.895   5.818   5.818       5.818           -3.337             -3.337                 961.8      2457.9     over 2.2 V
1000    ff_cold  1.988   2.397   3.188   6.598   6.598       6.598           -1.474             -1.474                 269.4      3985.2     over 2.2 V
======  =======  ======  ======  ======  ======  ==========  ==============  =================  =====================  =========  =========  ============

.. image:: datasheet_cload.png
   :alt: Largest switch-device voltage against load capacitance

Failed runs
-----------

Every run printed its figures.

Run
---

``make cload-sweep`` writes the decks and the configuration under ``build/cload_sweep`` and runs ``signoff sim build/cload_sweep/cload_sweep.toml cload_0p cload_1p cload_3p cload_10p cload_30p cload_100p cload_300p cload_1000p --corner tt,ss_cold,ff_cold --samples 0 -j 3 --out build/cload_sweep/run``, which finished on 2026-12-21 with exit status 1. The figures are also in ``build/cload_sweep/cload_sweep.csv``.
