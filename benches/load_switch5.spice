.subckt load_switch5 gate g2 g3 g4 g5 vh_load out n1 n2 n3 n4

* STACK
* Fingers are 5 um, with the drains inside and a source strip at each end. Every device gets
* VDD of gate drive when on, and five drops now add up, so each device is 10 % wider than the
* 4 x VDD switch's to keep the sum near 0.35 V at 5 mA at ss_cold.
xp1 n1 gate vh_load vh_load sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=88
+ ad=63.8 as=66.12 pd=465.52 ps=482.44 $ about 0.07 V at 5 mA at ss_cold, gate near 0.5 pF on the core's buffer
xp2 n2 g2 n1 n1 sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=88
+ ad=63.8 as=66.12 pd=465.52 ps=482.44 $ sized as P1, its gate charge from the stack bias
xp3 n3 g3 n2 n2 sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=88
+ ad=63.8 as=66.12 pd=465.52 ps=482.44 $ sized as P1
xp4 n4 g4 n3 n3 sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=88
+ ad=63.8 as=66.12 pd=465.52 ps=482.44 $ sized as P1
xp5 out g5 n4 n4 sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=88
+ ad=63.8 as=66.12 pd=465.52 ps=482.44 $ sized as P1

* EQUALISING CAPACITORS
* One across each device, so the inner nodes move together at a fast edge and land at the
* taps when the switch turns off. Each holds VDD when off.
xc1 vh_load n1 sky130_fd_pr__cap_mim_m3_1 w=66.3 l=66.3 $ 8.8 pF, the stack sinks the load current until every device is off
xc2 n1 n2 sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7 $ 6.2 pF, P2 and P3 turn off before P4 and P5 and would otherwise take more
xc3 n2 n3 sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7 $ 6.2 pF, as xc2
xc4 n3 n4 sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ 6 pF
xc5 n4 out sky130_fd_pr__cap_mim_m3_1 w=59.2 l=59.2 $ 7 pF, out follows n4 last at turn-on

* BALANCING RESISTORS
* Each body sits on the resistor's lower end, because the subcircuit has no ground port.
xr1 vh_load n1 n1 sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, holds n1 at tap4 when off
xr2 n1 n2 n2 sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to xr1, n2 at tap3
xr3 n2 n3 n3 sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to xr1, n3 at tap2
xr4 n3 n4 n4 sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to xr1, n4 at tap1
xr5 n4 out out sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to xr1

.ends load_switch5
