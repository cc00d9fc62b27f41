.subckt watlift5_driver drive_off drive_on vdd vss vdd_buffer

* LOCAL SUPPLIES
* The off-path kit buffer (at the top level, on vdd_buffer) and the on inverter run from
* RC-filtered copies of VDD. Under a 200 mV VDD bounce their outputs would otherwise sit at
* VDD, 2.18 V at the fast corners, and an edge's kick would carry them past 2.2 V.
xrbuffer vdd vdd_buffer vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ 1.1 kOhm, 4 ns with its decap
xdbuffer vss vdd_buffer vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.8 pF, an edge into C0 droops it by about 40 mV at ss_cold
xrlocal vdd vdd_local vss sky130_fd_pr__res_high_po w=1.41 l=3.1 $ as xrbuffer, for the on inverter alone
xdlocal vss vdd_local vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xdbuffer

* ON PATH
* drive_off comes from the kit buffer at the top level, which drives the off path's C0
* itself. The inverter is fed from drive_off, a node that no MIM drags in a ramp.
xonp drive_on drive_off vdd_local vdd_local sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ 3 x the 4 x VDD inverter, drive_on within 0.07 ns of buf_16's edge at ss_cold
xonn drive_on drive_off vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ half the p width

* ESTIMATED WIRE LOADS
cwon drive_on vss 4f $ estimated wire load, inverter to C0
cwoff drive_off vss 4f $ estimated wire load, buffer to C0
.ends watlift5_driver
