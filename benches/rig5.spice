.subckt rig5 vdd_src vdd4_src vh_src vhl_src in_src pg_src clk_src

* SOURCE IMPEDANCES
rvdd vdd_src vdd 1
rvdd4 vdd4_src vdd4 10
rvh vh_src vh 1
rvhl vhl_src vh_load 1
rin in_src in 50
rpg pg_src pg 50
rclk clk_src clk 50

* LEVEL SHIFTER
xdut in pg clk ready vdd 0 vdd4 vh gate tap1 tap2 tap3 tap4 g2 g3 g4 g5 n1 n2 n3 n4 out watlift5

* LOADS
xload gate g2 g3 g4 g5 vh_load out n1 n2 n3 n4 load_switch5
xrout out 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH
xready ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1 $ the logic that reads ready
.ends rig5
