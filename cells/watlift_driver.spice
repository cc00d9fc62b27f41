.subckt watlift_driver drive_off drive_on vdd vss vdd_buffer

* LOCAL SUPPLIES
* The kit buffer (at the top level, on vdd_buffer) and the on inverter run from RC-filtered
* copies of VDD. Under a 200 mV VDD bounce their outputs would otherwise sit at VDD, 2.18 V at
* the fast corners, and an edge's kick would carry them past 2.2 V. Each filter is long against
* the 1 ns bounce and short against a rail ramp.
xrbuffer vdd vdd_buffer vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ 1.1 kOhm, 4 ns with its decap
xdbuffer vss vdd_buffer vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.8 pF, an edge into Ca droops it by about 15 mV
xrlocal vdd vdd_local vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ as xrbuffer, for the on inverter alone
xdlocal vss vdd_local vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xdbuffer

* ON PATH
* drive_off comes from the kit buffer at the top level, which drives Ca of the off path itself.
* Below about 0.6 V of VDD its hvt pull-up is weak, and an inverter fed from a MIM-loaded node
* then inverted the ramp's drag on that node and kicked the latch on. Both drive nodes are
* therefore fed from nodes that no MIM drags.
xonp drive_on drive_off vdd_local vdd_local sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2x n width, about 60 ps into 80 fF at tt (inverter table), near buf_8's edge
xonn drive_on drive_off vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ pull-down near buf_8's 5.2 um of n width

* ESTIMATED WIRE LOADS
cwon drive_on vss 4f $ estimated wire load, inverter to Ca
cwoff drive_off vss 4f $ estimated wire load, buffer to Ca
.ends watlift_driver
