* Watlift 5 x VDD stack: stack bias, divider and switch with its 5 mA load, the switch gate from a source
.include benches/load_switch5.spice

* SUPPLIES
* VDD4 feeds the stack bias alone here, so its current is the stack bias's own.
vvh vh_src 0 pwl(0 0 1u {vh})
rvh vh_src vh 1
vvhl vhl_src 0 pwl(0 0 1u {vh})
rvhl vhl_src vh_load 1
vvdd4 vdd4_src 0 pwl(0 0 1u {vdd4})
rvdd4 vdd4_src vdd4 10

* SWITCH GATE
* Stands in for the core's output buffer: VH is off and VDD4 on, 150 ps edges through 50 Ohm.
* A turn-on and turn-off, a burst of four pulses (50, 20, 200 and 10 ns) within 0.5 us, four
* periods at 1 MHz, then a turn-on with a 200 ns edge and a fast turn-off. The IP's own gate
* never moves slowly, and the slow turn-on shows the stack's 100 uA point.
vgate gate_src 0 pwl(0 0 1u {vh} 2u {vh} 2.00015u {vdd4} 3u {vdd4} 3.00015u {vh}
+ 4u {vh} 4.00015u {vdd4} 4.05u {vdd4} 4.05015u {vh} 4.12u {vh} 4.12015u {vdd4} 4.14u {vdd4} 4.14015u {vh}
+ 4.2u {vh} 4.20015u {vdd4} 4.4u {vdd4} 4.40015u {vh} 4.45u {vh} 4.45015u {vdd4} 4.46u {vdd4} 4.46015u {vh}
+ 5u {vh} 5.00015u {vdd4} 5.5u {vdd4} 5.50015u {vh} 6u {vh} 6.00015u {vdd4} 6.5u {vdd4} 6.50015u {vh}
+ 7u {vh} 7.00015u {vdd4} 7.5u {vdd4} 7.50015u {vh} 8u {vh} 8.00015u {vdd4} 8.5u {vdd4} 8.50015u {vh}
+ 10u {vh} 10.2u {vdd4} 11u {vdd4} 11.00015u {vh})
rgate gate_src gate 50

* BLOCKS
xbias vh 0 tap1 tap2 tap3 tap4 watlift5_bias
xstack vdd4 vh 0 gate n1 n2 n3 n4 out_bias g2 g3 g4 g5 watlift5_stack
xload gate g2 g3 g4 g5 vh_load out n1 n2 n3 n4 load_switch5
vprobe out out_bias 0

* COUPLER STAND-IN
* In a rail ramp both coupler MIMs charge from tap2 in the same direction, which the divider's
* upper segments are sized for. Without this load tap2 ends the ramp 0.4 V high and relaxes
* over several microseconds, which the tap error and drift figures would then show.
ccoupler tap2 0 0.8p $ the coupler and core seen from tap2 in a ramp, as the divider is compensated for
xrout out 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH

.control
save all
tran 0.5n 12u
write stack.raw
.endc
.end
