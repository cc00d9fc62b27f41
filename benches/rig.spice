.subckt rig vdd_src vdd3_src vh_src vhl_src in_src pg_src clk_src load_current=5e-3 load_width=5.73

* SOURCE IMPEDANCES
rvdd vdd_src vdd 1
rvdd3 vdd3_src vdd3 10
rvh vh_src vh 1
rvhl vhl_src vh_load 1
rin in_src in 50
rpg pg_src pg 50
rclk clk_src clk 50

* LEVEL SHIFTER
xdut in pg clk ready vdd 0 vdd3 vh gate tap1 tap2 tap3 g2 g3 g4 n1 n2 n3 out watlift

* LOADS
xload gate g2 g3 g4 vh_load out n1 n2 n3 load_switch
xrout out 0 0 sky130_fd_pr__res_high_po w={load_width} l={vh/load_current/325*(load_width-0.03)-0.25} $ draws load_current at VH
xready ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1 $ the logic that reads ready
.ends rig
