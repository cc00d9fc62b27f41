* Watlift 5 x VDD pulses: release, then single input pulses of 4, 3, 2, 1.5, 1, 0.7 and 0.5 ns, 3.5 us apart
.include cells/watlift5.spice
.include build/sequencer.spice
.include benches/load_switch5.spice
.include benches/rig5.spice

.param tramp=1u tpg=1.2u

* SUPPLIES
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
vvdd4 vdd4_src 0 pwl(0 0 {tramp} {vdd4})
vvh vh_src 0 pwl(0 0 {tramp} {vh})
vvhl vhl_src 0 pwl(0 0 {tramp} {vh})

* LOGIC
* Release is at the clock edge of 2.5 us, the second after pg. The longest pulse comes first and
* each is followed by 3.5 us with the input low, so a width that fails shows up at its own pulse
* and every longer one starts from the rest that the pulses before it left.
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+100p} {vdd})
vclk clk_src 0 pulse(0 {vdd} 1.5u 100p 100p 499.9n 1u)
vin in_src 0 pwl(0 0
+ 2.6u 0 2.6001u {vdd} 2.604u {vdd} 2.6041u 0
+ 6.1u 0 6.1001u {vdd} 6.103u {vdd} 6.1031u 0
+ 9.6u 0 9.6001u {vdd} 9.602u {vdd} 9.6021u 0
+ 13.1u 0 13.1001u {vdd} 13.1015u {vdd} 13.1016u 0
+ 16.6u 0 16.6001u {vdd} 16.601u {vdd} 16.6011u 0
+ 20.1u 0 20.1001u {vdd} 20.1007u {vdd} 20.1008u 0
+ 23.6u 0 23.6001u {vdd} 23.6005u {vdd} 23.6006u 0)

xa vdd_src vdd4_src vh_src vhl_src in_src pg_src clk_src rig5

.control
* Every node is saved, because the stress figures cover whatever inner nodes the stack bias has.
save all
tran 1n 27.1u
write pulses.raw
.endc
.end
