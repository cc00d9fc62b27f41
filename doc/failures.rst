Design failures
===============

Each failure met while building Watlift, with its cause and fix. Figures name the run that
gave them. "Scratch" is a one-corner ngspice run of the driver and core outside the sign-off
configuration, and "sim" is ``signoff sim`` of one bench at one corner. Figures from before
the core was drawn are schematic, and later ones say whether the core was schematic or
extracted.

Latch woke up on after a rail ramp
----------------------------------

- Seen: scratch run at tt with a 1 us ramp, input gated off. The gate settled at VDD3, so the
  switch was on after power-up (VH less gate was 1.8 V).
- Cause: the driver was a buf_8 feeding two inverters in series. Below about 0.6 V of VDD the
  buffer's hvt pull-up is weak, and tap2's ramp drags both drive nodes up through Ca. The
  second inverter took the dragged drive_on as a high input and pulled drive_off to ground,
  which kicked q 0.5 V below qb before the latch had gain.
- Fix: buf_8 drives the off path's Ca itself and one inverter makes drive_on from it. No
  inverter takes its input from a MIM-loaded node. The same scratch run then woke up off,
  with the gate 0.18 V below VH at worst.

Switch gate left VH during a 1 us ramp
--------------------------------------

- Seen: ramp_1us at tt gave gate_deviation_v of 0.294 V (sim), and the scratch ramp at
  ss_cold 0.378 V, against 0.3 V.
- Cause: early in the ramp Cb holds q near tap2, below VDD3, so the first buffer stage drives
  qn high and the last stage pulls the gate towards VDD3 until the latch has gain. Before
  that the gate follows VH only through its own capacitances, at 0.92 of VH's rate.
- Attempts (scratch, ss_cold unless marked):

  1. 34 fF from qn to VDD3 and a 3 um first-stage NMOS: 0.216 V at tt.
  2. lvt first-stage NMOS: 0.248 V at tt.
  3. lvt MP1 (W 1 um, L 0.35 um) with the lvt first-stage NMOS: 0.179 V at tt and 0.238 V at
     ss_cold, because q now follows VH from early in the ramp.
  4. An lvt keeper beside the last stage's PMOS: 0.217 V.
  5. A 0.2 pF MIM from the gate to VH on top of attempt 3: 0.113 V.

- Fix: attempt 5. The sign-off run gives 0.119 V at ss_cold for the 1 us ramp and 0.101 V for
  the 10 us ramp. The MIM adds about 0.2 pF to the last stage's load, and delay_fall at
  ss_cold rose from 0.81 ns to 0.84 ns (sim).

Divider taps lagged their ratio in a ramp
-----------------------------------------

- Seen: block checks of the bias and load at tt and ff_cold, 1 us ramp. With four equal
  segments and 196 fF of estimated plate load on each tap, tap3 ran at 0.70 to 0.73 of VH
  instead of 0.75, and tap2 was 0.18 V low at ff_cold.
- Cause: a load from a tap to ground breaks the compensation of equal segments. The segment
  above tap k must carry more capacitance than the one below it, by k times the tap's load.
- Fix: the MIMs of the upper segments grow by one, three and six times the estimated tap
  load (80 fF, the bottom plate of the MIM above each tap).

Divider MOS capacitors overstressed by the switch
-------------------------------------------------

- Seen: disturb at ff_hot in the sign-off run gave 2.276 V on the MOS capacitor between
  tap1 and ground, and edges at ff_hot a steady margin of -0.08 V on the same device.
- Cause: each switch edge kicks the taps by 0.13 to 0.25 V, and the kick decays with the
  divider's time constant of several microseconds. A MOS capacitor across a segment sees VDD
  plus the kick, and the rail slew adds to it.
- Fix: the divider's shunt capacitance is MIM only, a cap_mim_m3_2 stacked over a
  cap_mim_m3_1 in each segment. edges at ff_hot (sim) then gave a steady margin of +0.047 V.

Overshoots that came from the integration method
------------------------------------------------

- Seen: ramp_10us at ff_hot in the sign-off run gave 2.261 V on the driver's inverter and
  -0.18 V on gated_n at release.
- Cause: the trapezoidal rule rang at the 2 ns maximum step of that bench.
- Fix: Gear integration for every bench. The same run then gave 2.022 V on the driver.

Sequencer flops over the stress limits (open)
---------------------------------------------

- Seen: every stress row fails in the kit's dfrtp_1 of the sequencer. The sign-off run gives
  a peak of 2.31 V at ff_cold (edges, ramp_1us and ramp_10us) and a steady margin of -0.21 V.
  disturb gives 2.39 V at ff_cold with the +200 mV bounce. The latch, buffer, divider and the
  switch's covered devices stay within both limits at every corner (stress_peak_stack_v at
  most 2.09 V, steady_margin_stack_v at least +0.10 V at ff_cold).
- Cause: the clocked feedback stage of the kit's flop has a node between two devices that
  are both off in one clock phase. When the flop's master changes state, which it must do
  once at release, the edge couples 0.2 to 0.35 V onto that node above VDD, and the node
  holds it for half a clock period. Under the bounce, VDD alone is 2.18 V at the fast
  corners, so any such node goes past 2.2 V.
- Attempts:

  1. The kit's SPICE netlist for the hd cells, which has no junction areas: 2.155 V peak and
     2.004 V steady at tt (sim).
  2. The kit's extracted layout for the hd cells (parasitics "c"): 2.10 V at tt and
     2.228 V at ff_cold (sim, trapezoidal); 2.31 V at ff_cold with Gear (sign-off run).
  3. Seven kit flops alone at ff_cold with toggling data (dfrtp_1, dfrtp_4, dfrbp_1,
     dfrtn_1, dfstp_1, dfxtp_1, dfbbp_1): 2.27 to 2.33 V. With constant data and only the
     clear moving, dfrtp_1 still reached 2.18 V in the half period after the clear.
  4. A sequencer whose flops both hold a constant 1, the second cleared by the first:
     2.229 V and a steady margin of -0.115 V at ff_cold (sim). No better, so the plain
     two-flop synchroniser was kept.

- Single flops: ``make flop-study`` runs one kit flop at a time from the kit's plain SPICE
  (see the note Kit flop stress). At ff_cold, dfrtp_1 reaches 2.35 V across its master
  feedback PMOS when RESET_B is released in a low clock phase, and dfstp_1 reaches 2.37 to
  2.39 V across its slave feedback PMOS when Q falls from 1 to 0. Both nodes float until the
  next clock edge, above VDD + 0.1 V for the whole half period. At tt the steady figure is
  2.04 to 2.07 V against 1.90 V. A set-type flop therefore moves the kick to the other
  transition and does not remove it.
- Routed sequencer: with the netlist of the OpenROAD flow, whose clock reaches the flops
  through three clkbuf_1, the sign-off run gives a peak of 2.23 V at ff_cold (ready_reg) and
  steady margins down to -0.24 V at ss_cold (ramp_10us). The peak is lower than the 2.31 V
  of the synthesised netlist, and the kick is still there. The cause of the change was not
  traced.
- Status: open. Every flop of the kit's library has the same clocked feedback stage, and the
  sequencer is built from kit cells. The rows stay in the pending list with these figures.

Coupling ratio at the top of its window without wiring
------------------------------------------------------

- Seen: ``make crossings`` on the schematic core after its estimated wire loads were removed,
  before the layout was given to the sign-off configuration. coupling_q reached 0.8504 at
  ss_cold with the passives high, and ``signoff sim`` of coupling gave 0.8503 at ss_hot,
  against 0.85.
