.subckt watlift_core drive_on drive_off tap2 gate vdd3 vh vss
* Drawn in a deep n-well at VH, with the NMOS p-wells at VDD3. The well diodes stay out of
* the netlist, as Magic does not extract them.

* COUPLING PATHS
* Two MIMs in series hold at most 2 x VDD each. Ca's bottom plate faces the driver and
* Cb's the middle node, so the latch nodes see only top plates.
xcaon mid_on drive_on sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 120 fF, k near 0.7 with Cq near 15 fF
xcbon qb mid_on sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ equal to Ca so each holds half of 3 x VDD
xcaoff mid_off drive_off sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ matched to the on side
xcboff q mid_off sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ matched to the on side
xrmidon mid_on tap2 vss sky130_fd_pr__res_high_po w=0.35 l=208 $ 210 kOhm, Rmid x (Ca + Cb) = 50 ns at tt
xrmidoff mid_off tap2 vss sky130_fd_pr__res_high_po w=0.35 l=208 $ matched to the on side

* LATCH
* MP1 and MN2 are stronger than their partners, so the latch wakes up with q at VH.
* MP1 is a low-threshold device so that q follows VH early in a rail ramp, when Cb
* still drags it towards tap2.
xmp1 q qb vh vh sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt length, strong side of the imbalance
xmp2 qb q vh vh sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak side, its gate charge on q kept small
xmn1 q qb vdd3 vdd3 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 130 uA at the 1.3 V coupled step (gm/ID table, tt), q slews 0.5 V in about 60 ps
xmn2 qb q vdd3 vdd3 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong side of the off-state imbalance, 1.7 x MN1

* OUTPUT BUFFER
xb1p qn q vh vh sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 60 ps into the last stage's 30 fF at tt (inverter table)
xb1n qn q vdd3 vdd3 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the p width, lvt to pull qn down early in a ramp
xb2p gate qn vh vh sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ Wn 8 row: 98 and 131 ps into 300 fF at tt (inverter table), switch gate 0.27 pF
xb2n gate qn vdd3 vdd3 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half the p width

* DUMMY BUFFER INPUT
* A copy of the first buffer stage on qb, so q and qb take equal coupled steps.
xdbp qbn qb vh vh sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the first stage
xdbn qbn qb vdd3 vdd3 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the first stage

* GATE HOLD
* Ties the switch gate to VH while the buffer has too little supply to drive it in a ramp.
xcgate gate vh sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, gate within 0.12 V of VH in a 1 us ramp at ss_cold

* DECOUPLING
* VDD3 to VH only, which holds VDD. The rail current of the last stage returns here.
xcdec vh vdd3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF of MIM over the MOS part
xmdec vh vdd3 vh vh sky130_fd_pr__pfet_01v8 w=7 l=10 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 8 x 0.6 pF beneath the MIM

.ends watlift_core
