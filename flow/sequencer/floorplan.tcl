# REGISTER NAMES
# Name each flop after its output, as the stress reports of the benches name devices by instance.
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match sky130_fd_sc_hd__df* [[$inst getMaster] getName]]} {
    $inst rename [[[$inst findITerm Q] getNet] getName]_reg
  }
}

# INPUT GATE
# Connect the gate's supplies first, because global_connect skips an instance once it is marked.
add_global_connection -net VDD -inst_pattern {^input_gate$} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {^input_gate$} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_dont_touch [get_cells input_gate]
set_dont_touch [get_nets {in ready gated_n}]
