Stage delays, 5 x VDD mode
==========================

In the 5 x VDD mode an input edge passes the sequencer's NAND2, the off-path kit buffer
and the driver's on inverter, crosses three MIMs in series (C0 in the coupler, then Ca and
Cb in the core) and flips the latch, whose two-inverter buffer drives the gate of switch
P1. The coupler adds a stage that the 4 x VDD mode does not have, so we set the sizes of
the buffer, the inverter and C0 from the delay of each stage at ss_cold, the slowest
corner. Delay runs from `in` at VDD/2 to `gate` at (VDD4 + VH)/2.

Runs
----

Every figure below comes from scratch ngspice transient runs of the schematic (plain
ngspice, gear, one thread). The kit cells are the kit's plain SPICE, which has no
junctions, so the sign-off runs on extracted kit cells will be slower, and we keep 0.1 ns
of margin for that. The core and coupler carry an estimated extraction, described below.
tap2 and tap3 are ideal sources through 10 kOhm, the switch gate is 0.5 pF to VH, and all
rails ramp from zero in 1 us with the input low before the first edge.

Corner ss_cold is ss, VDD 1.62 V, -40 C, resistors and capacitors low, VDD4 6.48 V and
VH 8.10 V.

Estimated extraction
--------------------

The plate parasitics were read from the 4 x VDD core as extracted by Magic for the bounce
sweep (capacitance only), whose coupling MIMs are 7.6 um squares:

