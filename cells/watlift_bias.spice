.subckt watlift_bias vh vss tap1 tap2 tap3

* DIVIDER
* The narrowest width keeps each segment's own capacitance to substrate near 12 fF.
xr4 vh tap3 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kOhm, 1.2 MOhm in all, 6 uA at 7.2 V
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ equal to xr4, sets the ratio
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ equal to xr4, sets the ratio
xr1 tap1 vss vss sky130_fd_pr__res_high_po w=0.35 l=300 $ equal to xr4, sets the ratio

* SHUNT CAPACITANCE
* MIMs only, because a MOS capacitor across a segment takes every tap kick of the switch on
* top of VDD. Each segment stacks a cap_mim_m3_2 over a cap_mim_m3_1 of the same size. The
* MIMs of the upper segments grow by one, three and six times the bottom-plate load of a
* tap, so the taps keep the resistive ratio through fast edges and ramps. The bottom plate
* (c1) faces the lower tap.
xc4a vh tap3 sky130_fd_pr__cap_mim_m3_1 w=41.62 l=41.62 $ 3.49 pF, 3.25 pF plus 3 x the plate load
xc4b vh tap3 sky130_fd_pr__cap_mim_m3_2 w=41.62 l=41.62 $ stacked over xc4a
xc3a tap3 tap2 sky130_fd_pr__cap_mim_m3_1 w=40.9 l=40.9 $ 3.37 pF, 3.25 pF plus 1.5 x the plate load
xc3b tap3 tap2 sky130_fd_pr__cap_mim_m3_2 w=40.9 l=40.9 $ stacked over xc3a
xc2a tap2 tap1 sky130_fd_pr__cap_mim_m3_1 w=40.41 l=40.41 $ 3.29 pF, 3.25 pF plus half the plate load
xc2b tap2 tap1 sky130_fd_pr__cap_mim_m3_2 w=40.41 l=40.41 $ stacked over xc2a
xc1a tap1 vss sky130_fd_pr__cap_mim_m3_1 w=40.16 l=40.16 $ 3.25 pF, 6.5 pF a segment keeps tap3's kick near 0.15 V
xc1b tap1 vss sky130_fd_pr__cap_mim_m3_2 w=40.16 l=40.16 $ stacked over xc1a

* ESTIMATED WIRE LOADS
* Bottom plate of the MIM above each tap, to substrate, until the block is drawn.
cw3 tap3 vss 80f $ estimated wire load
cw2 tap2 vss 80f $ estimated wire load
cw1 tap1 vss 80f $ estimated wire load

.ends watlift_bias
