.subckt watlift5_coupler drive_on drive_off x_on x_off tap2 vss

* FIRST COUPLING STAGE
* C0 holds x less the drive node, 2 x VDD less 0 or VDD at rest. Its bottom plate, about 2 %
* of C0 to substrate, faces the drive node, where the driver absorbs it.
xc0on x_on drive_on sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF, 3.5 x Ca, x follows 0.96 of the drive step
xc0off x_off drive_off sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ matched to the on side

* BIAS
xrxon x_on tap2 vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kOhm, Rx x (C0 + Ca) = 50 ns at tt
xrxoff x_off tap2 vss sky130_fd_pr__res_high_po w=0.35 l=59 $ matched to the on side

* ESTIMATED WIRE LOADS
cwon x_on vss 2f $ estimated wire load, C0 to Ca
cwoff x_off vss 2f $ estimated wire load, C0 to Ca
.ends watlift5_coupler
