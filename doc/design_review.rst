Design review
=============

The plan was reviewed against the specification by working concrete cases through it. The
table keeps each fault that was found, its fix, and the bench or test that now shows it. R1 to
R8 come from the first review of the plan, S1 and S2 from a second one, L1 to L3 from a
review of the landed whole circuit, read from its netlists, its sign-off run and its waveforms,
L4 and L5 from a review of the landed model and logic, B1 to B8 from the review of the
stack bias, the 5 x VDD mode and the drawing of every block, C1 from a run of the landed
stack bias with a capacitor on out, F1 to F4 from a review of the 5 x VDD plan, G1 from
runs with short input pulses and light loads, and G2 from a read of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - At ff_cold, P1 lifts the switch's first inner node at about 20 V/ns while P2, its gate
       at tap3, conducts only above threshold, so P2's drain-source reaches 2.4 to 2.6 V.
     - serious
     - None within the specification, which fixes the middle gates at divider taps. The stress
       rows cover every IP transistor, P1 whole and P2's gate-source, gate-drain and bulk
       voltages. The rest is printed as load_stress_peak_v and listed as pending.
     - edges, ramp_1us and ramp_10us print load_stress_peak_v at every corner.
   * - R2
     - With the switch on, P4's gate sits at tap1 with its drain near VH (5.7 V gate-drain),
       and P3 sees about 3.8 V.
     - serious
     - As R1. The covered set is written in the locked limits and in the measurement code.
     - load_stress_peak_v in edges, ramp_1us and ramp_10us at every corner.
   * - R3
     - Switch charge kicks the taps, and with about 3 pF per segment P2's settled gate-drain
       after turn-off exceeds VDD + 0.1 V.
     - serious
     - 6.5 pF of MIM per divider segment, and balancing resistors of 1 MOhm across the
       switch devices. The kick also overstressed MOS capacitors in the divider, which were
       then removed.
     - edges prints tap2_step_v, tap3_step_v and p2_vgd_settled_v at every corner. A block
       run of the divider and switch at ff_cold with 2 pF segments gave tap3 kicks of 0.38 to
       0.43 V and P1 at 2.23 V, against 0.14 V and 2.03 V with the chosen 6.5 pF.
   * - R4
     - Two front-end cells and port buffers put the falling delay near 1.7 ns at ss_cold.
     - serious
     - One NAND2 kit cell from ``in`` to ``gated_n``, buf_8 in the driver.
     - test_sequencer checks the single cell; edges prints each stage's delay at every corner.
   * - R5
     - The coupling ratio ignored the middle node, and q carried the buffer while qb did not.
     - minor
     - k includes the middle node, Rmid x (Ca + Cb) is 50 ns, Cb's bottom plate faces the
       middle node, and qb carries a dummy first stage.
     - coupling prints the ratio on q and qb from .ac with the latch held, held between 0.65
       and 0.85 at every corner.
   * - R6
     - A function bench that judged the gate against the IP's own ``ready`` passes a sequencer
       that never releases.
     - minor
     - The expected output is built from the bench's own ``in``, pg and clock.
     - The planted fault with drive_on and drive_off crossed makes bit_errors non-zero.
   * - R7
     - CI wall time was estimated too low.
     - minor
     - The budget is 25 minutes. The flow is not built yet.
     - CI's own timing of a whole run, in the README.
   * - R8
     - Stress during the VDD bounce was never printed.
     - minor
     - disturb prints stress_peak_v.
     - disturb at every corner.
   * - S1
     - Rows marked extracted (delay, distortion, the model's delay) are judged on the
       schematic core, because a configuration of kind models does not ask for extraction.
     - serious
     - The core is drawn, and ``signoff/watlift.toml`` gives its layout, so every bench of
       that configuration simulates the extracted core at all five corners and in both
       mismatch runs. A missing layout voids the runs.
     - The sign-off run. Its notes name only the driver, bias and load as simulated from
       SPICE, and the cells of every run carry the core extracted by Magic.
   * - S2
     - No bench switched the input during a VDD bounce, and the bounce bench's stress had no
       limit.
     - serious
     - disturb now makes a rising and a falling input edge in the middle of a +200 mV bounce,
       and a project row holds its stress_peak_v to 2.2 V at every corner. The latch and
       switch devices stay at 2.09 V or below. The row is missed in kit cells of the VDD
       domain, whose supply alone is 2.18 V during the bounce at the fast corners.
     - disturb_stress_peak, listed as pending.
   * - L1
     - The stack devices stayed within both stress limits only as printed figures, so a
       change that overstressed the latch would still land while the specification's stress
       rows stand open in kit cells.
     - serious
     - Project rows hold stress_peak_stack_v to 2.2 V and steady_margin_stack_v to at least 0
       in edges, ramp_1us and ramp_10us, and stress_peak_stack_v of disturb to 2.2 V, at
       every corner. They were met when added and gate from then on.
     - stack_switching_peak, stack_switching_steady, stack_ramp_1us_peak,
       stack_ramp_1us_steady, stack_ramp_10us_peak, stack_ramp_10us_steady,
       stack_disturb_peak.
   * - L2
     - The kit flops (dfrtp_1 at release, dfstp_1 on the opposite transition) and the
       driver's buf_8 under the +200 mV bounce exceed the stress limits at ff_cold.
     - serious
     - None with kit cells. The specification's stress rows stay as written, unmet and
       pending with their attempts. No stack device is weakened and the covered set is
       unchanged.
     - The stress rows at every corner, and the one-flop runs of ``make flop-study``.
   * - L3
     - Drawn wiring on q and qb lowers k, which raises the coupled plateau before the latch
       regenerates and delays the output at ss_cold.
     - moderate
     - The coupling paths are mirror images with matched wiring to q and qb, and the latch
       nodes see only top plates. k stays within 0.65 to 0.85 on the extracted core.
     - edges prints the coupled level of q and qb at the end of their drive edges
       (coupled_q_rise_v and the like), coupling holds k in the whole circuit, and the
       core's own configuration holds it on the core alone.
   * - L4
     - ``make crossings`` regenerated the sign-off configuration by regular expressions, parsed
       the printed rows and judged them again, so a change of either broke the study.
     - moderate
     - ``benches/crossings.toml`` includes the sign-off configuration and adds the ten
       crossings. ``make crossings`` runs them with ``signoff sim`` and writes the note from
       signoff's printed rows and its values table. No project code compares a figure with a
       limit.
     - ``make crossings`` (the Corner crossings note), and the note writer's tests.
   * - L5
     - The model's latch block drove five fixed amplitudes, so with the coupling MIMs halved
       (k near 0.6) only one flipped the latch and the model bench failed.
     - moderate
     - The drive steps bracket the latch's trip point found at the corner for any k from 0.5
       to 0.9.
     - The model bench on the core with its coupling MIMs at half and at 0.35 of their area,
       against that core's transistor delay (Design failures note, section Model's latch fit
       at half the coupling capacitance). The extracted half-area core does not switch, so it
       has no delay to compare. The 0.35-area schematic core (k 0.63 at tt) gives 7.75 %.
   * - B1
     - A middle gate at its tap lets its device conduct only a threshold above it, so the
       lower devices take VDD plus a threshold at turn-on (2.41 to 2.65 V).
     - serious
     - Equalising MIMs across the four devices (8.5, 6, 6 and 7 pF) carry the fast edge, so
       the inner nodes rise together, and each gate is passed VDD3 from the gate above as
       soon as its own source has risen. The dip of the plan was tried and dropped, because
       it added to P2's gate-source while n1 rose (Design failures note, section Stack bias
       of the switch's middle gates). A turn-on slower than about 100 ns still overstresses
       P4, and the IP's gate never makes one.
     - The stack bench prints P2 and P4 under the fast edge (at most 2.15 V) and at the
       100 uA point of a 200 ns turn-on (at most 2.08 V); switch_switching_peak and
       switch_block_peak at every corner.
   * - B2
     - After turn-off each inner node stops a threshold above its tap and relaxes over about
       2 us.
     - serious
     - At turn-off an NMOS gated by the switch gate lifts g2 to n1, and the lift runs down the
       ladder, so every device stops within about 0.3 ns and the equalising MIMs divide the
       fall of out. Each gate is then tied to its own source.
     - node_tap_error_v in the stack bench (at most 0.15 V at ss_cold), and the switch's steady
       rows in edges, both ramps and the stack bench.
   * - B3
     - Gate charge returned to a divider tap drifts the tap by up to 0.83 V after a burst.
     - serious
     - The stack bias has no tap among its ports. Gate charge comes from VDD3 or cycles
       through the switch nodes.
     - tap_drift_burst and tap_drift_1mhz at every corner (at most 12 mV), and the stack
       bench's tap drift (below 2 mV).
   * - B4
     - Latch copies switching the middle gates open-loop put 5.4 V on P4 at turn-on.
     - serious
     - No open-loop copy. The only state input is an inverter of the switch gate, supplied
       from n1, and it drives g2 and the lift of g3. g3 and g4 reach VDD3 only through NMOS
       devices whose gates are the switch's own nodes.
     - switch_stress_peak_v and the stack group in edges, both ramps and disturb.
   * - B5
     - A compensated passive gate network holds 3 x VDD on a MIM and has no state input.
     - serious
     - Dropped. The ladder MIMs from g2 to g3 and g3 to g4 hold at most VDD, and every
       stack-bias device sits between nodes at most VDD apart in both switch states.
     - mim_peak_v in edges, and the stack rows, which now take in the stack bias.
   * - B6
     - Three equal MIMs in the 5 x VDD coupling chain do not flip the latch.
     - serious
     - The coupler's C0 (0.66 pF, 3.5 x Ca) drives each path of the 5 x VDD core, whose Ca and
       Cb are 186 fF. The coupler's x nodes sit on tap2 through Rx and the core's middle
       nodes on tap3 through Rmid, so no MIM holds more than 2 x VDD at rest.
     - coupling_q and coupling_qb of the 5 x VDD configuration (extracted core, every
       corner), core5_coupling_q and core5_coupling_qb of its core's own configuration, and
       mim_rest (coupling bench).
   * - B7
     - The divider's stacked MIMs cannot pass LVS as netlisted.
     - moderate
     - For the drawing of the divider, which is not built.
     - Listed as pending with the drawing.
   * - B8
     - The tap kick is larger at ff_hot than at ff_cold, and the switch drop is largest at
       ss_cold and ss_hot.
     - minor
     - Tap drift is printed at every corner and the drop row holds at every corner.
     - switch_drop (ramp_1us) and the tap drift rows at every corner.
   * - C1
     - A capacitor from out to VSS beside the 5 mA load: at turn-on the middle gates reach VDD3
       within about a nanosecond and P4 holds VH less out until the load has charged (3.07 V with
       3 pF at tt, 5.77 V with 100 pF at tt, 5.90 V at ff_cold). At turn-off P2 to P4 follow out
       down and P1 takes up to 2.55 V.
     - serious
     - Not fixed. Gate laws that share VH less out among the four devices (each middle gate on
       the lower of its drain and VDD3) were built and hold every pair within 1.9 V at a 100 pF
       turn-off, but the state reaches the lower devices 0.15 to 0.6 ns after P1 conducts and the
       turn-on still peaks at 2.35 to 2.8 V. Parallel MIM kick chains win that race (the switch
       within 2.13 V at every corner in scratch runs) but put the stack-bias devices at up to
       2.37 V and the kick MIMs past 2 x VDD. The attempts and the analysis are in the design
       failures note. The switch is specified with no capacitance on out beyond its own.
     - switch_cload_peak, switch_cload_steady, stack_bias_cload_peak and stack_bias_cload_steady
       (the stack_cload bench, 100 pF, every corner), pending, and ``make cload-sweep`` (0 to
       1 nF at tt, ss_cold and ff_cold).
   * - F1
     - In a ramp pg is low, so both coupler MIMs charge from tap2 through Rx in the same
       direction. With the 4 x VDD divider's shunts tap2 ends a 1 us ramp 0.58 V low with C0
       of 1 pF and is still 0.3 V off in the current window.
     - serious
     - The three segments above tap2 carry 1.6 pF more MIM each, twice the coupler and core
       load seen from tap2 in a ramp (1.5 x C0 less the two Ca). Edge cancellation does not
       cover ramps and slews, so the block benches load tap2 with the same 0.8 pF.
     - tap_error_release (ramp_1us), tap_error_slew (disturb), tap_drift_burst and
       tap_drift_1mhz of the 5 x VDD configuration at every corner.
   * - F2
     - The 4 x VDD buf_8 and on inverter into C0 delay the later drive edge and put the drive
       skew at 0.11 to 0.13 ns at ss_cold.
     - serious
     - A stage-by-stage delay table at ss_cold (the 5 x VDD stage delays note) chose buf_16, an
       18/9 um on inverter and C0 of 0.66 pF, with the plate fraction read from the extracted
       core's MIMs, and the coupling is recovered in the second drawing of the core.
     - delay_rise, delay_fall, distortion and distortion_mismatch of the 5 x VDD configuration
       (extracted core, every corner), and the stage delays that its edges bench prints.
   * - F3
     - The 5 x VDD stress rows take in the driver, whose 4 x VDD on inverter reached 2.225 V
       under the bounce, and the off-path kit buffer.
     - serious
     - The 5 x VDD stress rows cover every IP device but the sequencer's kit cells, which are
       judged at 4 x VDD. The driver runs from filtered supplies in both modes. At 5 x VDD the
       kit buf_16 also takes its input through 10 kOhm, which cuts the NAND2's overshoot of the
       bounced VDD (2.23 V before, at most 2.18 V after, in the buffer's input stage).
     - stress_disturb_peak of the 5 x VDD configuration at ff_cold and ff_hot, with the
       driver's own figure in the disturb bench's block lines.
   * - F4
     - The 4 x VDD gate law does not extend to g4 and g5: gate_n rests at VDD4, so a PMOS
       gated by it that lifts g4 or g5 would hold 2 x VDD or 3 x VDD.
     - serious
     - gate_n lifts only g2 and g3. P4's and P5's domains each have a state inverter of the gate
       above, supplied from the device's own source, so each lift of g4 and g5 has a state
       source within VDD of its device's source in both switch states. The block run is
       recorded before the whole circuit (the stack bias block run note), and the attempts
       are in the design failures note.
     - The switch rows of the 5 x VDD configuration in edges, both ramps and disturb, the stack
       bench's switch_block_peak and switch_block_steady, ``make stack5-block`` and
       ``make crossings5``.
   * - G1
     - A 0.5 to 2 ns input pulse, or a load under 5 mA, leaves the inner nodes off their taps
       (up to 3.1 V on P4).
     - serious
     - xh1 holds n1 at VDD3 while off. Short pulses stay pending, 3 ns minimum.
     - pulses and light_load benches.
   * - G2
     - Distortion claimed over mismatch at every corner, run at tt only; VDD3 sinking the VH
       current unstated.
     - moderate
     - Claim narrowed to the runs; VDD3 and VDD4 must sink current.
     - distortion_mismatch; the cells' netlists.