==================================================  =============  ==================================
Parasitic                                           Extracted      Used for the 5 x VDD
==================================================  =============  ==================================
Bottom plate to substrate                           2.39 fF        2.0 % of the MIM (0.042 fF/um2)
Between the plates, outside the MIM                 6.04 fF        0.2 fF per um of perimeter
Middle node to substrate (Cb's plate and Rmid)      3.7 to 3.8 fF  Cb's plate plus 1.3 fF
Wiring and junctions added on q and qb              about 7 fF     8 fF
==================================================  =============  ==================================

With these added, the schematic 4 x VDD core gives a coupling of 0.736 and 0.727 at tt and
0.712 and 0.703 at ss_cold (q, qb), against 0.744 and 0.729, and 0.720 and 0.705, for the
extracted core in the same .ac run, so the estimate is about 0.008 low. C0's bottom plate
is on the drive node and is taken as 13.6 fF.

Candidates
----------

Before C0 was fixed, the front end was run at ss_cold with Ca = Cb = 9.5 um. Skew is
drive_on after drive_off at VDD/2.

============================  ==========  ================  ================
Off-path buffer, inverter     C0          Delay rise, fall  Skew rise, fall
============================  ==========  ================  ================
buf_8, 6/3 um (4 x VDD)       18 um       1.058, 1.230 ns   0.111, 0.131 ns
buf_8, 18/9 um                18 um       0.968, 1.272 ns   0.074, 0.098 ns
buf_16, 18/9 um               13 um       1.032, 1.027 ns   0.054, 0.058 ns
buf_16, 18/9 um               18 um       0.930, 1.005 ns   0.060, 0.065 ns
buf_16, 18/9 um               25 um       0.909, 1.031 ns   0.069, 0.076 ns
============================  ==========  ================  ================

buf_8 with the 4 x VDD inverter misses the 0.1 ns skew budget, and buf_8 with the wider
inverter is slow to fall, because buf_8 then drives C0's plate and the inverter's gate
together. With buf_16 the skew stays near 0.06 ns. A C0 of 13 um lowers the coupling and
slows the rising edge by 0.1 ns, and 25 um slows the falling edge through the heavier
drive node and charges tap2 harder in a ramp, so we chose 18 um.

Chosen sizes
------------

=======================  =====================================================
Item                     Size
=======================  =====================================================
Off-path buffer          sky130_fd_sc_hd__buf_16, at the top level on vdd_buffer
On inverter              18 um / 9 um, nf = 6, on the filtered vdd_local
C0                       cap_mim_m3_1 18 um x 18 um, 0.66 pF at tt
Rx                       res_high_po 0.35 um x 59 um, 60 kOhm, 50 ns with C0 + Ca
Ca, Cb                   cap_mim_m3_1 9.5 um x 9.5 um, 186 fF at tt
Rmid                     res_high_po 0.35 um x 134 um, 134 kOhm, 50 ns with Ca + Cb
=======================  =====================================================

Stage delays at ss_cold with these sizes:

=================================  =========  =========
Stage                              Rise (ns)  Fall (ns)
=================================  =========  =========
Sequencer NAND2 (nand2_2)          0.069      0.125
Kit buffer (buf_16) into C0        0.194      0.192
Inverter into C0                   0.060      0.065
Coupling and regeneration          0.284      0.159
Output buffer into 0.5 pF          0.323      0.464
Total                              0.930      1.005
=================================  =========  =========

The inverter row is the skew of drive_on behind drive_off. Coupling and regeneration run
from the later drive edge to qn, the first buffer stage's output, at mid-rail, and the
output buffer row from qn to `gate`. The falling input is the slower one, because the
last stage raises the switch gate through its PMOS, the weaker half at ss_cold.

Coupling
--------

The coupling on q and qb is the .ac ratio at 100 GHz with the latch held off, read against
each drive node behind buf_16 and the driver, as in the 4 x VDD coupling bench:

=====================================  ======================  ==================
Corner                                 Estimated extraction    Schematic alone
=====================================  ======================  ==================
tt                                     0.784, 0.767            0.873, 0.857
ss_cold                                0.762, 0.745            0.860, 0.843
ss_hot                                 0.802, 0.784            0.885, 0.867
ff_cold                                0.801, 0.790            0.883, 0.873
ff_hot                                 0.758, 0.743            0.854, 0.841
ss, VDD 1.98 V, -40 C                  0.783, 0.768            0.872, 0.858
ff_hot, resistors and capacitors high  0.798, 0.785            0.879, 0.868
=====================================  ======================  ==================

x follows 0.956 to 0.963 of the drive step. With 15 fF added on q and qb in place of 8 fF,
the estimate falls to 0.70 to 0.76. The schematic alone is above 0.85 at every corner,
so the coupling must be judged on the extracted core. A trip search at ss_cold (ideal
drive edges of 120 ps with the 65 ps skew of the run above) flips the latch on from 0.87 x
VDD of drive and off from 0.69 x VDD.

Corners
-------

The same bench on the project's cells (buf_16, the chosen sizes, the estimated extraction):

=====================================  ===========  ===========  ==========
Corner                                 Rise (ns)    Fall (ns)    Distortion
=====================================  ===========  ===========  ==========
tt                                     0.561        0.594        0.033
ss_cold                                0.932        1.001        0.069
ss_hot                                 0.781        0.802        0.021
ff_cold                                0.403        0.468        0.065
ff_hot                                 0.463        0.483        0.020
ss, VDD 1.98 V, -40 C                  0.540        0.600        0.060
ff_hot, resistors and capacitors high  0.461        0.482        0.021
=====================================  ===========  ===========  ==========

The worst case, 1.001 ns at ss_cold, leaves 0.3 ns to the 1.3 ns target for the extracted
kit cells and the drawn core. The 4 x VDD mode's sign-off run needed 1.114 and 1.222 ns
at ss_cold with its extracted kit cells.

Sign-off run
------------

The edges bench of the 5 x VDD sign-off configuration prints its own stage delays, with the
extracted core and the kit cells from their extracted layouts. Its stages end at other
nodes: the coupling stage runs from drive_off to q and the output stage from q to ``gate``,
and rise and fall name the input edge. Since the table above was made, a 10 kOhm resistor
feeds the buffer's input (the design failures note, section Kit buf_16's input stage over
2.2 V under the VDD bounce), so the buffer row now holds that filter too. At ss_cold, from the
sign-off run of ``.ci/run`` in a fresh clone of commit ee2787d (2026-12-21):

=================================  =========  =========
Stage                              Rise (ns)  Fall (ns)
=================================  =========  =========
NAND2, in to gated_n               0.042      0.077
10 kOhm and buf_16, to drive_off   0.382      0.441
Inverter, drive_off to drive_on    0.050      0.060
Coupling, drive_off to q           0.068      0.020
Output, q to gate                  0.717      0.710
Delay, in to gate                  1.213      1.245
=================================  =========  =========

The NAND2 is faster than in the scratch table because the resistor hides the buffer's input
from it. The filter and the extracted kit cells together add 0.19 to 0.25 ns to the buffer row,
and the whole delay stays 0.25 ns inside the 1.5 ns row and within the 1.3 ns target.
