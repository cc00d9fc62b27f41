set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer

# MAP
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI
yosys opt_clean -purge
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__dfrtp_1

# CHECK
yosys check -assert
yosys stat -liberty $liberty
# dfflibmap picks dfrtp_1 as the smallest flop with an active-low clear. Assert the cell list so that another choice stops the build.
yosys select -assert-count 2 t:sky130_fd_sc_hd__dfrtp_1
yosys select -assert-count 1 t:sky130_fd_sc_hd__nand2_2
yosys select -assert-count 1 t:sky130_fd_sc_hd__conb_1
yosys select -assert-count 4 t:*

yosys write_verilog -noattr -noexpr -nohex -nodec build/sequencer/sequencer.v
