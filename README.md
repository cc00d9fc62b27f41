# Watlift

Watlift is a high-side level shifter for SKY130 (sky130A). It takes a 1.8 V logic input to the gate of the top device of a stacked PMOS output switch, which swings between VDD3 (3 x VDD) and VH (4 x VDD), and it uses 1.8 V devices only. Each input edge crosses the 3 x VDD gap through two MIM capacitors in series into a cross-coupled latch that sits in a deep n-well at VH. The latch holds its state statically and wakes up off, with the switch gate at VH. A stack bias drives the switch's three middle gates from the switch state and the switch's own nodes, so that every device of the switch stays within its rating too while the load on `out` is resistive and no high input pulse is shorter than 3 ns (4 ns in the 5 x VDD mode). A small sequencer keeps the input gated until power-good has been synchronised to a 1 MHz clock.

A second mode moves the switch gate between VDD4 (4 x VDD) and VH (5 x VDD) and drives a five-device switch (section 5 x VDD mode). Both modes share the sequencer and the design of the core, and each has its own sign-off configuration.

```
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
```

The drawn core, from `make layout-png` (61.3 um x 82.4 um):

![Core layout](doc/core_layout.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| Top, with the off-path buf_8 | `cells/watlift.spice` | in pg clk ready vdd vss vdd3 vh gate tap1 tap2 tap3 g2 g3 g4 n1 n2 n3 out |
| Sequencer | `rtl/sequencer.sv`, routed by `flow/sequencer/config.mk` to `build/sequencer.spice` | clk pg in ready gated_n vdd vss |
| Driver | `cells/watlift_driver.spice` | drive_off drive_on vdd vss vdd_buffer |
| Core | `cells/watlift_core.spice`, drawn by `layout/watlift_core.tcl` | drive_on drive_off tap2 gate vdd3 vh vss |
| Bias | `cells/watlift_bias.spice` | vh vss tap1 tap2 tap3 |
| Stack bias | `cells/watlift_stack.spice` | vdd3 vh vss gate n1 n2 n3 out g2 g3 g4 |
| Load (benches only) | `benches/load_switch.spice` | gate g2 g3 g4 vh_load out n1 n2 n3 |

The sequencer is two sky130_fd_sc_hd flops cleared while pg is low and one NAND2 kit cell, so exactly one gate stands between `in` and the driver. `ready` rises at the second clock edge after pg. It is placed and routed by the stock OpenROAD flow on a 45 um x 45 um die, and the decks simulate the routed netlist, which also holds a tie cell and the three clkbuf_1 of the clock tree. A kit buf_8 at the top level drives the off path's MIM itself, and the driver's one inverter makes drive_on from it. Both run from RC-filtered copies of VDD (1.1 kOhm and 3.8 pF each, inside the driver block, which gives buf_8 its supply on vdd_buffer), because under the 200 mV VDD bounce a drive node that follows VDD to 2.18 V is kicked past 2.2 V by the next edge. The buffer sits at the top rather than in the driver block so that it is simulated from the kit's extracted layout, like the sequencer's cells. The core holds per side two cap_mim_m3_1 in series (so none holds more than 2 x VDD), their middle node held at tap2 through Rmid (Rmid x (Ca + Cb) = 50 ns), the latch with its off-state imbalance, a dummy first buffer stage on qb, the two-inverter output buffer, a 0.2 pF MIM that holds the switch gate to VH during a rail ramp, and VDD3 to VH decoupling. The divider is four equal res_high_po segments (1.2 MOhm) shunted by stacked MIMs, compensated for the plate load of each tap. The first-cut sizes cite the gm/ID and inverter tables in `doc/sizing_tables.rst`, which `make tables` writes from ngspice sweeps.

The switch that the IP is built for is four pfet_01v8 of 400 um, with equalising MIMs of 8.5, 6, 6 and 7 pF across P1 to P4 and balancing resistors of 1 MOhm across each, as the load model has them. The datasheet states them as application requirements.

## Stack bias

With the switch on, each middle gate sits at VDD3, so every device of the switch gets VDD of gate drive. With the switch off, each middle gate is tied to its own source, so every device is off and holds VDD, an NMOS gated by `gate` holds n1 at VDD3, and the equalising MIMs place n2 and n3 at the taps. No stack-bias device reaches a divider tap, so no gate charge returns to one, and every device sits between nodes that are at most VDD apart in both switch states.

- Turning on, a small inverter of `gate` (gate_nb, from VH) pulls g2 to VDD3, and g3 and g4 are passed VDD3 from the gate above by NMOS devices whose gates are their own sources, so each middle gate falls only as its source rises. The equalising MIMs make the inner nodes rise together with P1's edge.
- Turning off, an NMOS gated by `gate` itself lifts g2 towards n1 within about 0.2 ns, and 1 pF MIMs from g2 to g3 and g3 to g4 carry the lift down the stack. A second inverter (gate_n), supplied from n1 so that it never leads the switch nodes, finishes the lift of g2 and g3, and NMOS ties gated by the gate above finish g3 and g4. Every device then stops within about 0.3 ns, and the MIMs divide the fall of `out`. The hold of n1 brings it back to VDD3 within about 50 ns, so P1 holds VDD even when a light load lets `out` fall over tens of nanoseconds, which the MIMs alone divide unevenly. VDD3 must therefore be able to sink current, as it must anyway for the current that the latch, the output buffer and the stack bias draw from VH, which returns through it.

The MIMs place n2 and n3 at their taps only when every device holds almost nothing at turn-off. A high input pulse shorter than about 3 ns ends while `out` is still rising and P4 already holds VH less `out`, so the lower inner nodes stay above their taps for microseconds. `benches/pulses.spice` drives single pulses of 4, 3, 2, 1.5, 1, 0.7 and 0.5 ns, 3.5 us apart and the longest first, and its four rows miss in both modes (P4 up to 3.35 V, P5 up to 3.38 V). Every pulse of 3 ns or longer passes at every corner, and in the 5 x VDD mode every pulse of 4 ns or longer. Three attempts and the analysis are in the design failures note (section Inner nodes off their taps after a short input pulse or with a light load), and the datasheet gives 3 ns (4 ns at 5 x VDD) as the shortest high pulse on `in`. `benches/light_load.spice` switches loads of 1, 0.5 and 0.05 mA with the edges bench's pulses, 1 MHz and a 20 us on-time, and its rows are met with the hold of n1.

The law holds the switch within its rating only while `out` follows n3 at once, which a resistive load allows. With a capacitor on `out` the middle gates reach VDD3 before the load has charged, and P4 then holds VH less `out`. `benches/stack_cload.spice` runs the block with 100 pF beside the 5 mA load, and its four rows (switch and stack bias, peak and settled margin) miss at every corner, up to 5.90 V on P4 at ff_cold. `make cload-sweep` runs the same bench from 0 to 1 nF at tt, ss_cold and ff_cold (the Capacitive load sweep note, `doc/datasheet_cload.png`), and every corner is over 2.2 V from 1 pF on. The switch is therefore specified with no capacitance on `out` beyond its own. The design failures note (section Stacked switch with a capacitive load on out) records seven gate laws that share VH less `out` among the four devices, and why none is in the design. The best keeps every switch device within 2.13 V at 0 and 100 pF at all five corners in scratch runs of the block, but puts stack-bias devices at up to 2.37 V, misses the settled margin by up to 0.21 V and stresses its kick MIMs past 2 x VDD.

The stack bias is simulated from its schematic with junction areas and estimated wire loads. `benches/stack.spice` runs it as a block with the divider, the switch and its 5 mA load, and prints every pair of every switch and stack-bias device. The design failures note (section Stack bias of the switch's middle gates) records the nine attempts and the block run at every corner.

## Core layout

The core is drawn by one Magic script on the kit's device generators (`make layout`, which writes `build/layout/watlift_core.gds`), and measures 61.3 um x 82.4 um (5050 um2). The latch, the dummy first stage and the output buffer sit in one deep n-well at VH, ringed by n-well at VH, with the NMOS devices in the isolated p-well, which their own guard rings tie to VDD3. The two coupling paths and their Rmid resistors are mirror images on either side of the latch, the latch pairs and the dummy and first stages are mirrored about the centre, and the decoupling MIM covers the eight MOS capacitors below. The Rmid resistors sit on the substrate, whose only tap is vss. Every bench of the sign-off run simulates the extracted core (capacitance only), and `signoff/watlift_core.toml` checks the drawn core alone with DRC, LVS and its own coupling rows.

## 5 x VDD mode

The second mode moves the switch gate between VDD4 (4 x VDD) and VH (5 x VDD, 8.1 to 9.9 V) and drives a five-device switch. It reuses the sequencer and the design of the core, and adds one coupling stage, a divider tap and a switch device. Inputs, clock, sequencer and release behave as in the 4 x VDD mode. VDD4 comes from the supply through no more than 10 Ohm, and VDD, VDD4 and VH ramp together.

```
  VDD domain (as at 4 x VDD)           coupler                 drawn core, rails VDD4 and VH
  ... buf_16 ─────────── drive_off ──||── x_off ──||── mid ──||── q ──┐
            └─ inverter ─ drive_on ──||── x_on ───||── mid ──||── qb ─┴ latch ── buffer ── gate ──> P1
                                     C0    │      Ca   │     Cb
                                       Rx to tap2   Rmid to tap3
  VH ── five-segment compensated divider ── tap4, tap3 (Rmid), tap2 (Rx), tap1
  gate, n1 to n4, out ── stack bias ── g2 to g5 ──> switch P2 to P5
```

| Block | File | Ports |
|---|---|---|
| Top, with the off-path buf_16 | `cells/watlift5.spice` | in pg clk ready vdd vss vdd4 vh gate tap1 tap2 tap3 tap4 g2 g3 g4 g5 n1 n2 n3 n4 out |
| Driver | `cells/watlift5_driver.spice` | drive_off drive_on vdd vss vdd_buffer |
| Coupler | `cells/watlift5_coupler.spice` | drive_on drive_off x_on x_off tap2 vss |
| Core | `cells/watlift5_core.spice`, drawn by `layout/watlift5_core.tcl` | x_on x_off tap3 gate vdd4 vh vss |
| Bias | `cells/watlift5_bias.spice` | vh vss tap1 tap2 tap3 tap4 |
| Stack bias | `cells/watlift5_stack.spice` | vdd4 vh vss gate n1 n2 n3 n4 out g2 g3 g4 g5 |
| Load (benches only) | `benches/load_switch5.spice` | gate g2 g3 g4 g5 vh_load out n1 n2 n3 n4 |

The coupler adds one MIM stage in front of the core. Each side has one cap_mim_m3_1 C0 of 0.66 pF with its bottom plate on the drive node, and its far node x is held at tap2 through Rx (60 kOhm). The core is the 4 x VDD core drawn a second time with larger Ca and Cb (186 fF each), its middle nodes on tap3 through Rmid (134 kOhm), its NMOS p-wells at VDD4 and its deep n-well at VH. At rest with VDD 1.98 V, C0 holds 2 x VDD less its drive level, Ca holds VDD and Cb VDD to 2 x VDD, so no MIM holds more than 3.96 V. A kit buf_16 on the off path and an on inverter three times wider than at 4 x VDD keep the two drive edges within 0.07 ns of each other at ss_cold. The buf_16 takes its input through 10 kOhm, because the sequencer's NAND2 runs from VDD itself and overshoots a bounced VDD, which took the buffer's input stage to 2.23 V. The filter costs 0.1 to 0.2 ns at ss_cold. The stage delays at ss_cold that set these sizes are in the 5 x VDD stage delays note (`doc/stage_delays_5x.rst`).

The divider has five equal 300 kOhm segments with stacked MIM shunts. In a rail ramp pg is low, so both C0 charge from tap2 in the same direction, and the three segments above tap2 carry 1.6 pF more MIM each to keep every tap on its share of VH. The taps are within 7 mV of their shares at release after the 1 us ramp, and within 37 mV under the 2 ns slew.

The stack bias extends the 4 x VDD law by one stage. gate_n, which rests at VDD4, lifts only g2 and g3 at turn-off. P4's and P5's domains each have a small state inverter of the gate above, supplied from the device's own source, which lifts g4 and g5, so no lift spans more than VDD. With the switch off, an NMOS gated by the switch gate holds n1 at VDD4, the level of tap4, so P1 holds exactly VDD whatever order the lower devices stop in. The keepers on g4 and g5 are weak, so at turn-on each lower gate follows its source less a threshold instead of being held on it. The block run at ss_cold, at ss with VDD 1.98 V and -40 C, and at ff_hot with the passives high, with 0 and 100 pF on `out` and every device's worst pair, is the stack bias block run note (`doc/stack5_block.rst`, written by `make stack5-block`). With 100 pF on `out` the law fails as the 4 x VDD law does, up to 6.80 V on P5 at ff_cold, and the four attempts at a capacitive load are in the design failures note.

The 5 x VDD core is drawn by `layout/watlift5_core.tcl`, which sets the cell name, the MIM side, Rmid's leg length and the port names and then runs the 4 x VDD core's script. It measures 65.1 um x 76.8 um (4997 um2). `signoff/watlift5_core.toml` checks it alone with DRC, LVS and its coupling rows behind C0, and every bench of `signoff/watlift5.toml` simulates it extracted.

![5 x VDD core layout](doc/core5_layout.png)

VDD4 may trail its share of VH by up to 0.2 V during a ramp. The 1 us ramp bench drives it so, and every row holds there. VDD4 must also sink current, because the current that the latch, the output buffer and the stack bias draw from VH returns through VDD4, and the stack bias holds n1 at VDD4 while the switch is off.

## Results

All figures come from the sign-off run of `.ci/run` in a fresh clone of commit ee2787d on 2026-12-21, which runs `signoff run signoff/watlift_core.toml` (SIGNOFF PASS) and `signoff run signoff/watlift.toml` (SIGNOFF OPEN, every miss in the pending list, five planted faults caught). Every transistor bench simulates the core from its extracted layout (Magic, capacitance only) at all five corners and in both mismatch runs, and the kit cells of the sequencer, the off-path buf_8 and the bench's inv_1 from the kit's layouts extracted the same way. The driver's inverter, the bias divider, the stack bias and the load switch stay schematic, so signoff labels each row "on the schematic" and lists those blocks in its notes. The source column says which figures come from the model, the RTL, the routed layout or the stack bias's own bench. Each row is the worst over tt, ss_cold, ss_hot, ff_cold and ff_hot unless it names one. The datasheet (`doc/datasheet.rst`) has every row at every corner.

| Row | Limit | tt | Worst | Source | Status |
|---|---|---|---|---|---|
| function_typical, function (bit errors) | 0 | 0 | 0 at every corner | extracted core | met |
| delay_rise | 1.5 ns | 0.635 ns | 1.118 ns (ss_cold) | extracted core | met |
| delay_fall | 1.5 ns | 0.705 ns | 1.223 ns (ss_cold) | extracted core | met |
| distortion | 0.5 ns | 0.071 ns | 0.111 ns (ss_cold) | extracted core | met |
| distortion_mismatch (30 samples, tt) | 0.5 ns | | 0.093 ns | extracted core | met |
| stress_switching_peak | 2.2 V | 2.10 V | 2.31 V (ff_cold) | extracted core | missed in the sequencer's kit flops, out of reach |
| stress_switching_steady (margin) | 0 V | -0.18 V | -0.21 V (ss_cold) | extracted core | missed in the sequencer's kit flops, out of reach |
| stress_ramp_1us_peak, stress_ramp_10us_peak | 2.2 V | 2.10 V | 2.24 V (ff_cold) | extracted core | missed in the sequencer's kit flops, out of reach |
| stress_ramp_1us_steady, stress_ramp_10us_steady | 0 V | -0.18 V | -0.24 V (ss_cold) | extracted core | missed in the sequencer's kit flops, out of reach |
| ramp_1us_gate | 0.3 V | 0.093 V | 0.123 V (ss_cold) | extracted core | met |
| ramp_10us_gate | 0.3 V | 0.071 V | 0.106 V (ss_cold) | extracted core | met |
| startup_mismatch (20 samples, tt) | 0.3 V | | 0.097 V | extracted core | met |
| release_low and release_high, both ramps | 4 us | 1.30 us | 1.30 us | extracted core | met |
| bounce_disturbance | 0.3 V | 0.7 uV | 0.9 uV (ss_hot) | extracted core | met, stretch met |
| slew_disturbance | 0.3 V | 0.55 mV | 0.78 mV (ss_cold) | extracted core | met, stretch met |
| false_toggles | 0 | 0 | 0 | extracted core | met |
| vh_current (tt only), stack bias included | 25 uA | 8.16 uA | | extracted core | met |
| model_delay | 20 % | 2.8 % | 4.3 % (ss_hot) | model against extracted core | met |
| logic_bench (failures) | 0 | 0 | | RTL and routed netlist | met |
| flow_setup_slack | 0 ns | 0.153 ns | worst of slow and fast | routed layout | met |
| flow_hold_slack | 0 ns | 0.146 ns | worst of slow and fast | routed layout | met |
| flow_violations | 0 | 0 | | routed layout | met |
| delay stretch rows | 0.6 ns | 0.705 ns | 1.223 ns (ss_cold) | extracted core | missed (stretch) |

Project rows, from the same run. The stack rows cover the core, the bias, the stack bias, switch P1 whole and P2's gate-source, gate-drain and bulk pairs, and the switch rows every pair of P1 to P4.

| Row | Figure | Limit | tt | Worst | Status |
|---|---|---|---|---|---|
| stack_switching_peak | edges.stress_peak_stack_v | 2.2 V | 2.00 V | 2.15 V (ff_hot) | met |
| stack_switching_steady | edges.steady_margin_stack_v | 0 V | +0.080 V | +0.040 V (ss_cold) | met |
| stack_ramp_1us_peak, stack_ramp_10us_peak | ramp_*.stress_peak_stack_v | 2.2 V | 2.00 V | 2.15 V (ff_cold) | met |
| stack_ramp_1us_steady, stack_ramp_10us_steady | ramp_*.steady_margin_stack_v | 0 V | +0.096 V | +0.073 V (ss_hot) | met |
| stack_disturb_peak | disturb.stress_peak_stack_v | 2.2 V | 1.99 V | 2.15 V (ff_cold) | met |
| disturb_stress_peak | disturb.stress_peak_v | 2.2 V | 2.10 V | 2.39 V (ff_cold) | missed in kit cells, out of reach |
| switch_switching_peak | edges.switch_stress_peak_v | 2.2 V | 1.95 V | 2.15 V (ff_hot) | met |
| switch_switching_steady | edges.switch_steady_margin_v | 0 V | +0.080 V | +0.040 V (ss_cold) | met |
| switch_ramp_1us_peak, switch_ramp_10us_peak | ramp_*.switch_stress_peak_v | 2.2 V | 1.94 V | 2.09 V (ff_cold) | met |
| switch_ramp_1us_steady, switch_ramp_10us_steady | ramp_*.switch_steady_margin_v | 0 V | +0.096 V | +0.073 V (ss_hot) | met |
| switch_disturb_peak | disturb.switch_stress_peak_v | 2.2 V | 1.97 V | 2.15 V (ff_cold) | met |
| switch_drop (on for at least 1 us, 5 mA) | ramp_1us.switch_drop_v | 0.4 V | 0.167 V | 0.292 V (ss_cold) | met |
| tap_drift_burst (after the four input pulses of edges, 0.56 us) | edges.tap_drift_v | 0.1 V | 2.4 mV | 3.4 mV (ff_hot) | met |
| tap_drift_1mhz | vh_current.tap_drift_v | 0.1 V | 9.5 mV | 12.0 mV (ff_hot) | met |
| switch_block_peak (fast edges, block bench) | stack.switch_fast_peak_v | 2.2 V | 1.95 V | 2.14 V (ff_hot) | met |
| switch_block_steady (block bench) | stack.switch_steady_margin_v | 0 V | +0.084 V | +0.057 V (ss_cold) | met |
| stack_vdd3_current (tt only) | stack.stack_vdd3_current_ua | 10 uA | 2.9 nA | | met |
| stack_out_current (tt only) | stack.stack_out_current_ua | 10 uA | 1.5 pA | | met |
| switch_cload_peak (100 pF on out, block bench) | stack_cload.switch_stress_peak_v | 2.2 V | 5.77 V | 5.90 V (ff_cold) | missed, pending |
| switch_cload_steady (100 pF on out, block bench) | stack_cload.switch_steady_margin_v | 0 V | -1.60 V | -2.46 V (ss_cold) | missed, pending |
| stack_bias_cload_peak (100 pF on out, block bench) | stack_cload.stack_bias_peak_v | 2.2 V | 5.77 V | 5.90 V (ff_cold) | missed, pending |
| stack_bias_cload_steady (100 pF on out, block bench) | stack_cload.stack_bias_steady_margin_v | 0 V | -1.60 V | -2.46 V (ss_cold) | missed, pending |
| switch_pulse_peak, stack_bias_pulse_peak (pulses of 4 down to 0.5 ns) | pulses.switch_stress_peak_v, pulses.stack_bias_peak_v | 2.2 V | 3.12 V | 3.35 V (ff_cold, 0.5 ns) | missed, pending |
| switch_pulse_steady, stack_bias_pulse_steady | pulses.switch_steady_margin_v, pulses.stack_bias_steady_margin_v | 0 V | -1.13 V | -1.33 V (ss_cold, 1.5 ns) | missed, pending |
| switch_light_load_peak (1, 0.5 and 0.05 mA) | light_load.switch_stress_peak_v | 2.2 V | 1.90 V | 2.10 V (ff_hot) | met |
| switch_light_load_steady | light_load.switch_steady_margin_v | 0 V | +0.060 V | +0.031 V (ss_hot) | met |
| stack_bias_light_load_peak | light_load.stack_bias_peak_v | 2.2 V | 1.99 V | 2.14 V (ff_cold) | met |
| stack_bias_light_load_steady | light_load.stack_bias_steady_margin_v | 0 V | +0.060 V | +0.031 V (ss_hot) | met |
| coupling_q, coupling_qb | .ac ratio, whole circuit | 0.65 to 0.85 | 0.756 and 0.711 | 0.683 (qb, ff_hot) to 0.776 | met |
| core_coupling_q, core_coupling_qb | .ac ratio, core alone | 0.65 to 0.85 | 0.744 and 0.729 | 0.704 (qb, ff_hot) to 0.765 | met |

The core's own configuration gives SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, and the planted layout fault (one latch NMOS outside the deep n-well) caught by LVS. The planted faults of the main configuration are all caught: crossed drive pins (function_typical), the coupling MIMs at half their area (coupling_qb), release at the first clock edge (logic_bench), g3 and g4 crossed at the stack bias (switch_block_peak, 3.2 V at ff_cold), and the body of the n1 hold on n1 instead of VDD3 (stack_vdd3_current, 9.2 mA at tt).

The `stack` bench also prints, with no row (tt, ss_cold, ss_hot, ff_cold, ff_hot): P2 drain-source under the fast edge 1.90, 1.75, 1.70, 2.08 and 2.01 V and P4 1.94, 1.98, 1.75, 2.09 and 2.01 V; P4 at the 100 uA point of a 200 ns turn-on 1.93, 1.84, 1.72, 2.09 and 2.04 V; the inner nodes' distance from their taps 50 ns after turn-off 0.03, 0.05, 0.01, 0.05 and 0.13 V; and tap drift below 2 mV. The same turn-on goes on to put 3.3 to 3.9 V on P4, which no row covers because the IP's own gate never moves slowly. `out` follows `in` after 1.46 ns rising and 2.64 ns falling at tt, and at most 3.36 ns (falling, ss_hot).

The model bench, at each corner of the same run (model figures, against the extracted-core delay of its own whole-circuit run):

| Corner | Model rise, fall | Extracted rise, fall | Error | Jitter (estimate) | k on q, qb |
|---|---|---|---|---|---|
| tt | 0.624, 0.685 ns | 0.635, 0.705 ns | 2.8 % | 1.1 ps | 0.742, 0.720 |
| ss_cold | 1.083, 1.179 ns | 1.118, 1.223 ns | 3.6 % | 2.7 ps | 0.713, 0.694 |
| ss_hot | 0.860, 0.918 ns | 0.881, 0.959 ns | 4.3 % | 1.1 ps | 0.759, 0.743 |
| ff_cold | 0.450, 0.533 ns | 0.454, 0.541 ns | 1.5 % | 1.1 ps | 0.759, 0.744 |
| ff_hot | 0.527, 0.553 ns | 0.537, 0.567 ns | 2.6 % | 0.9 ps | 0.709, 0.696 |

The jitter is an estimate from .noise at each stage's switching point, never from a transient noise run. `make bounce-sweep` (outside CI, the Bounce sweep note) sweeps VDD bounce amplitude and edge time on the model at every corner and compares one point with a transistor run at tt. The model carries the driver's filtered supplies as a low-pass of 3.1 to 4.4 ns; at tt with 200 mV and 0.25 ns edges it gives 13.4 mV on the latch node against 12.7 mV in the transistor run (make bounce-sweep of 2026-12-21, model and extracted core).

Figures with no row, from the same run:

| Figure | Limit | tt | Worst |
|---|---|---|---|
| q and qb above VDD3 at the end of their drive edge, input rising (coupled_q_rise_v, coupled_qb_rise_v) | none | 0.65 V and 1.21 V | q 0.56 V at ss_hot, qb 1.06 V at ss_cold |
| Largest MIM voltage (mim_peak_v, the core's coupling MIMs) | kit models valid to 5.0 V | 3.83 V | 4.25 V (ff_hot) |

The specification's stress rows miss only in the VDD-domain kit cells. A node inside the kit's dfrtp_1 floats above VDD for half a clock period after the flop changes state at release, and under the +200 mV bounce the kit's NAND2 reaches 2.23 V at ff_hot. The Design failures note (section Sequencer flops over the stress limits) gives the analysis and the attempts, the Kit flop stress note gives single-flop runs, and the lock marks these rows out of reach. Every row that is not met stands in `signoff/pending` with its reason.

`make crossings` ran function, edges, ramp_1us, disturb and coupling at ten corner crossings with `signoff sim`, on the extracted core and the routed sequencer (the Corner crossings note, written from signoff's own output). Every function, delay, distortion, ramp, disturbance, coupling, tap-drift and drop row is met there. The specification's stress rows miss in kit cells, worst 2.47 V in disturb at ss with VDD 1.98 V and -40 C. The switch and stack peak rows miss at one crossing, ss with VDD 1.98 V and -40 C, where P4 and the stack bias's xa3f and xa4p take 2.206 V at turn-on (edges and disturb). It is in the pending list.

The CI run of ee2787d took 13.5 minutes of wall time on 8 cores for both modes, of which the sequencer's flow takes about 1.5 minutes.

### 5 x VDD mode

All figures come from the sign-off run of `.ci/run` in a fresh clone of commit ee2787d on 2026-12-21, which runs `signoff run signoff/watlift5_core.toml` (SIGNOFF PASS: DRC, LVS and the core's own coupling rows, 0.761 to 0.805) and `signoff run signoff/watlift5.toml` (SIGNOFF OPEN, 49 of 57 rows met, every miss in the pending list, the planted fault caught). Every transistor bench simulates the 5 x VDD core from its extracted layout and the kit cells from their extracted layouts, and the driver, coupler, divider, stack bias and load switch stay schematic. The rows are the project's own, at the specification's limits, at every corner unless named. The stress rows take in every device of the IP but the sequencer's kit cells, which are the same cells on the same VDD as at 4 x VDD and are judged there. The datasheet (`doc/datasheet.rst`) has every row at every corner.

| Row | Limit | tt | Worst | Source | Status |
|---|---|---|---|---|---|
| function_typical, function (bit errors) | 0 | 0 | 0 at every corner | extracted core | met |
| delay_rise, delay_fall | 1.5 ns | 0.808, 0.842 ns | 1.213, 1.245 ns (ss_cold) | extracted core | met |
| distortion | 0.5 ns | 0.034 ns | 0.052 ns (ss_hot) | extracted core | met |
| distortion_mismatch (30 samples, tt) | 0.5 ns | | 0.050 ns | extracted core | met |
| stress peak, edges, 1 us and 10 us ramps, disturb | 2.2 V | 1.91, 2.00, 1.87, 2.00 V | 2.18 V (ramp_1us, ff_cold, and disturb, ff_hot) | extracted core | met |
| stress settled margin, edges, ramps, disturb | 0 V | +0.084 V | +0.061 V (ff_hot) | extracted core | met |
| switch peak, edges, 1 us and 10 us ramps, disturb | 2.2 V | 1.92, 2.00, 1.91, 1.94 V | 2.18 V (ramp_1us, ff_cold) | extracted core | met |
| switch settled margin, edges, ramps, disturb | 0 V | +0.081 V | +0.005 V (edges, ss_cold) | extracted core | met |
| MIM peak, edges, ramps, disturb | 5.0 V | 3.82 V | 4.18 V (disturb, ff_hot) | extracted core | met |
| mim_rest (coupler and core at rest) | 5.0 V | 3.60 V | 3.96 V (ff_cold) | extracted core | met |
| switch_block_peak, switch_block_steady | 2.2 V, 0 V | 1.91 V, +0.082 V | 2.17 V (ff_hot), +0.027 V (ss_cold) | schematic block | met |
| switch_cload_peak, switch_cload_steady (100 pF) | 2.2 V, 0 V | 6.59 V, -2.16 V | 6.80 V (ff_cold), -3.46 V (ss_cold) | schematic block | missed, pending |
| stack_bias_cload_peak, stack_bias_cload_steady (100 pF) | 2.2 V, 0 V | 2.47 V, -0.017 V | 2.68 V, -0.051 V (ff_cold) | schematic block | missed, pending |
| switch_pulse_peak, switch_pulse_steady (pulses of 4 down to 0.5 ns) | 2.2 V, 0 V | 2.95 V, -0.96 V | 3.38 V, -1.53 V (ss_cold, 1.5 ns) | extracted core | missed, pending |
| stack_bias_pulse_peak, stack_bias_pulse_steady | 2.2 V, 0 V | 2.44 V, -0.49 V | 2.62 V (ff_cold), -0.49 V (tt) | extracted core | missed, pending |
| stack_vdd4_current, stack_out_current (tt only) | 10 uA | 6.1 nA, 0 | | schematic block | met |
| ramp_1us_gate, ramp_10us_gate | 0.3 V | 0.076, 0.070 V | 0.104 V (ss_cold) | extracted core | met |
| startup_mismatch (20 samples, tt) | 0.3 V | | 0.078 V | extracted core | met |
| release_low and release_high, both ramps | 4 us | 1.30 us | 1.30 us | extracted core | met |
| bounce_disturbance, slew_disturbance | 0.3 V | 0.8 uV, 0.47 mV | 1.1 uV (ss_hot), 0.65 mV (ss_cold) | extracted core | met, stretch met |
| false_toggles | 0 | 0 | 0 | extracted core | met |
| vh_current (tt only), stack bias included | 25 uA | 8.48 uA | | extracted core | met |
| switch_drop (5 mA) | 0.4 V | 0.194 V | 0.356 V (ss_cold) | extracted core | met |
| tap_drift_burst, tap_drift_1mhz | 0.1 V | 0.7, 5.4 mV | 2.4 mV (ss_cold), 9.6 mV (ss_cold) | extracted core | met |
| tap_error_release, tap_error_slew | 0.1 V | 4.6, 33 mV | 7.3 mV (ff_cold), 37 mV (ss_cold) | extracted core | met |
| coupling_q, coupling_qb | 0.65 to 0.85 | 0.793, 0.769 | 0.745 (qb, ff_hot) to 0.812 (q, ss_hot) | extracted core | met |
| delay stretch rows | 0.6 ns | 0.842 ns | 1.245 ns (ss_cold) | extracted core | missed (stretch) |

The planted fault of the mode, the core's middle-node port wired to tap2, puts 3 x VDD on each Cb and is caught by mim_switching_peak. Under the bounce the worst IP device is the kit buf_16's input stage at the bounced VDD itself (2.18 V), and the driver's own devices stay at 2.07 V. The capacitive-load rows and the short-pulse rows miss, for the reasons given in the section Stack bias above, and each stands in `signoff/pending` with its figure.

`make crossings5` ran function, edges, ramp_1us, disturb and coupling at the same ten crossings with `signoff sim` (the Corner crossings of the 5 x VDD mode note, `doc/crossings5.rst`, run of 2026-12-21 on the extracted core). Every row is met there but the stretch delay rows (1.27 ns at ss_cold with the passives high). The closest figures are 2.18 V on the switch and 2.19 V in the kit buf_16 at ss with VDD 1.98 V and -40 C, and a settled margin of +0.014 V at sf_cold. The stack bias block run note (`make stack5-block`, run of 2026-12-21, schematic) gives every device's worst pair at ss_cold, at ss with VDD 1.98 V and -40 C and at ff_hot with the passives high, with 0 and 100 pF on `out`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in the pending list, and the design is then not signed off. It also needs ngspice, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout (the flow's last step and the layout picture), Magic, Netgen, Icarus Verilog and the sky130A kit under `$PDK_ROOT`, and Python 3 with NumPy, pytest and matplotlib.

## Commands

Run the main job, the typical function and edges benches with a plot of one input pulse in `build/main/edges_tt.png` (it exits non-zero while a row misses at tt, after plotting):

```
make main
```

Draw both cores into `build/layout/watlift_core.gds` and `build/layout/watlift5_core.gds`, and render `doc/core_layout.png` and `doc/core5_layout.png` from them:

```
make layout
make layout-png
```

Run the tests (pytest, the sequencer, tables and layout builds, and the whole sign-off run of the four configurations: each mode and each mode's core), as CI does:

```
make check
```

The sequencer has its own targets. `make sequencer` runs the stock OpenROAD flow on `rtl/sequencer.sv` into `build/flow` and writes the routed netlist `build/sequencer.spice` that every deck includes. `make flow-check` times the routed database at the slow and fast Liberty corners and counts its violations, and `make logic` runs the self-checking testbench and the reset test in Icarus (`LOGIC_DESIGN=` a gate-level netlist runs them on that instead of the RTL):

```
make sequencer
make flow-check
make logic
```

The model runs in CI as the `model` bench. `make bounce-sweep` runs it at every corner outside CI, sweeps VDD bounce amplitude and edge time on it, compares one point with a transistor run and writes `doc/bounce_sweep.rst`. `make datasheet` writes the datasheet's results tables and plots into `doc/` from a finished sign-off run (`SIGNOFF_RUN`, by default `build/signoff/watlift`) and the sweep's data, and `make datasheet5` writes the 5 x VDD table and switch plot from that mode's run (`SIGNOFF_RUN5`, by default `build/signoff/watlift5`):

```
make bounce-sweep
make datasheet
make datasheet5
```

Three studies run outside CI and write their notes under `doc/`. `make crossings` runs function, edges, ramp_1us, disturb and coupling with `signoff sim` at the ten corner crossings that the specification's ranges allow beyond the sign-off corners. The crossings are the corners of `benches/crossings.toml`, which includes the sign-off configuration. The note (`doc/crossings.rst`) transcribes signoff's verdicts and figures, and the target exits with signoff's status, so non-zero while a row misses there. `make flop-study` runs single kit flops at ff_cold and tt (`doc/flop_study.rst`). `make cload-sweep` runs the stack bench with 0, 1, 3, 10, 30, 100, 300 and 1000 pF on `out` at tt, ss_cold and ff_cold, and writes `doc/cload_sweep.rst`, `doc/datasheet_cload.png` and a CSV under `build/cload_sweep`, failed runs included. It exits non-zero while a device is over 2.2 V. For the 5 x VDD mode, `make crossings5` runs the same benches at the same crossings through `benches/crossings5.toml` (`doc/crossings5.rst`), and `make stack5-block` runs the stack bias block run (`doc/stack5_block.rst`). Both exit with signoff's status.

The plot below is one input pulse of the tt edges run of `make main`, with the extracted core, written by `python3 -m watlift.plot`.

![Edges at tt](doc/edges_tt.png)
