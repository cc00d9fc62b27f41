* Watlift model: switching points and output noise of each stage
.include @HEADER@
.include @NETLIST@
.include @PROBE@

* KLU breaks .noise in this ngspice, so the sparse solver is set here.
.option sparse

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd3 vdd3 0 {vdd3}
vvh vh 0 {vh}
vvhl vh_load 0 {vh}
xbias vh 0 tap1 tap2 tap3 watlift_bias

* NAND2
* Input A swept, B held high, loaded by the driver and the core.
vnand nand_in 0 dc @DC_NAND@ ac 1 @PWL_NAND@
xnand nand_in vdd 0 0 vdd vdd gated_nand sky130_fd_sc_hd__nand2_2
xbuf_nand gated_nand 0 0 vbuf_nand vbuf_nand off_nand sky130_fd_sc_hd__buf_8
xdrv_nand off_nand on_nand vdd 0 vbuf_nand watlift_driver
xcore_nand on_nand off_nand tap2 gate_nand vdd3 vh 0 q_nand qb_nand mid_on_nand mid_off_nand qn_nand watlift_core_probe

* BUFFER
vbuffer gated_buffer 0 dc @DC_BUFFER@ ac 1 @PWL_BUFFER@
xbuf_buffer gated_buffer 0 0 vbuf_buffer vbuf_buffer off_buffer sky130_fd_sc_hd__buf_8
xdrv_buffer off_buffer on_buffer vdd 0 vbuf_buffer watlift_driver
xcore_buffer on_buffer off_buffer tap2 gate_buffer vdd3 vh 0 q_buffer qb_buffer mid_on_buffer mid_off_buffer qn_buffer watlift_core_probe

* LATCH, OUTPUT STAGES
* Each stage's input is forced through a probe port, and the drive pins are held by
* noiseless sources, so no noise of an earlier stage is counted twice.
vlatch qb_latch 0 dc @DC_LATCH@ ac 1 @PWL_LATCH@
vout1 q_out1 0 dc @DC_OUT1@ ac 1 @PWL_OUT1@
vout2 qn_out2 0 dc @DC_OUT2@ ac 1 @PWL_OUT2@
vdon don 0 0
vdoff doff 0 {vdd}
xcore_latch don doff tap2 gate_latch vdd3 vh 0 q_latch qb_latch mid_on_latch mid_off_latch qn_latch watlift_core_probe
xcore_out1 don doff tap2 gate_out1 vdd3 vh 0 q_out1 qb_out1 mid_on_out1 mid_off_out1 qn_out1 watlift_core_probe
xcore_out2 don doff tap2 gate_out2 vdd3 vh 0 q_out2 qb_out2 mid_on_out2 mid_off_out2 qn_out2 watlift_core_probe
xstack_out2 vdd3 vh 0 gate_out2 n1_out2 n2_out2 n3_out2 out_out2 g2_out2 g3_out2 g4_out2 watlift_stack
xload_out2 gate_out2 g2_out2 g3_out2 g4_out2 vh_load out_out2 n1_out2 n2_out2 n3_out2 load_switch
xrout_out2 out_out2 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH

* POLY RESISTOR CHECK
* An Rmid-sized res_high_po alone, whose noise must be 4kTR.
ipoly 0 poly dc 0 ac 1
xpoly poly 0 0 sky130_fd_pr__res_high_po w=0.35 l=208

* HOLD
* Latches that no source sets are tied to the off state through 1 H, a short at DC and an
* open in the noise band.
vhold_high hold_high 0 {vh}
vhold_low hold_low 0 {vdd3}
lhold_nand_q q_nand hold_high 1
lhold_nand_qb qb_nand hold_low 1
lhold_buffer_q q_buffer hold_high 1
lhold_buffer_qb qb_buffer hold_low 1
lhold_out2_q q_out2 hold_high 1
lhold_out2_qb qb_out2 hold_low 1

* The switching points are found from slow ramps in a transient run of this deck, because
* every point of a DC sweep at ff_cold needed gmin stepping and the sweeps took minutes.
.control
set numdgt=15
@ANALYSES@
.endc
.end
