* Watlift 5 x VDD edges: release, then input pulses of 50, 20, 200 and 10 ns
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
* Release is at the clock edge of 2.5 us, the second after pg.
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+100p} {vdd})
vclk clk_src 0 pulse(0 {vdd} 1.5u 100p 100p 499.9n 1u)
vin in_src 0 pwl(0 0
+ 2.6u 0 2.6001u {vdd} 2.65u {vdd} 2.6501u 0
+ 2.75u 0 2.7501u {vdd} 2.77u {vdd} 2.7701u 0
+ 2.85u 0 2.8501u {vdd} 3.05u {vdd} 3.0501u 0
+ 3.15u 0 3.1501u {vdd} 3.16u {vdd} 3.1601u 0)

xa vdd_src vdd4_src vh_src vhl_src in_src pg_src clk_src rig5

.control
save all
tran 1n 5.2u
write edges.raw
.endc
.end
