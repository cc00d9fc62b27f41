* Watlift 5 x VDD ramp_1us: every rail from zero in 1 us, input low and input high copies
.include cells/watlift5.spice
.include build/sequencer.spice
.include benches/load_switch5.spice
.include benches/rig5.spice

.param tramp=1u tpg=2u lag=0.2

* SUPPLIES
* VDD4 trails its share of VH by lag volts all through the ramp, the most that the datasheet
* allows.
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
vvdd4 vdd4_src 0 pwl(0 0 {tramp*lag/vdd4} 0 {tramp*(1+lag/vdd4)} {vdd4})
vvh vh_src 0 pwl(0 0 {tramp} {vh})
vvhl vhl_src 0 pwl(0 0 {tramp} {vh})

* LOGIC
* pg rises 1 us after the ramp. The clock runs from 0.3 us after the ramp, so release
* falls on its edge 1.3 us after pg.
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+100p} {vdd})
vclk clk_src 0 pulse(0 {vdd} 1.3u 100p 100p 499.9n 1u)
vinlow inlow_src 0 0
vinhigh inhigh_src 0 pwl(0 0 {tramp} {vdd})

xlow vdd_src vdd4_src vh_src vhl_src inlow_src pg_src clk_src rig5
xhigh vdd_src vdd4_src vh_src vhl_src inhigh_src pg_src clk_src rig5

.control
save all
tran 1n 4.5u
write ramp_1us.raw
.endc
.end