- Cause: with high MIM capacitance and no wiring on q, Ca and Cb outweigh the latch node's
  own capacitance by more than the plan allowed for. The ratio then carries q close to a
  rail at every edge.
- Fix: none in the circuit. The drawn core puts 6 fF of wiring on q and qb and 16 fF on each
  middle node, and the same runs on the extracted core give 0.727 to 0.774 on q and 0.686
  to 0.738 on qb over the ten crossings. A change of layout that removes that wiring would
  move k back towards 0.85, which the coupling rows catch.

Extracted core slower than the schematic
----------------------------------------

- Seen: edges at ss_cold (sim) gave 0.99 ns rising and 0.97 ns falling on the extracted core,
  against 0.76 and 0.84 ns on the schematic with estimated wire loads. The output stage took
  0.60 and 0.74 ns against 0.49 and 0.51 ns.
- Cause: the middle nodes carry 16 fF (Rmid, the bottom plate of Cb and its wiring) against
  3 fF estimated, so k at ss_cold fell from about 0.75 to 0.69 on qb. The latch regenerates
  from a smaller step, and q crosses the first stage's threshold later.
- Fix: none needed against the 1.5 ns row. The stretch row of 0.6 ns was already missed at
  the slow corners and stays listed.

Off-path buffer simulated from the kit's plain SPICE
----------------------------------------------------

- Seen: every bench's cell netlist held the kit's plain SPICE view of buf_8, with no junction
  areas, although the configuration asks for the kit's extracted layout of that cell. The
  buffer sat inside the driver block, and a schematic block brings its kit cells in as they
  are. The other kit cells, instantiated at the top or in the sequencer, were extracted.
- Fix: buf_8 is now placed at the top level, and the driver block holds the on inverter
  alone. Edges at ss_cold on the extracted core (sim) went from 0.986 and 0.970 ns to
  1.042 and 1.049 ns, coupling at tt stayed at 0.756 and 0.711, and the model's error at
  ss_cold stayed at 2.4 %.

ngspice errors that passed as clean runs
----------------------------------------

- Seen: the model's block decks first ran through the shared batch runner, which judged a
  run by ngspice's exit status alone. ngspice exits with 0 after an unknown subcircuit or an
  aborted analysis, so such a run would have been read as clean. The sizing sweep and the
  flop study used the same runner.
- Fix: the runner now also fails on error lines in ngspice's output (an error, an aborted
  analysis, a timestep too small, a singular matrix, a missing vector or a failed measure).
  ``make tables`` gave the same sizing note afterwards.

Model's latch fit at half the coupling capacitance
--------------------------------------------------

- Seen: with Ca and Cb at half their area (the planted fault of the coupling capacitors), the
  extracted core gives k of 0.595 on q and 0.566 on qb at tt, and 0.556 and 0.532 at
  ss_cold. The model bench stopped in its front end at both corners with "expected one
  answered edge between 1 and 12 ns" (``signoff sim signoff/watlift.toml model --corner tt
  --samples 0``, and the same with ``--corner ss_cold``). A schematic core with Ca and Cb at
  0.35 of their area (w 7.6 um, l 2.66 um, run with the core's layout key taken out of the
  configuration) gives k of 0.633 and 0.591 at tt. There only the full drive of the latch
  block's five fixed amplitudes (1.0 to 0.82 x VDD) flipped the latch, and the bench stopped
  with "the latch fit needs three flipped steps, not 1" although the transistors switch.
- Cause: the amplitudes were chosen for k near 0.75, so a latch whose trip point lies close
  to its full step left the fit a single point. The front end also read the core's own edges
  before the latch block ran, so a core that does not flip stopped the bench with the front
  end's message. The extracted core at half the area does not switch at all. In the model
  bench's whole-circuit run its gate stays at VH on all eight input edges after release, and
  q dips to 6.27 V at tt and to 5.69 V at ss_cold before it recovers.
- Fix: the latch block now searches for the trip point from the corner's k before it fits.
  Three runs of the latch deck narrow a bracket that starts at the drive giving both edges a
  differential step of -0.25 x VDD and ends at the full drive. The first run has six copies
  and the other two have four inside the bracket, which leaves it at 1/125 of the range.
  Five fit copies then lie evenly above the bracket up to the full drive. Only the fit copies
  give delays, because a copy near the trip point changes its delay with the supply load of
  the copies beside it (637 ps and 623 ps for the same 300 mV step in two runs at tt). Every
  edge that did not flip bounds the fitted trip point from below. A full drive that does not
  flip the latch, a bracket with no room for three points and a latch that flips out of
  order each end the bench with an error that names the edge. The core's edges in the front
  end are read after the latch block. The model bench at tt now takes 52 s instead of 35 s.

  Each run below is ``signoff sim signoff/watlift.toml model --corner CORNER --samples 0`` on
  the core named. Model delays come from the model's block runs and transistor delays from
  the bench's whole-circuit run of the same core, both rise and fall in ns.

  .. list-table::
     :header-rows: 1

     * - Core
       - Corner
       - k on q and qb
       - Model delay
       - Transistor delay
       - Error (%)
     * - Drawn, extracted, before the fix
       - tt
       - 0.742, 0.720
       - 0.5661, 0.5877
       - 0.5739, 0.6047
       - 2.81
     * - Drawn, extracted
       - tt
       - 0.742, 0.720
       - 0.5665, 0.5878
       - 0.5739, 0.6047
       - 2.80
     * - Half area, extracted
       - tt
       - 0.595, 0.566
       - none, the full step of 289 mV does not flip the latch
       - none, the gate stays at VH
       - none
     * - Half area, extracted
       - ss_cold
       - 0.556, 0.532
       - none, the full step of 143 mV does not flip the latch
       - none, the gate stays at VH
       - none
     * - Half area, schematic
       - tt
       - 0.710, 0.672
       - 0.5192, 0.5525
       - 0.5253, 0.5590
       - 1.16
     * - Half area, schematic
       - ss_cold
       - 0.675, 0.648
       - 0.9177, 0.9678
       - 0.8988, 0.9586
       - 2.11
     * - 0.35 of the area, schematic
       - tt
       - 0.633, 0.591
       - 0.6586, 0.6247
       - 0.7139, 0.6254
       - 7.75
     * - 0.35 of the area, schematic
       - ss_cold
       - 0.591, 0.562
       - none, the full step of 248 mV does not flip the latch
       - none, the gate stays at VH
       - none

  The extracted core at half the area has no transistor delay to compare with, and the
  model's answer there is that the latch does not flip. On the drawn core the fitted rise
  time constant went from 124.4 to 120.7 ps and the trip point from 295 to 303 mV. The
  fitted trip point is a parameter of the logarithmic law over the fit copies, and the search
  finds the same latch flipping at 268 mV.

Stack bias of the switch's middle gates
---------------------------------------

- Seen: with P2 to P4 gated from the divider taps, P3 and P4 hold 2 x VDD and 3 x VDD from
  gate to drain while the switch is on (load_stress_peak_v 5.07 V at tt, 5.65 V at ff_cold in
  the sign-off run), and every lower device takes VDD plus a threshold at turn-on.
- Block run: ``signoff sim signoff/watlift.toml stack`` runs the stack bias, the divider and
  the stacked switch with its 5 mA load, the switch gate from a source. The attempts below
  ran the same stimulus in a scratch ngspice deck, one corner at a time. "Fast events" are
  the turn-on and turn-off with 150 ps gate edges, the four-pulse burst and 1 MHz, which is
  what the IP's gate makes. All figures are schematic.
