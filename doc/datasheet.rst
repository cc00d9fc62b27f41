Watlift high-side level shifter
===============================

Watlift takes a 1.8 V logic input to the gate of the top device of a stacked PMOS output switch, which swings between VDD3 (3 x VDD) and VH (4 x VDD), and drives the middle gates of that switch so that every device of the switch stays within its rating too. It is built from SKY130 1.8 V devices only, and no device sees more than VDD + 0.1 V in steady state or 2.2 V at any instant, except where the unmet figures below say so.

Each input edge crosses the 3 x VDD gap through two MIM capacitors in series into a cross-coupled latch in a deep n-well at VH. The latch holds its state statically and powers up off, with the switch gate at VH. A two-inverter buffer drives the switch gate. The stack bias drives the switch's middle gates from the switch state and from the switch's own nodes, to VDD3 when the switch is on and to each device's own source when it is off, and it holds n1 at VDD3 while the switch is off, so that every device of the switch gets VDD of gate drive and holds no more than VDD. A compensated resistor and MIM divider across VH holds the coupling paths' middle nodes. A small sequencer holds the input off until power-good has been synchronised to a 1 MHz clock, so that release is at most an ordinary input edge.

Features:

- Propagation delay of 0.635 to 0.705 ns at tt and at most 1.22 ns at every corner, pulse-width distortion of at most 0.111 ns at the five corners (ss_cold) and 0.093 ns over 30 mismatch samples at tt (extracted core, the sign-off run of the results below). Mismatch was run at tt only.
- No static current in the level shifter or the stack bias beyond leakage. The divider takes about 6 uA from VH, and the whole IP 8.2 uA at 1 MHz and tt.
- Switch gate within 0.13 V of VH during 1 us and 10 us rail ramps.
- No false toggle under 200 mV of VDD bounce or a 0.5 V rail slew in 2 ns.
- Latch, capacitors and output buffer drawn in 61.3 um x 82.4 um.
- Every device of a four-device stacked switch within both stress limits at every corner with a resistive load of 0.05 to 5 mA and high input pulses of 3 ns or longer, with no gate charge returned to the divider, and a drop of at most 0.3 V at 5 mA.
- A second mode for a switch gate between 4 x VDD and 5 x VDD and a five-device switch, with a delay of at most 1.25 ns and every device of the IP but the sequencer's kit cells, and every device of the switch, within both stress limits at every corner with a 5 mA resistive load and high input pulses of 4 ns or longer.

Block diagram
-------------

::

  VDD domain                                 :  VDD3 to VH domain, deep n-well at VH
                                             :
  in ────────┐                               :     Ca        Cb
  pg ──┐     NAND2 ── buf_8 ─────────── drive_off ─||── mid ──||── q ───┐
  clk ─┴ sync┘ (hd)     (hd) └─ inverter ─ drive_on ─||── mid ──||── qb ──┴ latch ── buffer ── gate ──> switch P1
       └── ready                             :           │                      (2 inverters)
                                             :         Rmid to tap2
  VH ── compensated res_high_po and MIM divider ── tap3, tap2 (Rmid), tap1
                                                :
  gate, n1 to n3, out ── stack bias ── g2, g3, g4 ──> switch P2 to P4 (equalising MIMs and 1 MOhm across each device)

.. figure:: core_layout.png
   :width: 60%

   The drawn core (latch, coupling capacitors, Rmid, output buffer, gate hold and decoupling). Deep n-well at VH, NMOS devices in the isolated p-well at VDD3.

Pins
----

=========  =========  ======  ==========================  ===============================================================
Pin        Direction  Domain  Level                       Function
=========  =========  ======  ==========================  ===============================================================
in         input      VDD     0 or VDD, 100 ps edges      logic input, high turns the switch on, high pulses of 3 ns or more
pg         input      VDD     0 or VDD                    power-good, low clears the sequencer at once
clk        input      VDD     0 or VDD, 1 MHz             sequencer clock
ready      output     VDD     0 or VDD                    high once the input is released
gate       output     stack   VDD3 (on) or VH (off)       gate of the switch's top device
g2         output     stack   VDD3, or n1 when off        gate of the switch's second device
g3         output     stack   VDD3, or n2 when off        gate of the third device
g4         output     stack   VDD3, or n3 when off        gate of the fourth device
n1         inout      stack   tap3 (off) to VH (on)       switch node below the top device, held at VDD3 while off
n2         input      stack   tap2 (off) to VH (on)       switch node below the second device
n3         input      stack   tap1 (off) to VH (on)       switch node below the third device
out        input      stack   0 (off) to VH (on)          switch output
tap3       output     stack   3/4 x VH                    divider tap, no load
tap2       output     stack   1/2 x VH                    divider tap, holds Rmid
tap1       output     stack   1/4 x VH                    divider tap, no load
vdd        supply     VDD     1.62 to 1.98 V              logic and capacitor drivers
vdd3       supply     stack   3 x VDD                     latch and buffer low rail
vh         supply     stack   4 x VDD                     latch and buffer high rail, deep n-well
vss        ground                                         substrate and logic ground
=========  =========  ======  ==========================  ===============================================================

