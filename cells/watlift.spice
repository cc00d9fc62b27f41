.subckt watlift in pg clk ready vdd vss vdd3 vh gate tap1 tap2 tap3
xseq clk pg in ready gated_n vdd vss sequencer
xdrv gated_n drive_on drive_off vdd vss watlift_driver
xcore drive_on drive_off tap2 gate vdd3 vh vss watlift_core
xbias vh vss tap1 tap2 tap3 watlift_bias
.ends watlift
