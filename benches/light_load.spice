* Watlift light_load: switching with loads of 1, 0.5 and 0.05 mA at VH, one rig copy each
.include cells/watlift.spice
.include build/sequencer.spice
.include benches/load_switch.spice
.include benches/rig.spice

.param tramp=1u tpg=1.2u

* SUPPLIES
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
vvdd3 vdd3_src 0 pwl(0 0 {tramp} {vdd3})
vvh vh_src 0 pwl(0 0 {tramp} {vh})
vvhl vhl_src 0 pwl(0 0 {tramp} {vh})

* LOGIC
* Release is at the clock edge of 2.5 us, the second after pg. The input repeats the edges
* bench's pulses of 50, 20, 200 and 10 ns, makes four 50 ns pulses at 1 MHz, and then stays on
* for 20 us and off for the last 4.4 us.
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+100p} {vdd})
vclk clk_src 0 pulse(0 {vdd} 1.5u 100p 100p 499.9n 1u)
vin in_src 0 pwl(0 0
+ 2.6u 0 2.6001u {vdd} 2.65u {vdd} 2.6501u 0
+ 2.75u 0 2.7501u {vdd} 2.77u {vdd} 2.7701u 0
+ 2.85u 0 2.8501u {vdd} 3.05u {vdd} 3.0501u 0
+ 3.15u 0 3.1501u {vdd} 3.16u {vdd} 3.1601u 0
+ 3.6u 0 3.6001u {vdd} 3.65u {vdd} 3.6501u 0
+ 4.6u 0 4.6001u {vdd} 4.65u {vdd} 4.6501u 0
+ 5.6u 0 5.6001u {vdd} 5.65u {vdd} 5.6501u 0
+ 6.6u 0 6.6001u {vdd} 6.65u {vdd} 6.6501u 0
+ 7.6u 0 7.6001u {vdd} 27.6u {vdd} 27.6001u 0)

* COPIES
* The 0.05 mA load is 0.35 um wide, which keeps its resistor under 160 um long.
x1ma vdd_src vdd3_src vh_src vhl_src in_src pg_src clk_src rig load_current=1e-3
x500ua vdd_src vdd3_src vh_src vhl_src in_src pg_src clk_src rig load_current=0.5e-3
x50ua vdd_src vdd3_src vh_src vhl_src in_src pg_src clk_src rig load_current=0.05e-3 load_width=0.35

.control
* Every node is saved, because the stress figures cover whatever inner nodes the stack bias has.
save all
tran 1n 32u
write light_load.raw
.endc
.end
