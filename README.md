# Watlift

Watlift is a high-side level shifter for SKY130 (sky130A). It takes a 1.8 V logic input to the gate of the top device of a stacked PMOS output switch, which swings between VDD3 (3 x VDD) and VH (4 x VDD), and it uses 1.8 V devices only. Each input edge crosses the 3 x VDD gap through two MIM capacitors in series into a cross-coupled latch that sits in a deep n-well at VH. The latch holds its state statically and wakes up off, with the switch gate at VH. A small sequencer keeps the input gated until power-good has been synchronised to a 1 MHz clock.

```
  VDD domain                                 :  VDD3 to VH domain, deep n-well at VH
                                             :
  in ────────┐                               :     Ca        Cb
  pg ──┐     NAND2 ── buf_8 ─────────── drive_off ─||── mid ──||── q ───┐
  clk ─┴ sync┘ (hd)     (hd) └─ inverter ─ drive_on ─||── mid ──||── qb ──┴ latch ── buffer ── gate ──> switch P1
       └── ready                             :           │                      (2 inverters)
                                             :         Rmid to tap2
  VH ── compensated res_high_po and MIM divider ── tap3 (3/4 VH), tap2 (1/2 VH), tap1 (1/4 VH) ──> switch P2 to P4
```

The drawn core, from `make layout-png` (61.3 um x 82.4 um):