Operating conditions
--------------------

=============================  ===================  ====================================================
Quantity                       Range                Note
=============================  ===================  ====================================================
VDD                            1.62 to 1.98 V
VDD3                           3 x VDD              4.86 to 5.94 V, must be able to sink current
VH                             4 x VDD              6.48 to 7.92 V
Junction temperature           -40 to 125 C
Rail ramp at power-up          1 us to 10 us        every stack rail ramps with VDD
Input edges                    100 ps               through 50 Ohm
Clock                          1 MHz
High pulse on in               3 ns or longer       0.5 to 2 ns pulses fail, up to 3.35 V on P4
Load on out                    0.05 to 5 mA         resistive, to VSS, run at 5, 1, 0.5 and 0.05 mA
Capacitance on out             none                 fails from 1 pF on, up to 5.9 V with 100 pF
Switch gate load               about 0.55 pF        P1 of 400 um, with the stack bias's inputs
=============================  ===================  ====================================================

Operation
---------

While pg is low the sequencer's flops are cleared, ready is low and the input cannot reach the capacitor drivers. The rails ramp together from zero, the drain junctions hold the latch nodes near VDD3 until its PMOS devices turn on, and the latch's size imbalance then resolves it off, with gate at VH. The second rising clock edge after pg releases the input, so a high input arrives as one ordinary set edge. When pg falls, ready falls at once and the switch turns off. Without a clock the input is never released.

A rising input raises drive_on and lowers drive_off. Each edge steps the two latch nodes by k x VDD in opposite directions, with k between 0.65 and 0.85 over corners in the extracted core, and the latch regenerates and drives gate to VDD3 through the buffer. A falling input does the opposite. The off-path buf_8 and the on inverter run from RC-filtered copies of VDD inside the driver block (1.1 kOhm and 3.8 pF each), so that a 200 mV VDD bounce does not carry their outputs past 2.2 V.

The stack bias follows the switch's own nodes. Turning on, g2 is pulled to VDD3 as soon as the switch gate falls, and g3 and g4 are passed VDD3 from the gate above as their sources rise, while the equalising MIMs carry the inner nodes up together with n1. Turning off, g2 is lifted towards n1 by the switch gate itself, the lift runs down to g3 and g4, every device of the switch stops within about 0.3 ns, and the MIMs divide the fall of out so that the inner nodes land at the taps. A small NMOS gated by the switch gate then holds n1 at VDD3, so that P1 holds VDD however slowly a light load lets out fall. A high input pulse shorter than about 3 ns ends while out is still rising, with P4 already holding VH less out, and the lower inner nodes then stay above their taps for microseconds. Such pulses overstress P4 and are outside the operating conditions. The plot shows the stack's own bench at tt (stack bias, divider, switch and 5 mA load, schematic), from the sign-off run below:

.. figure:: datasheet_switch.png
   :width: 80%

Application requirements
------------------------

