* Watlift 5 x VDD vh_current: input toggling at 1 MHz after release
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
* Three whole periods from 5.6 us are averaged, once the divider has settled.
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+100p} {vdd})
vclk clk_src 0 pulse(0 {vdd} 1.5u 100p 100p 499.9n 1u)
vin in_src 0 pulse(0 {vdd} 2.6u 100p 100p 499.9n 1u)

xa vdd_src vdd4_src vh_src vhl_src in_src pg_src clk_src rig5

.control
save v(xa.in) v(xa.gate) i(vvh) v(xa.vh) v(xa.tap1) v(xa.tap2) v(xa.tap3) v(xa.tap4) v(xa.out) v(xa.vh_load)
tran 2n 8.7u
write vh_current.raw
.endc
.end
