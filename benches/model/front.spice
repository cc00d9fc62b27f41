* Watlift model: stage delays from the NAND2 to the switch gate, with ready held high
.include @HEADER@
.include @NETLIST@
.include @PROBE@

* SUPPLIES
vvdd vdd_src 0 {vdd}
vvdd3 vdd3_src 0 {vdd3}
vvh vh_src 0 {vh}
rvdd vdd_src vdd 1
rvdd3 vdd3_src vdd3 10
rvh vh_src vh 1
rvhl vh_src vh_load 1

* INPUTS
* One high pulse of 20 ns, 100 ps edges through 50 Ohm, as the sequencer's NAND2 sees them.
vin in_src 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
rin in_src in 50
vready ready_src 0 {vdd}
rready ready_src ready 50

* SIGNAL PATH
xnand in ready 0 0 vdd vdd gated_n sky130_fd_sc_hd__nand2_2
xbuf gated_n 0 0 vdd_buffer vdd_buffer drive_off sky130_fd_sc_hd__buf_8
xdrv drive_off drive_on vdd 0 vdd_buffer watlift_driver
xcore drive_on drive_off tap2 gate vdd3 vh 0 q qb mid_on mid_off qn watlift_core_probe
xbias vh 0 tap1 tap2 tap3 watlift_bias
xstack vdd3 vh 0 gate n1 n2 n3 out g2 g3 g4 watlift_stack
xload gate g2 g3 g4 vh_load out n1 n2 n3 load_switch
xrout out 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH

* HOLD
* Each latch node is tied to its off-state level through 1 H, a short for the operating point
* that passes some tens of nA in the run. Nodesets alone can let gmin stepping settle the
* latch either way.
lhold_q q hold_q 1
vhold_q hold_q 0 {vh}
lhold_qb qb hold_qb 1
vhold_qb hold_qb 0 {vdd3}
.nodeset v(q)={vh} v(qb)={vdd3} v(gate)={vh}

.control
save v(in) v(gated_n) v(drive_off) v(drive_on) v(q) v(qb) v(qn) v(gate)
tran 1p 40n 0 5p
write front.raw
.endc
.end
