.subckt watlift_driver gated_n drive_on drive_off vdd vss

* OFF PATH
* The kit buffer drives Ca of the off path itself. Below about 0.6 V of VDD its hvt pull-up
* is weak, and an inverter fed from a MIM-loaded node then inverted the ramp's drag on that
* node and kicked the latch on. Both drive nodes are now fed from nodes that no MIM drags.
xbuf gated_n vss vss vdd vdd drive_off sky130_fd_sc_hd__buf_8 $ buf_8, about 60 ps edge into Ca and the on inverter

* ON PATH
xonp drive_on drive_off vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2x n width, about 60 ps into 80 fF at tt (inverter table), near buf_8's edge
xonn drive_on drive_off vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down near buf_8's 5.2 um of n width

* ESTIMATED WIRE LOADS
cwon drive_on vss 4f $ estimated wire load, inverter to Ca
cwoff drive_off vss 4f $ estimated wire load, buffer to Ca
.ends watlift_driver
