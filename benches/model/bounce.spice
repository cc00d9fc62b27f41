* Watlift model: latch-node and gate disturbance under VDD bounce, both output states, ready held high
.include @HEADER@
.include @NETLIST@
.include @PROBE@

.param bounce=@AMPLITUDE@ edge=@EDGE@

* SUPPLIES
* A bounce of +bounce at 5 ns and of -bounce at 25 ns, each with a flat top twice its edge.
vvdd vdd_src 0 pwl(0 {vdd} 5n {vdd} {5n+edge} {vdd+bounce} {5n+3*edge} {vdd+bounce} {5n+4*edge} {vdd}
+ 25n {vdd} {25n+edge} {vdd-bounce} {25n+3*edge} {vdd-bounce} {25n+4*edge} {vdd})
vvdd3 vdd3_src 0 {vdd3}
vvh vh_src 0 {vh}
rvdd3 vdd3_src vdd3 10
rvh vh_src vh 1
rvhl vh_src vh_load 1

* OFF STATE
rvdd_f vdd_src vdd_f 1
vin_f in_src_f 0 0
rin_f in_src_f in_f 50
xnand_f in_f vdd_f 0 0 vdd_f vdd_f gated_f sky130_fd_sc_hd__nand2_2
xbuf_f gated_f 0 0 vbuf_f vbuf_f off_f sky130_fd_sc_hd__buf_8
xdrv_f off_f on_f vdd_f 0 vbuf_f watlift_driver
xcore_f on_f off_f tap2_f gate_f vdd3 vh 0 q_f qb_f mid_on_f mid_off_f qn_f watlift_core_probe
xbias_f vh 0 tap1_f tap2_f tap3_f watlift_bias
xstack_f vdd3 vh 0 gate_f n1_f n2_f n3_f out_f g2_f g3_f g4_f watlift_stack
xload_f gate_f g2_f g3_f g4_f vh_load out_f n1_f n2_f n3_f load_switch
xrout_f out_f 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH

* ON STATE
* The input comes from its own source and only ready, from the flops, sees the bounce.
rvdd_n vdd_src vdd_n 1
vin_n in_src_n 0 {vdd}
rin_n in_src_n in_n 50
xnand_n in_n vdd_n 0 0 vdd_n vdd_n gated_n sky130_fd_sc_hd__nand2_2
xbuf_n gated_n 0 0 vbuf_n vbuf_n off_n sky130_fd_sc_hd__buf_8
xdrv_n off_n on_n vdd_n 0 vbuf_n watlift_driver
xcore_n on_n off_n tap2_n gate_n vdd3 vh 0 q_n qb_n mid_on_n mid_off_n qn_n watlift_core_probe
xbias_n vh 0 tap1_n tap2_n tap3_n watlift_bias
xstack_n vdd3 vh 0 gate_n n1_n n2_n n3_n out_n g2_n g3_n g4_n watlift_stack
xload_n gate_n g2_n g3_n g4_n vh_load out_n n1_n n2_n n3_n load_switch
xrout_n out_n 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH

* HOLD
* Each latch node is tied to its held level through 1 H, a short for the operating point
* that passes some tens of nA in the run.
lhold_fq q_f hold_fq 1
vhold_fq hold_fq 0 {vh}
lhold_fqb qb_f hold_fqb 1
vhold_fqb hold_fqb 0 {vdd3}
lhold_nq q_n hold_nq 1
vhold_nq hold_nq 0 {vdd3}
lhold_nqb qb_n hold_nqb 1
vhold_nqb hold_nqb 0 {vh}
.nodeset v(q_f)={vh} v(qb_f)={vdd3} v(gate_f)={vh} v(q_n)={vdd3} v(qb_n)={vh} v(gate_n)={vdd3}

.control
save v(q_f) v(qb_f) v(gate_f) v(q_n) v(qb_n) v(gate_n)
tran 1p 45n 0 5p
write bounce.raw
.endc
.end
