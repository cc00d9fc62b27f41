* coupling paths in the schematic's form, with comments and a multiplier
.subckt watlift_core drive_on drive_off tap2 gate vdd3 vh vss
xcaon mid_on drive_on sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 120 fF
xcbon qb mid_on sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2 $ two in parallel
xcaoff mid_off drive_off sky130_fd_pr__cap_mim_m3_1 w = 7.6 l = 7.6
xcboff q mid_off sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.ends watlift_core
