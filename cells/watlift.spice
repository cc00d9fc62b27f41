.subckt watlift in pg clk ready vdd vss vdd3 vh gate tap1 tap2 tap3 g2 g3 g4 n1 n2 n3 out
xseq clk pg in ready gated_n vdd vss sequencer

* OFF PATH BUFFER
* The kit buffer is placed here, not in the driver block, so that it is simulated from the kit's
* extracted layout like the sequencer's cells. Inside a schematic block it would be the kit's
* plain SPICE, which has no junctions.
xbuf gated_n vss vss vdd_buffer vdd_buffer drive_off sky130_fd_sc_hd__buf_8 $ buf_8, about 60 ps edge into Ca and the on inverter

xdrv drive_off drive_on vdd vss vdd_buffer watlift_driver
xcore drive_on drive_off tap2 gate vdd3 vh vss watlift_core
xbias vh vss tap1 tap2 tap3 watlift_bias
xstack vdd3 vh vss gate n1 n2 n3 out g2 g3 g4 watlift_stack
.ends watlift
