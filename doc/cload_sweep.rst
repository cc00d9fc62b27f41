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

The stack bias was ``cells/watlift_stack.spice`` as committed in 4e4218374871 (SHA-256 beginning 04e43ed8eda2).

Results
-------

A device exceeds 2.2 V from 1 pF on (at ff_cold, ss_cold and tt), and the largest switch-device voltage is 6.60 V, at 1000 pF and ff_cold. The settled margin is negative at 1, 3, 10, 30, 100, 300 and 1000 pF.

======  =======  ======  ======  ======  ======  ==========  ==============  =================  =====================  =========  =========  ============
C (pF)  Corner   P1 (V)  P2 (V)  P3 (V)  P4 (V)  Switch (V)  Stack bias (V)  Switch margin (V)  Stack-bias margin (V)  Rise (ns)  Fall (ns)  Status
======  =======  ======  ======  ======  ======  ==========  ==============  =================  =====================  =========  =========  ============
0       tt       1.795   1.957   1.986   1.992   1.992       2.040           0.029              0.029                  1.1        6.2        within 2.2 V
0       ss_cold  1.616   1.795   1.905   2.004   2.004       2.004           0.009              0.009                  2.0        4.2        within 2.2 V
0       ff_cold  2.042   2.146   2.160   2.134   2.160       2.194           0.019              0.019                  0.8        8.3        within 2.2 V
1       tt       1.841   2.032   2.200   2.447   2.447       2.447           0.029              0.029                  1.4        9.4        over 2.2 V
1       ss_cold  1.615   1.888   2.144   2.491   2.491       2.491           0.010              0.010                  2.9        6.6        over 2.2 V
1       ff_cold  2.124   2.221   2.367   2.580   2.580       2.580           -0.044             -0.044                 1.1        12.3       over 2.2 V
3       tt       1.938   2.104   2.431   3.073   3.073       3.073           -0.038             -0.038                 2.1        16.0       over 2.2 V
3       ss_cold  1.614   1.955   2.379   3.155   3.155       3.155           0.014              0.014                  4.7        11.5       over 2.2 V
3       ff_cold  2.235   2.288   2.604   3.202   3.202       3.202           -0.155             -0.155                 1.5        20.2       over 2.2 V
10      tt       2.109   2.176   2.705   4.120   4.120       4.120           -0.209             -0.209                 4.7        38.9       over 2.2 V
10      ss_cold  1.614   2.025   2.649   4.197   4.197       4.197           0.033              0.033                  11.2       28.7       over 2.2 V
10      ff_cold  2.408   2.358   2.898   4.290   4.290       4.290           -0.328             -0.328                 3.3        48.1       over 2.2 V
30      tt       2.262   2.208   2.861   5.003   5.003       5.003           -0.362             -0.362                 12.1       104.4      over 2.2 V
30      ss_cold  1.640   2.056   2.799   5.161   5.161       5.161           -1.172             -1.172                 30.0       77.7       over 2.2 V
30      ff_cold  2.530   2.384   3.071   5.214   5.214       5.214           -0.450             -0.450                 8.5        127.9      over 2.2 V
100     tt       2.324   2.220   2.934   5.773   5.773       5.773           -1.635             -1.635                 38.8       333.8      over 2.2 V
100     ss_cold  1.760   2.066   2.864   5.666   5.666       5.666           -2.665             -2.665                 97.2       249.4      over 2.2 V
100     ff_cold  2.546   2.408   3.153   5.902   5.902       5.902           -0.970             -0.970                 27.3       406.6      over 2.2 V
300     tt       2.291   2.224   2.956   6.070   6.070       6.070           -2.369             -2.369                 115.4      988.9      over 2.2 V
300     ss_cold  1.832   2.069   2.885   5.783   5.783       5.783           -3.151             -3.151                 289.3      740.0      over 2.2 V
300     ff_cold  2.510   2.411   3.177   6.349   6.349       6.349           -1.764             -1.764                 81.1       1202.8     over 2.2 V
1000    tt       2.127   2.225   2.963   6.191   6.191       6.191           -2.287             -2.287                 383.3      3281.9     over 2.2 V
1000    ss_cold  1.775   2.070   2.891   5.819   5.819       5.819           -3.588             -3.588                 961.8      2457.0     over 2.2 V
1000    ff_cold  2.346   2.412   3.185   6.598   6.598       6.598           -1.437             -1.437                 269.4      3989.7     over 2.2 V
======  =======  ======  ======  ======  ======  ==========  ==============  =================  =====================  =========  =========  ============

.. image:: datasheet_cload.png
   :alt: Largest switch-device voltage against load capacitance

Failed runs
-----------

Every run printed its figures.

Run
---

``make cload-sweep`` writes the decks and the configuration under ``build/cload_sweep`` and runs ``signoff sim build/cload_sweep/cload_sweep.toml cload_0p cload_1p cload_3p cload_10p cload_30p cload_100p cload_300p cload_1000p --corner tt,ss_cold,ff_cold --samples 0 -j 3 --out build/cload_sweep/run``, which finished on 2026-12-21 with exit status 1. The figures are also in ``build/cload_sweep/cload_sweep.csv``.
