* cut-down core in the form that Magic extracts, for the netlist reader's tests
.subckt watlift_core drive_on drive_off tap2 gate vdd3 vh vss
X0 q qb vh vh sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X1 qn q vh vh sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X9 mid_off drive_off sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X10 qb mid_on sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X20 mid_on drive_on sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X25 q mid_off sky130_fd_pr__cap_mim_m3_1 l=5 w=6
X29 gate vh sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X21 mid_on tap2 vss sky130_fd_pr__res_high_po_0p35 l=207.95
Cw0 drive_off mid_off 6.04462e-15
Cw15 mid_off q 5.9f
Cw16 q mid_off 0.1f
Cw26 q qb 1.17935e-15
.ends watlift_core

.subckt watlift_driver gated_n drive_on drive_off vdd vss
xonp drive_on drive_off vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16 $ continued line
cwon drive_on vss 4f $ estimated wire load
.ends watlift_driver