- Attempts:

  1. Gates tied to the taps (the old scheme) with a 2 pF equalising MIM across each device, tt:
     P4 gate-source 5.07 V with the switch on, P2 drain-source 1.95 V at the fast turn-on,
     and every tap 0.1 to 0.18 V low after 1 MHz, because each gate's charge returned to
     its tap.
  2. A MIM from the node above each device's source to its gate (g3 follows n1 less VDD, g4
     follows n2 less VDD, which holds in both switch states) and an NMOS from the gate above
     to each gate, tt: at turn-off the falling n1 dragged g3 down and kept P3 on, so the
     inner nodes ended 0.3 to 1.25 V below their taps.
  3. A gate multiplexer: a weak PMOS ties each gate to its own source while its drain is low,
     an NMOS passes VDD3 from the gate above once its source has risen, and a MIM ladder from
     the switch gate through g2, g3 and g4 kicks the gates, tt: every gate at VDD3 when on,
     tap drift below 6 mV, fast turn-on 1.71 V on P2 and 2.09 V on P4. After turn-off n3
     stayed 0.84 V above tap1, because the kick lifted the gates by only 0.5 V, the devices
     stayed on while out fell, and nothing moves an inner node once its device is off.
  4. Kicks from the switch gate straight to g2 and g3: g3 was then held up with the switch
     off, and n2 stayed 1.65 V above tap2 at tt.
  5. g2 driven by a small inverter of the switch gate (a PMOS from n1, an NMOS from VDD3),
     with equalising MIMs of 7, 6, 6 and 7 pF: 2.51 V peak and -0.32 V steady margin at tt
     and 2.65 V and -0.27 V at ff_hot over the fast events. n1 still ended 0.25 to 0.41 V
     below tap3, because the lift of g2 drove the whole ladder through the pass devices and
     the stack sank the load current for about 1 ns after P1 was off.
  6. An NMOS from VH to n1 with its gate on tap3, to lift n1 back: no change (n1 0.41 V low
     at tt), since 0.41 V is below its threshold.
  7. A 40 um NMOS from n1 to g2 with its gate on the switch gate itself, so that g2 rises
     with P1's turn-off and not an inverter later, a PMOS from n2 to g3 gated by the
     inverter, and NMOS ties from each source to the gate below, gated by the gate above,
     with equalising MIMs of 6 pF: all three devices now stop within about 0.3 ns, and n1
     ends 0.1 to 0.35 V below tap3. The inverter's PMOS, supplied from VH, let its output
     lead the switch nodes at turn-on, which put 2.4 to 3.0 V across the new g3 PMOS.
  8. The inverter's PMOS supplied from n1, so that its output can rise no faster than the
     switch nodes, and the top equalising MIM raised to 8.5 pF and the bottom one to 7 pF
     (a grid of 18 MIM sets was run at the five corners): every switch and stack-bias pair
     within both limits over the fast events at every corner, worst 2.20 V peak and
     +0.008 V steady margin (scratch). The first ``make crossings`` with the stack bias in
     the top then gave 2.35 V on P4 at ss with VDD 1.98 V and -40 C, at turn-on, because g2
     to g4 reached VDD3 only about 1 ns after the switch gate fell.
  9. A second inverter of the switch gate, supplied from VH, drives the NMOS that pulls g2
     to VDD3 (now 20 um), so that the turn-on no longer waits for the slow inverter, and the
     pass devices of g3 and g4 at 20 um. Wider pass devices or a stronger slow inverter
     overstressed the g3 lift instead (scratch, eight corners).

- Fix: attempt 9, in ``cells/watlift_stack.spice`` and the bench switch. The block run
  (``signoff sim signoff/watlift.toml stack --corner C``, schematic) gives:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_cold
       - ss_hot
       - ff_cold
       - ff_hot
     * - Switch peak over the fast events (V)
       - 1.99
       - 2.02
       - 1.80
       - 2.16
       - 2.15
     * - Switch steady margin (V)
       - +0.029
       - +0.009
       - +0.025
       - +0.019
       - +0.007
     * - P2 / P4 drain-source under the fast edge (V)
       - 1.96 / 1.99
       - 1.80 / 2.02
       - 1.73 / 1.80
       - 2.15 / 2.13
       - 2.01 / 2.02
     * - P2 / P4 at the 100 uA point of a 200 ns turn-on (V)
       - 1.96 / 1.97
       - 1.90 / 1.86
       - 1.75 / 1.75
       - 2.04 / 2.08
       - 2.02 / 2.02
     * - Inner nodes from their taps 50 ns after turn-off (V)
       - 0.036
       - 0.147
       - 0.013
       - 0.062
       - 0.101
     * - Tap drift after the burst / at 1 MHz (mV)
       - 0.5 / 1.0
       - 0.5 / 0.8
       - 0.1 / 0.4
       - 0.1 / 0.4
       - 0.8 / 1.4
     * - Static current from VDD3 / out (nA)
       - 2.9 / 0.02
       - 1.3 / 0.03
       - 54 / 0.04
       - 0.8 / 0.02
       - 3600 / 0.0001
     * - Drop at 5 mA (V)
       - 0.167
       - 0.292
       - 0.177
       - 0.120
       - 0.157

  In the whole circuit (``signoff sim`` of each bench at each corner, extracted core) every
  switch and stack row is met, worst 2.18 V peak (disturb, ff_cold) and +0.011 V steady
  margin (edges, ff_hot).

- Still open: the 200 ns turn-on puts 3.3 to 3.9 V on P4 after its 100 uA point, because
  each gate is passed VDD3 only once its source has risen, and a slow edge lets the upper
  devices finish first. The IP's own gate never moves slowly, so this is stated as a
  condition of use and no row covers it. The steady margins are thin (7 to 30 mV), and the
  corner crossings are in their own note.

Driver's on inverter over 2.2 V under the VDD bounce
----------------------------------------------------

- Seen: the disturb bench of the sign-off run before this change put the driver's on inverter
  at 2.225 V drain-source (xonn) at ff_cold and ff_hot, and 2.218 V on its gate pairs, with an
  input edge inside a +200 mV bounce. These are IP devices, not kit cells.
- Cause: during the bounce VDD alone is 2.18 V. With the input falling, drive_on sits at the
  bounced VDD and the gate-drain charge of the inverter kicks it 50 mV higher as buf_8 raises
  drive_off. With the input rising, buf_8's own output kicks drive_off 45 mV above VDD for
  about 30 ps before it falls, and that node is the inverter's gate.
- Attempts (disturb at ff_cold and ff_hot and edges at ss_cold, sim, extracted core), about 35
  variants in all:

  1. An RC-filtered supply for the inverter alone (1.1 kOhm of res_high_po and 3.8 pF of MOS
     capacitance): drain-source 2.055 V, but the gate pairs stay at 2.218 V because drive_off
     still overshoots. Delay unchanged (1.114/1.182 ns).
  2. The filtered supply and a 1 to 6 kOhm resistor in series with the inverter's gates, with
     inverter widths from 4.5 to 18 um: 2.187 to 2.205 V. The filter delays drive_on against
     drive_off and the latch turns that skew into three to four times as much delay. 4 kOhm
     with 6 um devices gave 2.189 V and 2.193 V at a delay of 1.365/1.339 ns at ss_cold.
  3. A capacitor on the filtered gate node or on drive_off: down to the 2.18 V floor, but the
     fall delay at ss_cold reached 1.57 to 2.26 ns.
  4. Diode-connected or gated devices across the gate resistor: no gain at ss_cold, and
     feed-through at the fast corners.
  5. A larger kit buffer (buf_12, buf_16) in place of buf_8: the inverter still at 2.195 V,
     and buf_16's output kicks harder (2.249 V).
  6. buf_8 on its own RC-filtered copy of VDD as well, and no gate resistor: drive_off never
     exceeds about 2.0 V, so the inverter needs no gate filter.

