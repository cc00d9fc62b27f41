.subckt watlift5_bias vh vss tap1 tap2 tap3 tap4

* DIVIDER
* The narrowest width keeps each segment's own capacitance to substrate near 12 fF.
xr5 vh tap4 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kOhm, 1.5 MOhm in all, 6 uA at 9 V
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ equal to xr5, sets the ratio
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ equal to xr5, sets the ratio
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ equal to xr5, sets the ratio
xr1 tap1 vss vss sky130_fd_pr__res_high_po w=0.35 l=300 $ equal to xr5, sets the ratio

* SHUNT CAPACITANCE
* As in the 4 x VDD divider, each segment stacks a cap_mim_m3_2 over a cap_mim_m3_1, and a
* segment grows by the plate loads of the taps below it. In a rail ramp pg is low, so both
* coupler MIMs charge from tap2 through Rx in the same direction, 1.5 x C0 to ground, less the
* two Ca, whose far plates rise faster than tap2: 0.8 pF in all. The three segments above tap2
* therefore carry twice that more each.
xc5a vh tap4 sky130_fd_pr__cap_mim_m3_1 w=46.99 l=46.99 $ 4.45 pF, 3.25 pF plus 5 x the plate load and 0.8 pF
xc5b vh tap4 sky130_fd_pr__cap_mim_m3_2 w=46.99 l=46.99 $ stacked over xc5a
xc4a tap4 tap3 sky130_fd_pr__cap_mim_m3_1 w=46.14 l=46.14 $ 4.29 pF, 3.25 pF plus 3 x the plate load and 0.8 pF
xc4b tap4 tap3 sky130_fd_pr__cap_mim_m3_2 w=46.14 l=46.14 $ stacked over xc4a
xc3a tap3 tap2 sky130_fd_pr__cap_mim_m3_1 w=45.49 l=45.49 $ 4.17 pF, 3.25 pF plus 1.5 x the plate load and 0.8 pF
xc3b tap3 tap2 sky130_fd_pr__cap_mim_m3_2 w=45.49 l=45.49 $ stacked over xc3a
xc2a tap2 tap1 sky130_fd_pr__cap_mim_m3_1 w=40.41 l=40.41 $ 3.29 pF, 3.25 pF plus half the plate load
xc2b tap2 tap1 sky130_fd_pr__cap_mim_m3_2 w=40.41 l=40.41 $ stacked over xc2a
xc1a tap1 vss sky130_fd_pr__cap_mim_m3_1 w=40.16 l=40.16 $ 3.25 pF, as in the 4 x VDD divider
xc1b tap1 vss sky130_fd_pr__cap_mim_m3_2 w=40.16 l=40.16 $ stacked over xc1a

* ESTIMATED WIRE LOADS
* Bottom plate of the MIM above each tap, to substrate, until the block is drawn.
cw4 tap4 vss 80f $ estimated wire load
cw3 tap3 vss 80f $ estimated wire load
cw2 tap2 vss 80f $ estimated wire load
cw1 tap1 vss 80f $ estimated wire load

.ends watlift5_bias
