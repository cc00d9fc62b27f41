Design review
=============

The plan was reviewed against the specification by working concrete cases through it. The
table keeps each fault that was found, its fix, and the bench or test that now shows it. R1 to
R8 come from the first review of the plan, S1 and S2 from a second one, and L1 to L3 from a
review of the landed whole circuit, read from its netlists, its sign-off run and its waveforms.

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