- Fix: attempt 6. The driver block holds both filters and gives buf_8 its supply through a new
  pin, vdd_buffer. The sim runs give 2.055 V (ff_cold) and 2.056 V (ff_hot) for the driver's
  worst pair, and a delay of 1.114/1.222 ns at ss_cold (1.101/1.181 ns before).
- Still open: buf_8's input pair stays at 2.238 V gate-source at ff_cold, because its input is
  the sequencer NAND2's output, which overshoots the bounced VDD by itself (the NAND2 is at
  2.234 to 2.249 V). Both are kit cells, and the disturb_stress_peak row keeps its out-of-reach
  record with them named.

Stacked switch with a capacitive load on out
--------------------------------------------

- Seen: the stack bench with 100 pF on out beside the 5 mA load (``signoff sim
  signoff/watlift.toml stack_cload``, schematic stack bias, divider and switch) puts 5.31 to
  5.90 V on P4's drain-source at turn-on (5.90 V at ff_cold, 5.77 V at tt), and P1 takes up to
  2.55 V at turn-off. ``make cload-sweep`` shows every corner over 2.2 V from 1 pF on.
- Cause: at turn-on every middle gate reaches VDD3 within about a nanosecond, because each gate
  is passed VDD3 as its source rises. The upper devices then sit in triode, P4 has the least
  gate drive because its source is lowest, and it holds VH less out until the load has charged.
  At turn-off the gate lift leaves g2 a threshold below n1 while the inner nodes are still close
  together, so P2 to P4 stay slightly on and follow out down while P1 holds VH less n1.
- Gate law needed: while out moves, the four devices must share VH less out. Two laws do that.
  Either every device keeps its gate at its source less VDD, or each middle gate follows its
  own drain (a diode) until the drain has passed VDD3 and is then pinned at VDD3 (the gate at
  the lower of its drain and VDD3). In the second law each middle device carries the stack
  current with its drain-source equal to its own source-gate voltage, which P1's saturation
  current bounds near VDD, and the law reduces to the present one at rest. Both laws need the
  switch state inside each device's own floating domain, and that domain moves with the switch
  nodes.
- Attempts (scratch ngspice runs of the stack bench with 0 and 100 pF at tt, the stack bias
  swapped, about 100 runs in all; "on" and "off" give the worst drain-source of the four
  devices after the long pulse's edges, with 100 pF unless marked):

  1. A cross-coupled latch in each middle domain, its rails the device's own source and the
     lower of its drain and VDD3, set and reset by MIM kicks from a buffered copy of the switch
     gate: it woke up on after the rail ramp (P1 held 5.35 V at off rest), and once biased off
     by MIMs to the rails the kicks could not flip it (4.5 V on P4 at turn-on), because the
     domain's top rail rises with n1 as P1 turns on.
  2. The same latch between the nodes of a separate divider from VH to out, which do not move
     at turn-on: every domain flipped and out charged in 20 ns, but the divider's nodes were
     pumped above VH by the gate charge, and the lowest latch woke up on (4.3 V).
  3. A static set path instead of a latch (an inverter of the state one domain up, passed into
     the domain through a PMOS gated by the floor above), an NMOS holding the state node low
     while the gate is high, a floor of two NMOS devices and reset PMOS pairs: off 1.6 to
     1.97 V and on 2.3 to 2.65 V, but with 0 pF the resets were too slow and P2 took 3.8 V at
     turn-off.
  4. Attempt 3 with parallel MIM kicks from the buffered switch gate onto g2 and g3 (and g2 onto
     g4), the equalising MIMs retuned to 10.1, 7.4, 9.8 and 12.2 pF so that the kicks keep the
     ramp division equal, and weak leakers on the state nodes for a determinate power-up: with
     0 pF every fast edge within 1.47 to 1.98 V; with 100 pF off 1.73 to 1.89 V, but on 2.57 to
     2.78 V (P4), because the state reaches domains 3 and 4 through a ripple of about 0.2 ns
     each while P1 lifts n1 at about 5 V/ns.
  5. Attempt 4 with state-node kicks in parallel from the first inverter: on 2.35 to 2.42 V,
     but with 0 pF the resets failed again (P1 and P3 took 3.1 to 3.2 V at turn-off), and at
     the first turn-on the lowest domain did not set (6.1 V).
  6. Attempt 4 with an lvt input stage, so that the stack bias switches with P1 rather than
     after it: no change (on 2.57 to 2.79 V).

  7. Attempt 4 with the state carried into every domain at once by two chains of series MIM
     kicks from inverters on the switch gate, one for set and one for reset, each tap ending on
     a resistor to its domain's floor, and a kicked latch in each domain that drives the pull
     devices: at 0 and 100 pF and all five corners every switch device stays within 1.75 to
     2.13 V at the fast edges, but stack-bias devices reach 2.24 to 2.37 V at ff_cold and
     ff_hot, the settled margins are -0.03 to -0.21 V, the kick MIMs see up to 6.2 V across
     them (beyond 2 x VDD), and two variants with other leaker sizes lost the lowest domain's
     state at ss_cold (6.2 V on P4). With the switch on at ff_hot the wide kick drivers leak
     20 uA from VDD3, against the 10 uA row. Splitting the three overstressed kick MIMs into
     series pairs keeps every MIM within 2 x VDD, but at tt, ss_cold and ff_cold it raises the
     switch to 2.30 V (ss_cold, 100 pF), the stack bias to 2.60 V and the settled margin to
     -0.58 V.

- Analysis: the shared laws work once every middle domain holds its state (attempt 4 keeps
  every pair within 1.9 V at a 100 pF turn-off), so the limit is the turn-on race. With out
  held by the load, n1 rises at about 5 V/ns as soon as P1 conducts, and the equalising MIMs
  give the rise to the devices that are still off in proportion to their inverse capacitance.
  A device that starts at VDD (1.98 V at the fast corners) has 0.2 V of headroom, which is
  about 0.1 ns of that rise. The only input of the stack bias is the switch gate, whose edge
  is also P1's, and every way of carrying it into the lower domains found here (a buffered kick,
  a ripple through the domains, a current-mode set) takes 0.15 to 0.6 ns.
  Parallel kick chains (attempt 7) win that race, so the fast switch peaks fall within 2.2 V,
  but each chain's MIMs must hold the whole 3 x VDD of the stack between the switch gate's
  domain and the lowest domain, and the kicked latches sit close to their own limit. Each
  domain's rails move by up to 5.4 V within about a nanosecond at 0 pF, so a coupled trigger
  that fires in time at ss_cold overstresses its own devices at ff, and the sizes that cleared
  ff broke ss_cold. Splitting the MIMs to 2 x VDD each weakens the kicks by the same token.
  The rows stay pending.

Off-path buffer and on inverter for C0
--------------------------------------

- Seen: scratch ngspice at ss_cold (5 x VDD front end, schematic with an estimated
  extraction of the core and coupler, C0 of 0.66 pF), buf_8 and the 4 x VDD on inverter gave
  1.058 and 1.230 ns with drive_on 0.111 and 0.131 ns behind drive_off, over the 0.1 ns skew
  budget.
- Cause: the inverter drives its C0 later than buf_8 drives the other one, and buf_8 also
  carries the inverter's gate.
- Attempts: buf_8 with an inverter three times wider gave 0.968 and 1.272 ns, skew 0.074 and
  0.098 ns, with the falling edge slower. buf_16 with the wider inverter and C0 of 13, 18
  and 25 um squares gave 1.032 and 1.027, 0.930 and 1.005, and 0.909 and 1.031 ns, skew 0.054
  to 0.076 ns.
