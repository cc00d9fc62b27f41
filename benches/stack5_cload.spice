* Watlift 5 x VDD stack with a capacitive load: stack bias, divider and switch, the 5 mA load with a capacitor beside it
.include benches/load_switch5.spice

.param cload=100p

* TIMING
* Every hold is six time constants of the load resistor (VH / 5 mA) and the capacitor, so out
* settles to within 0.25 % of its rail, and at least 1.5 us, so the inner nodes also come to
* rest at small loads.
.param hold={max(1.5u, 6*cload*vh/5e-3)}
.param edge=150p
.param on1=2u
.param off1={on1+hold}
.param on2={off1+hold}
.param off2={on2+20n}
.param on3={off2+hold}
.param off3={on3+200n}
.param on4={off3+hold}
.param off4={on4+hold}
.param finish={off4+hold}
.csparam finish={finish}

* SUPPLIES
vvh vh_src 0 pwl(0 0 1u {vh})
rvh vh_src vh 1 $ the supply's own resistance
vvhl vhl_src 0 pwl(0 0 1u {vh})
rvhl vhl_src vh_load 1 $ as rvh, on the load's own feed
vvdd4 vdd4_src 0 pwl(0 0 1u {vdd4})
rvdd4 vdd4_src vdd4 10 $ the VDD4 supply's own resistance

* SWITCH GATE
* Stands in for the core's output buffer: VH is off and VDD4 on, 150 ps edges through 50 Ohm.
* A long pulse, a 20 ns pulse that turns off while out is still rising, a 200 ns pulse and a
* second long pulse.
vgate gate_src 0 pwl(0 0 1u {vh}
+ {on1} {vh} {on1+edge} {vdd4} {off1} {vdd4} {off1+edge} {vh}
+ {on2} {vh} {on2+edge} {vdd4} {off2} {vdd4} {off2+edge} {vh}
+ {on3} {vh} {on3+edge} {vdd4} {off3} {vdd4} {off3+edge} {vh}
+ {on4} {vh} {on4+edge} {vdd4} {off4} {vdd4} {off4+edge} {vh})
rgate gate_src gate 50 $ the core's output buffer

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

* LOAD
xrout out 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH
cload out 0 {cload} $ the load's own capacitance, off chip

.control
* Every node is saved, because the stress figures cover whatever inner nodes the stack bias has.
save all
tran 0.5n $&finish
write stack_cload.raw
.endc
.end
