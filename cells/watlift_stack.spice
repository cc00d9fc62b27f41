.subckt watlift_stack vdd3 vh vss gate n1 n2 n3 out g2 g3 g4
* Every device sits between nodes that are at most VDD apart in both switch states, and no
* device reaches a divider tap. The NMOS p-wells sit in a deep n-well at VH, each tied to
* its source but xh1's. With the switch off each gate is tied to its own source, n1 is held at
* VDD3, and the equalising MIMs of the switch place the lower inner nodes at the taps.

* STATE
* gate_nb is the switch state, VDD3 off and VH on. gate_n is the same state with its pull-up
* supplied from n1, so it never runs ahead of the switch nodes at turn-on. It drives the
* devices whose other side sits on g3, which lags n1 by up to a volt while the stack rises.
xbp gate_nb gate vh vh sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ about 60 ps into xb2's gate at tt
xbn gate_nb gate vdd3 vdd3 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ as xbp
xsp gate_n gate n1 n1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, so gate_n trails n1's 0.3 ns rise
xsn gate_n gate vdd3 vdd3 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ about 50 ps fall, so the lifts start with P1's turn-off

* N1 RESTORE
* With the switch off, xh1 ties n1 to VDD3, the level of tap3, so P1 holds VDD however far out
* has risen before the turn-off and however slowly it falls. Its body is on VDD3 because n1 sits
* VDD above it while the switch is on.
xh1 vdd3 gate n1 vdd3 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as at 5 x VDD, n1 back within about 50 ns of turn-off

* G2
* Turning off, xa2n lifts g2 from the switch gate itself, a threshold short of n1, and xa2
* finishes the lift once gate_n has fallen. Turning on, xb2 pulls g2 to VDD3.
xa2n n1 gate g2 g2 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=8.7 pd=46.6 ps=69.9 $ lifts 0.6 pF of gate and ladder in about 0.2 ns at tt
xa2 g2 gate_n n1 n1 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ last threshold of the lift
xb2 vdd3 gate_nb g2 g2 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ g2 to VDD3 within about 0.3 ns of turn-on

* G3 AND G4
* Each gate is passed VDD3 from the gate above by an NMOS whose gate is its own source, so
* it can fall only as its source rises. Turning off, an NMOS from its source, gated by the
* gate above, and a PMOS gated by its own drain tie it back to its source. g3 also has a
* PMOS gated by gate_n, because a chain of NMOS lifts alone would leave P4 a threshold on.
xb3 g2 n2 g3 g3 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ follows n2's rise within a threshold
xa3 n2 g2 g3 g3 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ carries g2's lift to g3
xa3f g3 gate_n n2 n2 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ takes g3 all the way to n2 at turn-off
xa3p g3 n3 n2 n2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps g3 on n2 with the switch off
xb4 g3 n3 g4 g4 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ as xb3
xa4 n3 g3 g4 g4 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ carries g3's lift to g4
xa4p g4 out n3 n3 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xa3p

* GATE LADDER
* Carries the lift down the stack faster than the NMOS chain. Each MIM holds at most VDD.
xk3 g2 g3 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, about twice P3's gate
xk4 g3 g4 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* ESTIMATED WIRE LOADS
cwg2 g2 vss 20f $ estimated wire load, to P2's gate
cwg3 g3 vss 20f $ estimated wire load, to P3's gate
cwg4 g4 vss 20f $ estimated wire load, to P4's gate
cwst gate_n vss 5f $ estimated wire load
cwsb gate_nb vss 5f $ estimated wire load
.ends watlift_stack