- Fix: buf_16 at the top level on vdd_buffer, an 18/9 um on inverter and C0 of 18 um
  (0.66 pF). 0.932 and 1.001 ns at ss_cold in the same scratch run, skew 0.060 and 0.065 ns.
  ``signoff sim`` of the 5 x VDD edges bench at ss_cold (extracted core and kit cells) gives
  1.010 and 1.141 ns.

5 x VDD coupling above the window on the schematic
--------------------------------------------------

- Seen: the .ac coupling of the schematic 5 x VDD chain (buf_16, driver, coupler, core) gave
  0.841 to 0.885 on q and qb at the five corners and two crossings, over 0.85 (scratch).
- Cause: Ca and Cb are sized for the extracted core. In the 4 x VDD core, extraction lowered
  k by about 0.09 (0.831 to 0.744 at tt), mostly through fringe between the plates, bottom
  plates and about 7 fF of wiring on q and qb.
- Attempts: an estimated extraction fitted to the extracted 4 x VDD core (0.008 low) gave
  0.743 to 0.802. Ca = Cb of 9 um gave 0.737 to 0.788 and 0.683 to 0.740 with 8 fF and 15 fF
  of wiring on q and qb, and 9.5 um gave 0.752 to 0.801 and 0.701 to 0.755.
- Fix: Ca = Cb of 9.5 um, judged on the extracted core only. ``signoff sim`` of the 5 x VDD
  coupling bench gives 0.745 to 0.812 at the five corners, and the core's own configuration
  0.760 to 0.805 behind the coupler's C0 (extracted).

Rmid drawn at the 4 x VDD length in the 5 x VDD core
----------------------------------------------------

- Seen: LVS failed on watlift5_core with 9.5 um MIMs (scratch ``signoff run``, every corner
  alike) with Rmid drawn as in the 4 x VDD core, eight legs of 26.4 um extracting as
  l = 207.95, against the schematic's l = 134.
- Cause: Rmid x (Ca + Cb) is held near 50 ns, so the larger Ca and Cb of the 5 x VDD core
  bring Rmid down to 134 kOhm, while the drawing had Rmid fixed.
- Fix: the core script takes Rmid's leg length as a setting and places the snake so that both
  of its ends stay on their contacts. The 5 x VDD entry uses 17.15 um legs (l = 133.95), and
  LVS passes.

Coupling above its maximum with larger coupling MIMs
----------------------------------------------------

- Seen: core5_coupling_q reached 0.853 at tt and 0.863 at ff_cold with Ca and Cb of 12.5 um,
  0.882 at ff_cold with 14 um and 0.896 with 16 um (core5_step, extracted, 1 pF in front),
  above the 0.85 maximum.
- Cause: q and qb carry only their own small node capacitance, so a larger series pair moves
  k towards 1, and C0 divides very little because the load it sees at x is small.
- Attempts: 9 um gave 0.753 to 0.802, 9.5 um 0.770 to 0.815, 11 um 0.808 to 0.846 and 12.5 um
  0.833 to 0.863 over the corners, q and qb. DRC and LVS passed at every side from 9 to 16 um.
- Fix: Ca and Cb are drawn at 9.5 um. Sides above about 12 um miss the maximum.

Divider taps off their ratio in the 5 x VDD stack block run
-----------------------------------------------------------

- Seen: in the 5 x VDD stack bench without the coupler, tap2 ended the rail ramp 0.42 V high
  at tt and was still 0.2 V off at 4 us. The inner nodes' distance from their taps then read
  0.31 V and the 1 MHz tap drift 94 mV, none of it from the stack bias (scratch).
- Cause: the divider's three upper segments carry more MIM for the ramp load of the coupler
  and the core on tap2, which the block bench does not have.
- Fix: the block benches load tap2 with the capacitance that the divider is compensated for
  (0.8 pF to ground, 1.5 x C0 less the two Ca). With that load the taps end the 1 us ramp of
  the whole circuit within 7 mV of their share of VH at release (``signoff sim``, ramp_1us at
  tt, ss_cold and ff_cold).

Stack bias of the 5 x VDD switch's middle gates
-----------------------------------------------

- Seen: the first cut of the 5 x VDD stack bias (the 4 x VDD law with one more stage) put
  2.43 V on P5's drain-source at turn-on at ss_cold and at ss with VDD 1.98 V and -40 C in the
  stack block run (scratch ngspice, schematic, 0 pF). At ff_hot, with the passives low or
  high, P1 took 2.23 V gate-drain after short pulses, with settled margins of -0.03 and
  -0.06 V. The inner nodes sat 0.07 to 0.17 V from their taps 50 ns after turn-off, except at
  tt (0.045 V).
- Cause: at turn-on each lower gate follows its source less an NMOS threshold, not less VDD,
  and coupling from the rising nodes carries g3 to g5 up to 0.4 V above VDD4, so P5 conducts
  last with little drive. At turn-off the lifts of the lower gates complete after n1 has
  already lost charge to the load, so n1 ends below tap4 at ff_hot.
- Attempts (scratch, fast edges, 0 pF):

  1. The 4 x VDD law extended by one stage, with state inverters s3 and s4 in P4's and P5's
     domains for the g4 and g5 lifts, and equalising MIMs of 8.5, 6, 6, 6 and 7 pF: 2.141 V
     and +0.040 V at tt, 2.433 V and -0.007 V at ss_cold, 2.427 V at ss with 1.98 V, 2.210 V
     at ff_cold, and -0.027 and -0.060 V settled at the two ff_hot runs.
  2. lvt NMOS for the pass devices from each gate to the gate below: no change (2.433 V).
  3. Without s3 and s4: within 10 mV of attempt 1 (2.422 V at ss with 1.98 V).
  4. Equalising MIMs of 7, 8 and 10 pF on P3 to P5: the turn-off spread grew to 0.54 V and P1
     reached 2.40 V at ff_hot.
  5. Without the gate ladder: 2.35 V on P4 at ss with 1.98 V, with the stack bias at 2.40 V
     at ff_hot.
  6. 9 pF on P5 alone: 2.186 V at ss_cold, but 2.434 V on P4 at ss with 1.98 V and a settled
     margin of -0.087 V.
  7. 10 pF on P1 and a 20 um g2 finishing PMOS: ff_hot met (2.153 V, +0.020 V) and ff_hot with
     the passives high (2.078 V, +0.029 V), but ss_cold reached 2.470 V, ff_cold 2.261 V, and
     the power-up spread made the tt settled margin -0.004 V. With attempt 6 added, ff_cold
     reached 2.341 V.
  8. The 20 um g2 finishing PMOS alone: no change.

- Fix: attempt 1 was the first cut. The next two sections take it further.

5 x VDD stack bias: lower gates held on their sources at turn-on
----------------------------------------------------------------

- Seen: in the block run of the first cut (``signoff sim``, schematic, 0 pF), P5 took 2.433 V
  drain-source at a burst turn-on at ss_cold and 2.427 V at the first turn-on at ss with VDD
  1.98 V and -40 C. At 2001.4 ns at ss_cold, g5 stood 0.04 V below n4 while out was 1.9 V
  below it.
- Cause: g4 and g5 each had two keepers that conduct all through a turn-on. The PMOS from the
  source gated by the drain (xa4p, xa5p) is on whenever its device holds more than a
  threshold. The NMOS from the source gated by the gate above (xa4, xa5, 20 um) is on while
  the gate above leads by more than a threshold, and at turn-on each gate leads the one below
  by about VDD until the wave has passed. Both held g4 and g5 on their sources, so P4 and P5
  conducted only once the devices above had finished.
