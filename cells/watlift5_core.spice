.subckt watlift5_core x_on x_off tap3 gate vdd4 vh vss
* Drawn in a deep n-well at VH, with the NMOS p-wells at VDD4. The well diodes stay out of
* the netlist, as Magic does not extract them.

* COUPLING PATHS
* The coupler's C0 sits in front of each path, so Ca and Cb are larger than in the 4 x VDD
* core to keep k near 0.77 once extracted. The schematic alone gives k of 0.84 to 0.88,
* because the drawn wiring on q, qb and the middle nodes is what brings it into range.
xcaon mid_on x_on sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 186 fF, k near 0.77 extracted with C0 of 0.66 pF
xcbon qb mid_on sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ equal to Ca, holds q less tap3 (VDD to 2 x VDD)
xcaoff mid_off x_off sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ matched to the on side
xcboff q mid_off sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ matched to the on side
xrmidon mid_on tap3 vss sky130_fd_pr__res_high_po w=0.35 l=134 $ 134 kOhm, Rmid x (Ca + Cb) = 50 ns at tt
xrmidoff mid_off tap3 vss sky130_fd_pr__res_high_po w=0.35 l=134 $ matched to the on side

* LATCH
* MP1 and MN2 are stronger than their partners, so the latch wakes up with q at VH.
* MP1 is a low-threshold device so that q follows VH early in a rail ramp, when Cb
* still drags it towards tap3.
xmp1 q qb vh vh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt length, strong side of the imbalance
xmp2 qb q vh vh sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak side, its gate charge on q kept small
xmn1 q qb vdd4 vdd4 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 130 uA at the 1.3 V coupled step (gm/ID table, tt)
xmn2 qb q vdd4 vdd4 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong side of the off-state imbalance, 1.7 x MN1

* OUTPUT BUFFER
xb1p qn q vh vh sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as in the 4 x VDD core, about 60 ps into the last stage at tt
xb1n qn q vdd4 vdd4 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the p width, lvt to pull qn down early in a ramp
xb2p gate qn vh vh sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as in the 4 x VDD core, 0.46 ns into the 0.5 pF switch gate at ss_cold
xb2n gate qn vdd4 vdd4 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half the p width

* DUMMY BUFFER INPUT
* A copy of the first buffer stage on qb, so q and qb take equal coupled steps.
xdbp qbn qb vh vh sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the first stage
xdbn qbn qb vdd4 vdd4 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the first stage

* GATE HOLD
* Ties the switch gate to VH while the buffer has too little supply to drive it in a ramp.
xcgate gate vh sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, as in the 4 x VDD core

* DECOUPLING
* VDD4 to VH only, which holds VDD. The rail current of the last stage returns here.
xcdec vh vdd4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF of MIM over the MOS part
xmdec vh vdd4 vh vh sky130_fd_pr__pfet_01v8 w=7 l=10 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 8 x 0.6 pF beneath the MIM

.ends watlift5_core