![Core layout](doc/core_layout.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| Top | `cells/watlift.spice` | in pg clk ready vdd vss vdd3 vh gate tap1 tap2 tap3 |
| Sequencer | `rtl/sequencer.sv`, built to `build/sequencer.spice` | clk pg in ready gated_n vdd vss |
| Driver | `cells/watlift_driver.spice` | gated_n drive_on drive_off vdd vss |
| Core | `cells/watlift_core.spice`, drawn by `layout/watlift_core.tcl` | drive_on drive_off tap2 gate vdd3 vh vss |
| Bias | `cells/watlift_bias.spice` | vh vss tap1 tap2 tap3 |
| Load (benches only) | `benches/load_switch.spice` | gate tap1 tap2 tap3 vh_load out |

The sequencer is two sky130_fd_sc_hd flops cleared while pg is low and one NAND2 kit cell, so exactly one gate stands between `in` and the driver. `ready` rises at the second clock edge after pg. The driver's buf_8 drives the off path's MIM itself and one inverter makes drive_on from it. The core holds per side two cap_mim_m3_1 in series (so none holds more than 2 x VDD), their middle node held at tap2 through Rmid (Rmid x (Ca + Cb) = 50 ns), the latch with its off-state imbalance, a dummy first buffer stage on qb, the two-inverter output buffer, a 0.2 pF MIM that holds the switch gate to VH during a rail ramp, and VDD3 to VH decoupling. The divider is four equal res_high_po segments (1.2 MOhm) shunted by stacked MIMs, compensated for the plate load of each tap. The first-cut sizes cite the gm/ID and inverter tables in `doc/sizing_tables.rst`, which `make tables` writes from ngspice sweeps.

Users must place balancing resistors of about 1 MOhm across each device of the stacked switch, as the load model does, so that its inner nodes sit at the tap voltages while it is off.

## Core layout

The core is drawn by one Magic script on the kit's device generators (`make layout`, which writes `build/layout/watlift_core.gds`), and measures 61.3 um x 82.4 um (5050 um2). The latch, the dummy first stage and the output buffer sit in one deep n-well at VH, ringed by n-well at VH, with the NMOS devices in the isolated p-well, which their own guard rings tie to VDD3. The two coupling paths and their Rmid resistors are mirror images on either side of the latch, the latch pairs and the dummy and first stages are mirrored about the centre, and the decoupling MIM covers the eight MOS capacitors below. The Rmid resistors sit on the substrate, whose only tap is vss. Every bench of the sign-off run simulates the extracted core (capacitance only), and `signoff/watlift_core.toml` checks the drawn core alone with DRC, LVS and its own coupling rows.

## Results

All figures come from the sign-off run of 2026-12-20 (`signoff run signoff/watlift.toml`, the command that CI runs), on the schematic: the core is not drawn yet, so no figure is extracted and none comes from a model. Each row is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless it names one.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| function_typical, function (bit errors) | 0 | 0 of 50 bits | 0 at every corner | met |
| delay_rise | 1.5 ns, extracted | 0.47 ns | 0.76 ns (ss_cold) | met on the schematic, extraction pending |
| delay_fall | 1.5 ns, extracted | 0.52 ns | 0.84 ns (ss_cold) | met on the schematic, extraction pending |
| distortion | 0.5 ns, extracted | 0.050 ns | 0.083 ns (ss_cold) | met on the schematic, extraction pending |
| distortion_mismatch (30 samples, tt) | 0.5 ns | | 0.060 ns | met on the schematic, extraction pending |
| stress_switching_peak | 2.2 V | 2.04 V | 2.31 V (ff_cold) | missed in the sequencer's kit flops |
| stress_switching_steady (margin) | 0 V | -0.10 V | -0.21 V (ff_cold) | missed in the sequencer's kit flops |
| stress_ramp_1us_peak, stress_ramp_10us_peak | 2.2 V | 2.04 V | 2.31 V (ff_cold) | missed in the sequencer's kit flops |
| stress_ramp_1us_steady, stress_ramp_10us_steady | 0 V | -0.12 V | -0.21 V (ff_cold) | missed in the sequencer's kit flops |
| ramp_1us_gate | 0.3 V | 0.084 V | 0.119 V (ss_cold) | met |
| ramp_10us_gate | 0.3 V | 0.064 V | 0.101 V (ss_cold) | met |
| startup_mismatch (20 samples, tt) | 0.3 V | | 0.088 V | met |
| release_low and release_high, both ramps | 4 us | 1.30 us | 1.30 us | met |
| bounce_disturbance | 0.3 V | 0.01 mV | 0.02 mV (ff_hot) | met, stretch met |
| slew_disturbance | 0.3 V | 0.8 mV | 1.0 mV (ss_cold) | met, stretch met |
| false_toggles | 0 | 0 | 0 | met |
| vh_current (tt only) | 25 uA | 7.5 uA | | met |
| model_delay | 20 % | | | model not built |
| logic_bench, flow rows | | | | sequencer bench and flow not built |
| delay stretch rows | 0.6 ns | 0.52 ns | 0.84 ns (ss_cold) | missed (stretch) |

Project rows and figures with no row, from the same run:

| Figure | Limit | tt | Worst |
|---|---|---|---|
| disturb_stress_peak (input edges during a +200 mV bounce) | 2.2 V | 2.11 V | 2.39 V (ff_cold), missed in kit cells |
| coupling_q and coupling_qb (.ac, latch held) | 0.65 to 0.85 | 0.80 and 0.76 | 0.74 to 0.81 over corners, met |
| Stress of the stack devices (latch, buffer, switch P1 and P2), edges | none | 1.87 V | 2.07 V (ff_hot) |
| Steady margin of the stack devices, edges | none | +0.10 V | +0.079 V (ff_hot) |
| Stress of the stack devices, disturb | none | 1.92 V | 2.11 V (ff_hot) |
| load_stress_peak_v (P2 drain-source, P3, P4) | none | 5.03 V | 5.65 V (ff_cold) |
| Largest MIM voltage | 5.0 V (kit) | 3.79 V | 4.20 V (ff_hot) |
| tap3 kick at a switch edge | 0.2 V (plan) | 0.12 V | 0.17 V (ff_hot) |

The stress rows miss only in the kit's flops and buffer of the VDD domain. A node inside the kit's dfrtp_1 floats above VDD for half a clock period after the flop changes state at release. The Design failures notes (section Sequencer flops over the stress limits) give the analysis and the attempts. The load's P2 drain-source, P3 and P4 exceed 2.2 V because the specification fixes the switch's middle gates at divider taps. Adaptive middle-device bias, the 5 x VDD follow-on, is the fix. Every row that is not met stands in `signoff/pending` with its reason.

A whole sign-off run took 4 minutes of wall time on 8 cores.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in the pending list, and the design is then not signed off. It also needs ngspice, Yosys, OpenROAD, Magic, Netgen and the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest (matplotlib for the plot), and KLayout's Python module for the layout picture.

## Commands

Run the main job, the typical function and edges benches with a plot of one input pulse in `build/main/edges_tt.png` (it exits non-zero while a row misses at tt, after plotting):

```
make main
```

Draw the core into `build/layout/watlift_core.gds`, and render `doc/core_layout.png` from it:

```
make layout
make layout-png
```

Run the tests (pytest, the sequencer, tables and layout builds, and the whole sign-off run of both configurations), as CI does:

```
make check
```

Two studies run outside CI and write their notes under `doc/`. `make crossings` runs function, edges, ramp_1us, disturb and coupling at the ten corner crossings that the specification's ranges allow beyond the sign-off corners (`doc/crossings.rst`), and exits non-zero while a row misses there. `make flop-study` runs single kit flops at ff_cold and tt (`doc/flop_study.rst`).

The plot below is one input pulse of the tt edges run of `make main`, with the extracted core, written by `python3 -m watlift.plot`.

![Edges at tt](doc/edges_tt.png)