- Attempts (stack block run at ss_cold, ss with 1.98 V and -40 C, ff_hot and ff_hot with the
  passives high unless named, fast-edge peaks):

  1. The keepers from each source gated by the gate above (xa3, xa4, xa5) at 4 um instead of
     20: P5 2.302 V at ss_cold and 2.318 V at ss with 1.98 V, but xa3f 2.462 V gate-drain
     there. ff_hot unchanged (2.225 V, settled -0.027 V).
  2. Without the keepers gated by the drain (xa3p, xa4p, xa5p): P5 2.294 V at ss_cold and
     2.386 V at ss with 1.98 V, xa3f 2.284 V. ff_hot unchanged.
  3. Attempts 1 and 2 together: P5 2.174 V at ss_cold and 2.272 V at ss with 1.98 V, but xa3f
     2.493 V gate-drain at a turn-on there, since g3 now sits lower while gate_n rises with n1.
  4. Attempt 3 with a 1 pF MIM from g5 to out and from g4 to n4, to hold each gate back with
     its drain: the turn-off failed, with the inner nodes 0.42 to 0.80 V from their taps,
     settled margins of -0.13 to -0.26 V and peaks of 2.45 to 2.58 V.
  5. Attempt 3 with xa3 and xa3p kept as they were: P5 2.198 V at ss_cold (settled -0.005 V),
     2.294 V at ss with 1.98 V, the switch at 2.008 V at tt and 2.142 V at ff_cold. xa3f still
     at 2.297 V (ss with 1.98 V) and 2.246 V (ff_cold) gate-drain.
  6. P4 and P5 as pfet_01v8_lvt: no figure, because the kit's lvt PMOS has no model at
     L = 0.15 um.
  7. Attempt 5 with a 50 fF MIM from gate_n to VDD4, which stops gate_n overshooting n1 at
     turn-on: xa3f 2.122 V at ff_cold and 2.178 V at ss with 1.98 V, the switch unchanged.
  8. Attempt 5 with xb3 at 40 um instead: xa3f 2.227 and 2.281 V.
  9. Attempt 7 with xb5 at 10 um: P5 2.291 V at ss with 1.98 V and 2.186 V at ss_cold
     (settled +0.004 V). With xb5 at 40 um: 2.309 and 2.222 V.

- Fix: attempt 9, with xc1 at 8.8 pF (next section). The block run gives a switch fast peak of
  2.016 V at tt, 2.193 V at ss_cold, 1.811 V at ss_hot, 2.152 V at ff_cold, 2.195 V at ff_hot,
  2.297 V at ss with 1.98 V and -40 C and 2.192 V at ff_hot with the passives high. The
  stack-bias peak over the fast edges is 2.221 V at ff_hot (xa3f) and at most 2.19 V
  elsewhere. The lower gates still follow their sources less an NMOS threshold at turn-on.

5 x VDD stack bias: inner nodes off their taps after turn-off
-------------------------------------------------------------

- Seen: in the first cut's block run at ff_hot, n1 ended 0.22 V below tap4 after a turn-off,
  so P1 held 2.226 V gate-drain and its settled margin was -0.027 V (-0.060 V with the
  passives high). At ss_cold the nodes ended above their taps instead, and P5's settled
  margin was -0.007 V.
- Cause: the devices turn off one after another. At ff_hot the load discharges the stack in
  about 3 ns, and P3 to P5 stay on for 1 to 1.5 ns after P2 is off, because each lower lift
  waits for the one above (gate_n, then s3, then s4) and xa3f and xa2 weaken as n2 and n1
  fall towards VDD4. xc1 then takes more than its share. At ss_cold the lifts are fast
  against the slower discharge, the devices turn off closer together and xc1 takes less. The
  equalising MIMs can suit only one of the two.
- Attempts (from lower-gate attempt 5 or 9 of the section above):

  1. A 2 pF MIM from a VH-domain buffer of the switch gate (a 24/12 um inverter of gate_nb) to
     g2, which kicks g2 up at turn-off and down at turn-on: ff_hot 2.062 V and +0.065 V,
     ff_hot with the passives high 2.050 V and +0.049 V, but ss_cold settled -0.051 V with n1
     0.34 V above tap4, ss with 1.98 V -0.029 V, the buffer's NMOS at 2.30 V drain-source and
     11 uA from VDD4 at ff_hot.
  2. Attempt 1 with xc1 and xc5 at 6 pF: ss_cold 2.287 V and -0.177 V, ff_hot 2.297 V and
     -0.053 V.
  3. Attempt 1 with xc1 at 7 pF: ss_cold 2.126 V and -0.012 V (node-tap error 0.186 V),
     ff_hot 2.202 V and -0.020 V, the buffer's NMOS 2.381 V.
  4. Attempt 1 with a 4 pF kick and a 2 pF gate ladder: ff_hot +0.047 V, ss_cold -0.238 V
     with a node-tap error of 0.425 V.
  5. xc1 at 10 pF with no kick: ff_hot 2.058 V and +0.056 V, ff_hot with the passives high
     2.068 V and +0.037 V, but ss_cold 2.222 V and -0.040 V (node-tap error 0.313 V) and tt
     -0.001 V.
  6. xc1 at 8.8 pF: ss_cold -0.005 V, ff_hot -0.015 V (stack bias -0.025 V), ff_hot with the
     passives high -0.043 V, tt +0.033 V.

- Fix: none yet. Attempt 6 is kept because it improves every missed margin without losing a
  met one. The turn-off needs every lift to act at once at every corner, so that the
  equalising MIMs alone set the share, and a kick large enough for ff_hot overshoots at
  ss_cold.

Five-device stack bias with a capacitive load on out
----------------------------------------------------

- Seen: the 5 x VDD stack bench with 100 pF on out (``signoff sim`` of the stack_cload bench,
  schematic stack bias, divider and switch) put 7.09 V on P5's drain-source at tt with the
  first cut of the stack bias (6.6 to 8.4 V over the corners and crossings), and 6.1 to 7.9 V
  with the second pass. Every middle gate reaches VDD4 within a nanosecond of turn-on, and P5
  holds VH less out while the load charges.
- Cause: as at 4 x VDD, each lower device must share VH less out while out moves, which needs
  the switch state inside every middle domain within about 0.1 ns of P1 conducting. At
  5 x VDD the fourth domain lies four VDD below the switch gate, so a kick into it passes
  through four series ladder MIMs or spans up to 3 x VDD in one MIM. The landed law's lifts
  and keepers hold each gate on its source whenever the device below holds a drop, which is
  the opposite of the law needed with a load capacitor.