- The stacked switch is four pfet_01v8 of 400 um (l 0.15 um), each body tied to its source, with g2 to g4, n1 to n3 and out wired to the pins of the same name. The results below were simulated with this switch and a 5 mA load, and the light-load bench with 1, 0.5 and 0.05 mA.
- Equalising MIMs across the four devices, 8.5 pF across P1 and 7 pF across P4, 6 pF across P2 and P3. They make the inner nodes move together at an edge and divide the fall of out at turn-off. Without them the lower devices take VDD plus a threshold at turn-on.
- Balancing resistors of about 1 MOhm across each device, so that the inner nodes stay at the tap voltages while the switch is off.
- The switch is specified with no capacitance on ``out`` beyond its own devices' and the 5 mA load's. With a capacitor beside the load, the middle gates reach VDD3 before ``out`` has charged and P4 holds VH less ``out``: ``make cload-sweep`` (stack bias, divider and switch, schematic) puts 2.41 to 2.54 V on P4 with 1 pF, 4.1 to 4.3 V with 10 pF and 5.7 to 5.9 V with 100 pF at tt, ss_cold and ff_cold. A capacitive load is outside the range this IP is specified for.
- The switch gate must only be driven by the IP. The stack bias passes VDD3 to each middle gate once its source has risen, so a turn-on slower than about 100 ns overstresses P4 (3.3 to 3.9 V with a 200 ns edge in the block run).
- VDD3 must come through no more than 10 Ohm and must be able to sink current, for two reasons: the current that the latch, the output buffer and the stack bias draw from VH returns through VDD3 (only the divider's returns to VSS), and the stack bias holds n1 at VDD3 while the switch is off. A supply that can only source lets VDD3 climb towards VH. It needs on-chip decoupling between VDD3 and VH as drawn in the core (1.8 pF of MIM over 4.8 pF of MOS capacitance). The benches feed VDD3 through 10 Ohm, and VDD and VH through 1 Ohm.
- VDD, VDD3 and VH must ramp together at power-up, with pg low until they have settled.
- Decoupling on the application side goes only between neighbouring rails (VDD3 to VH, or VDD to VSS), never across more than 2 x VDD, because no 1.8 V device or MIM may hold more.
- The taps carry no load but Rmid. A load on them moves them.

Results
-------

.. include:: datasheet_results.rst

The table above is the sign-off run of ``.ci/run`` in a fresh clone of commit ee2787d on 2026-12-21 (``signoff run signoff/watlift.toml``), written into this folder by ``make datasheet``. Every transistor bench simulates the core from its extracted layout (Magic, capacitance only) and the kit cells of the sequencer, the off-path buffer and the bench's inv_1 from the kit's layouts extracted the same way. The driver's inverter, the bias divider, the stack bias and the load switch stay schematic, with junction areas and estimated wire loads. The source column says "extracted core" for those figures, and "schematic block" for the stack bias's own bench, which has no core. Mismatch rows give the worst of their samples under tt. The rows after the specification's are the project's own. The stack rows hold the core, the bias, the stack bias, switch P1 and P2's gate pairs to the specification's stress limits, and the switch rows hold every pair of P1 to P4 to them.

The drawn core measures 61.3 um x 82.4 um (5050 um2), and the routed sequencer 45 um x 45 um. Figures that no row names, from the same run:

=================================================  ==================  ==================================
Figure                                             tt                  Worst
=================================================  ==================  ==================================
Current from VH at 1 MHz, stack bias included      8.16 uA             (tt only)
q, qb above VDD3 after their drive edge, rising    0.65 V, 1.21 V      0.56 V at ss_hot, 1.06 V at ss_cold
out after in, rising and falling                   1.46 ns, 2.64 ns    3.36 ns falling at ss_hot
Largest MIM voltage (the core's coupling MIMs)     3.83 V              4.25 V at ff_hot
P4 drain-source under the fast turn-on (stack)     1.94 V              2.09 V at ff_cold
P4 at the 100 uA point of a 200 ns turn-on         1.93 V              2.09 V at ff_cold
Inner nodes from their taps 50 ns after turn-off   0.03 V              0.13 V at ff_hot
=================================================  ==================  ==================================

Delay and distortion at each corner, from the same run:

.. figure:: datasheet_delay.png
   :width: 70%

The switch gate during a 1 us ramp, for both input levels, at tt and ss_cold. The lower panels show how far gate stays below VH until pg rises:

.. figure:: datasheet_ramp.png
   :width: 80%

Model
-----

The model (``watlift/model``) predicts delay, distortion, bounce rejection and jitter stage by stage, and the ``model`` bench builds it at each corner from block runs through the corner's models and the extracted core:

- Front end. The NAND2 and buf_8 delays come from a run of NAND2, buf_8, the driver and the core with its load, the latch held by 1 H ties.
- Coupled step. k = Ca Cb / (Ca Cb + Ca Cq + Cm Cb + Cm Cq + Cb Cq) for each side, with Ca and Cb from the MIM sizes in the extracted netlist and the kit's density at the corner, and Cq and Cm from an .ac current-injection run of the held core. The differential step is (k_q + k_qb) VDD less VDD.
- Latch. The regeneration delay is t0 + tau ln(VDD / (step - trip)), with t0, tau and the trip point fitted to five latch copies driven between the trip point and the full step. Three short latch runs first bracket the trip point from the corner's k, so the fit follows any k from 0.5 to 0.9.
- Output buffer. The delay of the last stage into the switch gate comes from the latch run.

The same bench runs the whole circuit at the corner and prints the model's error against its extracted-core delay, which is the model_delay row. The table is from the sign-off run above.

.. include:: datasheet_model.rst

Jitter is an estimate from .noise, never from a transient noise run. Each stage's output noise at its switching point (1 MHz to 100 GHz) is divided by its slew there, and the stages are added in quadrature. The buf_8 stage gives the largest part (0.80 of 1.05 ps at tt, in a run of the model bench at tt on 2026-12-21, model and extracted core), then the latch (0.60 ps). A stage held at its switching point has more gain than an edge passing through it, so we take the figure as pessimistic. The bench checks that res_high_po makes 4kTR of noise in .noise, with KLU off.

For bounce rejection, the drive pins follow VDD through the driver's filtered supplies, a first-order low-pass of time constant tau_s (3.1 to 4.4 ns over the corners, from an AC run of the filter). A supply edge of amplitude A and ramp time t, passed through that low-pass, moves the latch node that it pushes by k times the drive pin's move, pulled back with tau, the hold time constant of that node; with tau_s = 0 this is k A (tau / t)(1 - exp(-t / tau)). ``make bounce-sweep`` runs this over amplitudes of 50 mV to 1 V and edges of 0.1 to 2 ns at every corner, and the bounce sweep note gives the grid. At tt with 200 mV and 0.25 ns edges, the model gives 10.8 and 13.4 mV on q and qb against 10.2 and 12.7 mV in a transistor run (the bounce sweep note, run of 2026-12-21 on the model and the extracted core). No point up to 1 V toggles the latch, and the model puts the toggle amplitude above 8 V. The gate itself moves by less than 0.01 mV in both.

.. figure:: datasheet_bounce.png
   :width: 70%

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) is placed and routed by the stock OpenROAD flow for sky130hd on a 45 um x 45 um die. It holds two dfrtp_1, the NAND2 (nand2_2) that is the only cell between ``in`` and ``gated_n``, a tie cell and three clkbuf_1 of the clock tree. Port buffers are off, and the gate and its nets are kept from repair. Every deck simulates the netlist written from the routed database.

==========================================  ==================  =====================
Check                                       Result              Limit
==========================================  ==================  =====================
Setup slack, ss_n40C_1v60 and ff_n40C_1v95  0.153 ns            0 ns or more
Hold slack, both corners                    0.146 ns            0 ns or more
Routing DRC, antenna and unrouted nets      0                   0
Self-checking testbench and reset test      0 failures          0
==========================================  ==================  =====================

Slack is taken by OpenSTA on the routed database and its SPEF, with 5% early and late derates on cells and nets. The clock is 1 MHz, so setup is set by the 0.3 ns budget of the ``in`` to ``gated_n`` path. The testbench runs 10,000 seeded random cycles (310,720 checks) of ``in``, pg and clock stops against a reference model of its own, on the RTL and on the routed netlist in Icarus with the kit's cell models. The reset test fails on any unknown or floating output while pg is low, with ``in`` and ``clk`` unknown or floating too.

5 x VDD mode
------------

The second mode moves the switch gate between VDD4 (4 x VDD) and VH (5 x VDD) and drives a five-device switch. An input edge passes the same sequencer, a kit buf_16 and an on inverter, crosses C0 in the coupler and Ca and Cb in a second drawing of the core, and flips a latch that sits between VDD4 and VH in a deep n-well at VH. A five-segment divider holds the coupler's x nodes at tap2 and the core's middle nodes at tap3, and the stack bias drives g2 to g5 by the law of the 4 x VDD mode with a state inverter of its own in P4's and P5's domains. Sequencing, release and power-up behave as in the 4 x VDD mode.

Pins that differ from the 4 x VDD mode:

=========  =========  ======  ==========================  ============================================
Pin        Direction  Domain  Level                       Function
=========  =========  ======  ==========================  ============================================
gate       output     stack   VDD4 (on) or VH (off)       gate of the switch's top device
g2 to g5   output     stack   VDD4, or the device's own   gates of the switch's second to fifth devices
                              source when off
n1 to n4   input      stack   tap4 to tap1 (off) to VH    switch nodes below P1 to P4
                              (on)
out        input      stack   0 (off) to VH (on)          switch output, below P5
tap1-tap4  output     stack   k/5 x VH                    divider taps, no load
vdd4       supply     stack   4 x VDD                     latch and buffer low rail
vh         supply     stack   5 x VDD                     latch and buffer high rail, deep n-well
=========  =========  ======  ==========================  ============================================

Operating conditions and application requirements that differ:

- VH from 8.1 to 9.9 V and VDD4 from 6.48 to 7.92 V, at five and four times VDD. VDD4 comes through no more than 10 Ohm and must be able to sink current, because the current that the latch, the output buffer and the stack bias draw from VH returns through VDD4, and the stack bias holds n1 at VDD4 while the switch is off.
- VDD4 may trail its share of VH by up to 0.2 V during a power-up ramp. The 1 us ramp bench drives it so at every corner, and every row holds there (2.18 V at ff_cold across the core's MOS decoupling).
- The switch is five pfet_01v8 of 440 um (l 0.15 um), with equalising MIMs of 8.8, 6.2, 6.2, 6 and 7 pF from P1 to P5 and 1 MOhm balancing resistors across each device.
- The switch is specified with no capacitance on ``out`` beyond its own. With 100 pF beside the 5 mA load P5 takes up to 6.80 V at turn-on (ff_cold).
- High pulses on ``in`` must be 4 ns or longer. At ss_cold a 3 ns pulse puts 2.29 V on P5, and pulses of 0.5 to 2 ns put up to 3.38 V on it.
- The mode was run with the 5 mA load only. The light-load bench runs in the 4 x VDD mode.

The stack bias's block bench at tt (stack bias, divider and switch with its 5 mA load, schematic), from the sign-off run below:

.. figure:: datasheet5_switch.png
   :width: 80%

.. include:: datasheet5_results.rst

The table above is the sign-off run of ``.ci/run`` in a fresh clone of commit ee2787d on 2026-12-21 (``signoff run signoff/watlift5.toml``), written into this folder by ``make datasheet5``. Every transistor bench simulates the 5 x VDD core from its extracted layout (65.1 um x 76.8 um) and the kit cells from their extracted layouts, and the driver, coupler, divider, stack bias and load switch stay schematic. The stress rows take in every device of the IP but the sequencer's kit cells, which are judged in the 4 x VDD mode. Under the VDD bounce the kit buf_16 takes its input through 10 kOhm, so its input stage stays at the bounced VDD itself (2.18 V at ff_hot). The four capacitive-load rows and the four short-pulse rows miss, and they stand in ``signoff/pending``.

Unmet figures
-------------

- Device stress in the VDD-domain kit cells. The specification's stress rows miss in the sequencer's kit flops (2.31 V peak at ff_cold, and a steady margin of -0.24 V at ss_cold) and, under the 200 mV bounce, in the kit flops and NAND2 (2.39 V at ff_cold). A clocked feedback node of every kit flop floats past its rail for half a clock period after a change of state. Four attempts are recorded in the design failures note, and the rows are marked out of reach. The stack devices (core, bias, stack bias, switch P1 and P2's gate pairs) and every pair of the switch are within both limits at every corner in the switching, ramp and disturb benches.
- Corner crossings. At ss with VDD 1.98 V and -40 C, P4 and the stack bias's xa3f and xa4p take 2.206 V at turn-on (the corner crossings note).
- Short input pulses. A high pulse that ends while ``out`` is still rising leaves P4 holding VH less ``out``, and the lower inner nodes stay above their taps for microseconds. The pulses bench puts up to 3.35 V on P4 (0.5 ns at ff_cold) and leaves a settled margin of -1.33 V (1.5 ns at ss_cold), so the four short-pulse rows miss. Pulses of 3 ns and longer pass at every corner, which sets the operating condition on ``in``. Three attempts and the analysis are in the design failures note.
- Delay stretch rows. 1.22 ns at ss_cold against the 0.6 ns stretch goal, with the larger switch gate and the filtered driver supplies. The 1.5 ns row is met.

- Capacitive load on out. With 100 pF beside the 5 mA load the stack bench puts up to 5.90 V on P4 (ff_cold) at turn-on and leaves P4's gate-drain at 4.4 V after a short pulse, so the four capacitive-load rows miss at every corner. Seven gate laws that share VH less ``out`` among the devices are recorded in the design failures note. In scratch runs of the block the best of them keeps every switch device within 2.13 V at 0 and 100 pF at all five corners, but puts stack-bias devices at up to 2.37 V, misses the settled margin by up to 0.21 V and stresses its kick MIMs past 2 x VDD. The sweep below is from the shipped stack bias.

.. figure:: datasheet_cload.png
   :width: 70%

   Largest switch-device voltage against the capacitance on out, stack bench at tt, ss_cold and ff_cold (``make cload-sweep``, schematic). The Capacitive load sweep note gives every device at every point.

- 5 x VDD mode. The four capacitive-load rows miss (6.80 V on P5 at ff_cold with 100 pF), and so do the four short-pulse rows (3.38 V on P5 after a 1.5 ns pulse at ss_cold, with 4 ns as the shortest safe pulse). The section 5 x VDD mode gives the figures, and the design failures note the attempts.

Each stands in ``signoff/pending`` with its reason, so the sign-off verdict is SIGNOFF OPEN.
