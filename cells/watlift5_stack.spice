.subckt watlift5_stack vdd4 vh vss gate n1 n2 n3 n4 out g2 g3 g4 g5
* Every device sits between nodes that are at most VDD apart in both switch states, and no
* device reaches a divider tap. The NMOS p-wells sit in a deep n-well at VH, each on its
* device's body node.

* STATE
xbp gate_nb gate vh vh sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ about 60 ps into xb2's gate at tt
xbn gate_nb gate vdd4 vdd4 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ as xbp
xsp gate_n gate n1 n1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, so gate_n trails n1's rise
xsn gate_n gate vdd4 vdd4 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ about 50 ps fall, so the lifts start with P1's turn-off
xsc gate_n vdd4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds gate_n to n1's pace at turn-on

* N1 RESTORE
* With the switch off, xh1 ties n1 to VDD4, the level of tap4, so P1 holds VDD whatever the
* order in which the lower devices turn off. Its body is on VDD4 because n1 sits VDD above it
* while the switch is on. In a rail ramp n1 follows VDD4, so a VDD4 that trails VH shows up
* on P1's gate-drain.
xh1 vdd4 gate n1 vdd4 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles n1 within 50 ns of turn-off, little current at the edge itself

* G2
xa2n n1 gate g2 g2 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=8.7 pd=46.6 ps=69.9 $ lifts g2 and the ladder in about 0.2 ns at tt
xa2 g2 gate_n n1 n1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ last threshold of the lift, against the falling nodes at ff_hot
xb2 vdd4 gate_nb g2 g2 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ g2 to VDD4 within about 0.3 ns of turn-on

* G3
xb3 g2 n2 g3 g3 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ follows n2's rise within a threshold
xa3 n2 g2 g3 g3 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ carries g2's lift to g3
xa3f g3 gate_n n2 n2 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=8.7 pd=46.6 ps=69.9 $ takes g3 all the way to n2 at turn-off, against the falling nodes at ff_hot
xa3p g3 n3 n2 n2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps g3 on n2 with the switch off

* G4
* gate_n rests at VDD4, 2 x VDD above g4, so P4's domain has its own state node. s3 sits
* on n3 while the switch is on and is pulled to g4 once g3 has been lifted, never more than VDD
* from n3.
* g4 and g5 have no keeper gated by their own drain. Such a PMOS conducts whenever its device
* holds more than a threshold, which at turn-on held each gate on its source until the device
* above had finished. The NMOS from the source, gated by the gate above, is the keeper at rest.
xs3p s3 g3 n3 n3 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ holds s3 at n3 while the switch is on
xs3n s3 g3 g4 g4 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ takes s3 down to g4 once g3 is lifted
xb4 g3 n3 g4 g4 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ half of xb3, so g4 trails n3 further at turn-on
xa4 n3 g3 g4 g4 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum useful width, since g3 leads g4 by VDD at turn-on and it then ties g4 to n3
xa4f g4 s3 n3 n3 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ lifts g4 towards n3 at turn-off

* G5
xs4p s4 g4 n4 n4 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ as xs3p
xs4n s4 g4 g5 g5 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ as xs3n
xb5 g4 n4 g5 g5 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ half of xb4, so g5 trails n4 further at turn-on
xa5 n4 g4 g5 g5 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xa4
xa5f g5 s4 n4 n4 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ lifts g5 towards n4 at turn-off

* GATE LADDER
xk3 g2 g3 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, about twice P3's gate
xk4 g3 g4 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xk5 g4 g5 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* ESTIMATED WIRE LOADS
cwg2 g2 vss 20f $ estimated wire load, to P2's gate
cwg3 g3 vss 20f $ estimated wire load, to P3's gate
cwg4 g4 vss 20f $ estimated wire load, to P4's gate
cwg5 g5 vss 20f $ estimated wire load, to P5's gate
cwst gate_n vss 5f $ estimated wire load
cwsb gate_nb vss 5f $ estimated wire load
cws3 s3 vss 5f $ estimated wire load
cws4 s4 vss 5f $ estimated wire load
.ends watlift5_stack