- Attempts (scratch copies of the project run with ``signoff sim``, schematic, at tt, ss_cold
  and ff_cold, 0 and 100 pF; the 100 pF figures are the switch and stack-bias peaks, the 0 pF
  figures the switch over the fast edges):

  1. The 4 x VDD law of attempt 7 in the section Stacked switch with a capacitive load on out
     (per-domain floors, state nodes and MIM kick ladders) with a fifth domain, a four-stage
     set and reset ladder and g3 to g5 kicks: 100 pF switch 2.17 to 2.29 V, stack bias 2.31 to
     2.45 V (domain 2's reset input at the turn-on after a turn-off, the floors of domains 4
     and 5), settled margins -0.13 to -0.45 V. At 0 pF 2.15 to 2.21 V at tt and ff_cold, but
     at ss_cold domain 5 is never set and P5 holds 7.33 V. The g2 to g4 kick MIM reaches
     5.08 V at ff_cold.
  2. Attempt 1 with the four MIMs that span two domains split into series pairs, the middle
     nodes tied to n1 to n3 through 0.93 MOhm: every MIM within 2 x VDD (3.05 V at most at tt)
     and the switch within 0.02 V of attempt 1 (100 pF 2.16 to 2.27 V, stack bias 2.30 to
     2.45 V), ss_cold at 0 pF still lost (7.33 V). A larger set ladder set domain 5 at ss_cold
     (2.51 V) but raised ff_cold at 0 pF to 2.42 V. Equal 20 pF equalising MIMs gave 2.11 V at
     tt with 100 pF, but 2.26 and 2.28 V at ss_cold and ff_cold, and 2.44 V at tt with 0 pF.
  3. Attempt 2 with a compensated divider from VH to out in the stack bias, the pull-down
     taking each gate to its division node instead of its drain: 100 pF switch 2.16 to
     2.33 V, stack bias 2.24 to 2.48 V, settled margins -0.09 to -0.44 V, ss_cold at 0 pF lost
     (7.29 V).
  4. The first cut with a detector in each domain that pulls the gate to its drain while the
     device conducts and holds more than a threshold: the switch never finished turning on
     (5.4 to 7.2 V at tt in four variants, 5.2 to 6.2 V at ss_cold and ff_cold), because the
     first cut's keepers and state lifts keep each gate on its source.

- Analysis: the diode law of attempts 1 to 3 shares VH less out at a 100 pF turn-on (2.11 to
  2.33 V against 7.09 V), so a capacitive load is within reach of the switch devices. What
  stays open is getting the state into the fourth and fifth domains fast enough at ss_cold
  without a MIM that spans more than 2 x VDD, the reset input of domain 2, and the inner nodes
  after a 100 pF turn-off (n1 and n2 up to 0.43 V below their taps, which the 1 MOhm balancing
  resistors correct over about 20 us). At a turn-off the equalising MIMs split VH less out in
  inverse proportion to their values, so unequal values overload the smallest one.
- Fix: none. The capacitive-load rows of the 5 x VDD configuration stand in the pending list
  with the shipped law's figures.

5 x VDD stack bias: g4 and g5 keepers held their gates at turn-on
-----------------------------------------------------------------

- Seen: in the stack block run of the second pass (schematic, 0 pF), P5 took 2.297 V drain-source
  at the first turn-on at ss with VDD 1.98 V and -40 C, with P4 at 2.259 V, P3 at 2.186 V and
  P2 at 2.180 V. At 2001.0 ns g5 stood 0.7 V below n4 while out was 2.3 V below it.
- Cause: the NMOS keepers from each source gated by the gate above (xa4, xa5, 4 um) conduct
  through the whole turn-on, because the gate above leads by about VDD. They held g4 and g5
  near their sources, so each lower device conducted only once its source was a threshold up.
  The gate ladder and the followers xb4 and xb5 were secondary.
- Block run: ``signoff sim signoff/watlift5.toml stack --corner C`` (and the crossings
  configuration), schematic, 0 pF, peaks over the fast edges. The attempts ran at ss with 1.98 V
  and -40 C unless named.
- Attempts:

  1. xk5 at 0.5 pF: 2.308 V (P4), settled -0.053 V at power-up.
  2. Without xk5: 2.341 V, settled -0.160 V.
  3. xb5 at 5 um: 2.297 V, no change.
  4. xc5 at 8 pF: 2.305 V (P4), settled -0.019 V at power-up.
  5. xa3f at 10 um: 2.296 V. xsp at 4 um: 2.300 V.
  6. xb4 at 10 um: 2.289 V. With xb3 at 10 um as well: 2.329 V. With xb4 at 5 um: 2.275 V and
     a node-tap error of 0.106 V.
  7. xc2 to xc4 at 7 pF: 2.448 V at a burst turn-on, settled -0.097 V.
  8. Attempt 6 (xb4 10 um) with xa4 and xa5 at 2 um: 2.231 V. ss_cold improved (2.112 V,
     +0.005 V), but ff_hot fell to -0.026 V settled and xa3f reached 2.265 V.
  9. As attempt 8 with xa4 and xa5 at 1 um: 2.186 V, ss_cold 2.044 V and +0.005 V, ff_hot
     2.215 V and -0.027 V.

- Fix: attempt 9 with the turn-off changes of the next section, in
  ``cells/watlift5_stack.spice``. The block run (runs ``final``, schematic) gives 2.169 V at ss
  with 1.98 V and -40 C and 2.037 V at ss_cold.

5 x VDD stack bias: inner nodes off their taps after turn-off (second pass)
---------------------------------------------------------------------------

- Seen: in the second pass's block run P1 ended with 2.195 V gate-drain at ff_hot (settled
  -0.015 V, stack bias -0.025 V with xa3f at 2.221 V) and -0.043 V with the passives high, and
  P5 ended high at ss_cold (-0.005 V). With the weaker keepers above, ff_hot fell to -0.027 V.
- Cause: the devices turn off one after another, and the order and spread depend on the
  corner, so no set of equalising MIMs suits both ff_hot and ss_cold. The power-up share, which
  is set by the same MIMs during the ramp, also limits how far xc1 and xc5 can move. At ff_hot
  g2 and g3 stall about 0.7 V below their sources while the nodes fall at 2 V/ns, because the
  lifts lose to the gate and ladder capacitance being pulled down.
- Attempts (from attempt 9 above unless named):

  1. From the second pass: a state node s2 in P3's domain and 100 fF MIMs from gate_n to s2, s2
     to s3 and s3 to s4, with xa4f and xa5f at 40 um: ff_hot -0.013 V, ss_cold -0.023 V, xsp
     2.36 to 2.39 V gate-drain (s2 rising at turn-on kicks gate_n above n1).
  2. The same MIMs at 200 fF from gate_nb, with 1 um state keepers, xa2 at 24 um and xa3f at
     40 um: ff_hot +0.006 V, ss_cold -0.037 V and 2.368 V, ss with 1.98 V 2.358 V, xbp
     2.24 to 2.26 V gate-drain.
  3. xa4f and xa5f at 40 um: ff_hot -0.027 V, xa3f 2.267 V.
  4. Attempt 3 with the 200 fF chain from gate_nb and xbp and xbn at 16 um: ff_hot -0.005 V,
     but ss_cold 2.502 V and -0.028 V, and ff_cold -0.005 V at power-up. With 100 fF:
     ff_hot -0.019 V, ss_cold -0.012 V, ff_hot passives high -0.042 V.
  5. xc5 at 7.4 pF: ss_cold +0.024 V, ff_hot -0.035 V. With xc1 at 10 pF as well: ff_hot
     +0.032 V, but ss with 1.98 V -0.031 V at power-up and 2.233 V. xc1 at 9.5 pF: ff_hot
     +0.004 V (stack bias -0.038 V), ss with 1.98 V -0.016 V. The 100 fF chain with xc5 at
     7.4 pF and xc1 at 9.2 pF: ff_hot -0.004 V, ss with 1.98 V -0.001 V, ff_cold -0.007 V.
  6. xa2 at 32 um, xa3f at 60 um, xa4f and xa5f at 40 um: ff_hot -0.011 V, 17.7 uA from VDD4
     at ff_hot. xa2 at 16 um and xa3f at 40 um: ff_hot -0.012 V (xa3f 2.197 V), ff_hot
     passives high -0.044 V.
  7. Attempt 6 (16 and 40 um) with an NMOS from VDD4 to n1 gated by the switch gate, body on
     n1: the body junction conducted 12.6 mA from n1 into VDD4 with the switch on.
  8. The same with the body on VDD4, 2 um: every margin met, +0.048 V at ss_cold to +0.089 V
     at ff_cold, but fs_hot -0.0004 V. At 8 um: the same within a few mV.
  9. Attempt 8 without the wider g2 and g3 lifts: ff_hot +0.036 V, ss_hot +0.018 V (node-tap
     error 0.153 V).
  10. Attempt 8 with the 100 fF chain from gate_nb: +0.031 to +0.079 V, node-tap error 0.041
      to 0.152 V, kick MIMs 3.15 V. With xa4f and xa5f at 40 um: no change, 14 uA from VDD4 at
      ff_hot.
  11. Attempt 8 with xc2 and xc3 at 6.4 pF: ss_cold +0.006 V. At 6.6 pF: ss_cold -0.012 V.

