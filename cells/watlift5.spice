.subckt watlift5 in pg clk ready vdd vss vdd4 vh gate tap1 tap2 tap3 tap4 g2 g3 g4 g5 n1 n2 n3 n4 out
xseq clk pg in ready gated_n vdd vss sequencer

* OFF PATH BUFFER
* In the top, as at 4 x VDD, so that it is simulated from the kit's extracted layout. Its input
* comes through a resistor, because the NAND2 runs from VDD itself and overshoots a bounced VDD
* by about 50 mV, which took the buffer's input stage to 2.23 V. The buffer runs from the
* driver's filtered copy of VDD.
xrin gated_n gated_nf vss sky130_fd_pr__res_high_po w=0.35 l=10.7 $ 10 kOhm, about 0.1 ns with buf_16's input, cuts the overshoot
xbuf gated_nf vss vss vdd_buffer vdd_buffer drive_off sky130_fd_sc_hd__buf_16 $ buf_16, C0 of the off path and the on inverter

xdrv drive_off drive_on vdd vss vdd_buffer watlift5_driver
xcpl drive_on drive_off x_on x_off tap2 vss watlift5_coupler
xcore x_on x_off tap3 gate vdd4 vh vss watlift5_core
xbias vh vss tap1 tap2 tap3 tap4 watlift5_bias
xstack vdd4 vh vss gate n1 n2 n3 n4 out g2 g3 g4 g5 watlift5_stack
.ends watlift5
