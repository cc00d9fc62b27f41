set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl build/sequencer/sequencer.cdl