- Fix: attempt 8 with xc2 and xc3 at 6.2 pF, in ``cells/watlift5_stack.spice`` (xh1, xa2,
  xa3f) and ``benches/load_switch5.spice`` (xc2, xc3). In the block run (runs ``final``,
  schematic) the settled margins are +0.027 V at ss_cold to +0.085 V at tt, and +0.065 V at
  ff_hot with xa3f at 2.075 V. ff_hot with the passives high gives +0.083 V, and the other eight
  crossings +0.019 V or more.
- Still open: node_tap_error_v is 0.126 and 0.134 V at ff_hot and ff_hot with the passives
  high (n3 against tap2), because s3 and s4 still lift g4 and g5 one after the other.

Kit buf_16's input stage over 2.2 V under the VDD bounce
--------------------------------------------------------

- Seen: the 5 x VDD sign-off run put 2.226 V gate-drain on the input stage of the off-path
  buf_16 (x0 of the kit's extracted cell) at ff_cold and 2.223 V at ff_hot, with an input edge
  inside a +200 mV VDD bounce (disturb bench), and 2.228 V at ss with VDD 1.98 V and -40 C in
  the crossings run. The driver's own devices stayed at 2.07 V.
- Cause: the buffer runs from the driver's filtered copy of VDD, but its input is the
  sequencer NAND2's output, which runs from VDD itself. During the bounce that output sits at
  2.18 V and overshoots it by about 50 mV at an edge, the cause of the 4 x VDD row's miss in
  buf_8.
- Attempts (``signoff sim`` of the disturb bench at ff_cold and ff_hot, extracted core and kit
  cells), a res_high_po of 0.35 um width between gated_n and the buffer's input:

  1. 1 kOhm: 2.210 V at ff_hot.
  2. 3 kOhm: 2.202 V at ff_hot, delay 1.062 and 1.161 ns at ss_cold (from 1.011 and 1.142 ns).
  3. 6 kOhm: 2.193 V at ff_hot.
  4. 10 kOhm: 2.184 V at ff_hot and 2.180 V at ff_cold, where the worst is now the bounced VDD
     itself at the input (2.18 V); delay 1.213 and 1.245 ns at ss_cold, distortion 0.038 ns.

- Fix: attempt 4 in the top cell. It costs 0.1 to 0.2 ns of the 1.5 ns delay rows at ss_cold.
  The same filter in front of the 4 x VDD buf_8 would take buf_8 off that mode's disturb row,
  but that row stays missed in the sequencer's flops, and the 4 x VDD mode is left as it was.

Inner nodes off their taps after a short input pulse or with a light load
-------------------------------------------------------------------------

- Seen: single input pulses of 0.7 to 1.5 ns (``signoff sim`` of the pulses bench at tt,
  extracted core, pulses from the shortest up) left P4 at 2.86 V, 3.00 V and 2.56 V, with the
  settled margin at -1.09 V, and the stack bias's xa4p took the same pair. The light-load bench
  at ff_cold put 2.32 V, 2.41 V and 2.40 V on P1 with 1, 0.5 and 0.05 mA, settled -0.23 to
  -0.32 V, and the stack bias's xsp and xa2n took 2.32 to 2.41 V. At 5 x VDD the pulses bench at
  tt gave 2.64 V on P5 after the 1 ns pulse and 2.39 V in xs4p.
- Cause: with the switch off every middle gate sits on its own source, so only the equalising
  MIMs and the 1 MOhm resistors place the inner nodes. At turn-off each device keeps the
  drain-source it has, and the MIMs then add a share of the fall of out. The nodes land at the
  taps only when every device holds almost nothing at turn-off and out falls the whole of VH.
  A pulse that ends while out is still rising leaves P4 holding VH less out (about 2.2 V at the
  turn-off of a 1 ns pulse at ss_cold, with out at half of VH), and out then falls too little.
  With a light load every device stops within 0.3 ns while out falls over tens of ns, the
  nodes' own capacitance to the substrate takes part of the division, and n1 lands 0.4 V below
  tap3 at ff_cold with 0.5 mA.
- Fix for the light load: xh1 of the 5 x VDD stack bias, an NMOS of 2 um from VDD3 to n1 gated
  by the switch gate with its body on VDD3, so that n1 is back at VDD3 within about 50 ns of
  every turn-off. Scratch block runs (stack bias, divider and switch, the gate from a source,
  the edges bench's pulses, 1 MHz and a 20 us on-time) give at most 2.09 V at the five corners
  with 1, 0.5 and 0.05 mA, against 2.35 to 2.42 V at ff_cold before. The light-load bench at
  ff_cold then gives 2.08 V on the switch, 2.14 V in the stack bias and +0.066 V settled, and the
  sign-off run of ee2787d meets the four light-load rows at every corner (worst 2.10 V at ff_hot
  and +0.031 V at ss_hot).
- Attempts at the short pulse (scratch block runs with gate pulses of 0.5 to 3 ns from a source,
  3.5 us apart, the shortest first, and the worst of the switch after each pulse):

  1. xh1 alone: 3.01 V at ff_cold (0.5 ns, from 3.20 V), 3.03 V at tt (0.7 ns) and 2.93 V at
     ss_cold (1 ns). The pulses bench at ss_cold with the longest pulse first gives 1.96 V and
     +0.039 V after 3 ns, then 2.49 V after 2 ns and 3.14 V after 1.5 ns.
  2. xh1 with xa3 and xa4 at 2 um, so that g3 and g4 lift more slowly and P3 and P4 go on
     draining n2 and n3 into out after turn-off: 2.51 V at ff_cold and tt (0.5 ns), but
     2.96 V at ss_cold (1 ns). The stack bench's rows stayed met at the three corners.
  3. Attempt 2 without xa3p and xa4p, the keepers gated by the device's own drain, which tie
     each gate to its source whenever out lags n3: 2.38 V at ff_cold and 2.41 V at tt (0.5 ns,
     0.7 ns met at tt), but 2.97 V at ss_cold (1 ns) and 2.32 V (1.5 ns).

- Analysis: a slower turn-off helps only where out is nearly up at turn-off. At ss_cold out
  reaches half of VH in a 1 ns pulse, and P4 holds VH less out at the instant the gate turns,
  which is the turn-on race of the capacitive-load section above. A turn-off that lands at the
  taps from any state needs every device to share VH less out while out moves, which is that
  section's open law, or a hold of n2 and n3 to their taps. A hold device from n3 to VDD would
  take 3 x VDD with the switch on, and a hold to tap1 or tap2 would return the nodes' charge to
  the divider. The four short-pulse rows of each mode stay pending, and the datasheet gives 3 ns
  as the shortest safe high pulse on ``in`` (4 ns at 5 x VDD, where a 3 ns pulse puts 2.29 V on
  P5 at ss_cold in the sign-off run of ee2787d).
