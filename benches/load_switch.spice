.subckt load_switch gate tap1 tap2 tap3 vh_load out

* STACK
* Fingers are 5 um, with the drains inside and a source strip at each end.
xp1 n1 gate vh_load vh_load sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=50
+ ad=36.25 as=37.7 pd=264.5 ps=275.08 $ VSG = VDD, 0.08 V at 5 mA at ss_cold, gate near 0.27 pF
xp2 n2 tap3 n1 n1 sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=50
+ ad=36.25 as=37.7 pd=264.5 ps=275.08 $ VSG = VDD less P1's drop, sized as P1
xp3 n3 tap2 n2 n2 sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28 $ 0.09 V at 5 mA, narrower than P1 to cut the charge it moves through tap2
xp4 out tap1 n3 n3 sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28 $ 0.11 V at 5 mA, sized as P3 for the same reason at tap1

* BALANCING RESISTORS
* Each body sits on the resistor's lower end, because the subcircuit has no ground port.
xr1 vh_load n1 n1 sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, holds n1 at tap3 when off
xr2 n1 n2 n2 sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to xr1, n2 at tap2
xr3 n2 n3 n3 sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to xr1, n3 at tap1
xr4 n3 out out sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to xr1

.ends load_switch
