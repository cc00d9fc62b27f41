* Watlift 5 x VDD disturb: VDD bounce and stack-rail slew in both output states, and input edges during a bounce
.include cells/watlift5.spice
.include build/sequencer.spice
.include benches/load_switch5.spice
.include benches/rig5.spice

.param tramp=1u tpg=1.2u bounce=0.2 slew=0.5

* SUPPLIES
* Bounce of 1 ns at the base (0.25 ns edges). Slew of the stack rails up in 2 ns, back 100 ns later.
* Off state: +bounce 2.6 us, -bounce 2.7 us, slew 2.8 us. On state: the same from 3.1 us.
* Input edges in the middle of a +bounce at 3.6 us (rising) and 3.7 us (falling).
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd}
+ 2.6u {vdd} 2.60025u {vdd+bounce} 2.60075u {vdd+bounce} 2.601u {vdd}
+ 2.7u {vdd} 2.70025u {vdd-bounce} 2.70075u {vdd-bounce} 2.701u {vdd}
+ 3.1u {vdd} 3.10025u {vdd+bounce} 3.10075u {vdd+bounce} 3.101u {vdd}
+ 3.2u {vdd} 3.20025u {vdd-bounce} 3.20075u {vdd-bounce} 3.201u {vdd}
+ 3.6u {vdd} 3.60025u {vdd+bounce} 3.60075u {vdd+bounce} 3.601u {vdd}
+ 3.7u {vdd} 3.70025u {vdd+bounce} 3.70075u {vdd+bounce} 3.701u {vdd})
vvdd4 vdd4_src 0 pwl(0 0 {tramp} {vdd4}
+ 2.8u {vdd4} 2.802u {vdd4+slew} 2.9u {vdd4+slew} 2.902u {vdd4}
+ 3.3u {vdd4} 3.302u {vdd4+slew} 3.4u {vdd4+slew} 3.402u {vdd4})
vvh vh_src 0 pwl(0 0 {tramp} {vh}
+ 2.8u {vh} 2.802u {vh+slew} 2.9u {vh+slew} 2.902u {vh}
+ 3.3u {vh} 3.302u {vh+slew} 3.4u {vh+slew} 3.402u {vh})
vvhl vhl_src 0 pwl(0 0 {tramp} {vh}
+ 2.8u {vh} 2.802u {vh+slew} 2.9u {vh+slew} 2.902u {vh}
+ 3.3u {vh} 3.302u {vh+slew} 3.4u {vh+slew} 3.402u {vh})

* LOGIC
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+100p} {vdd})
vclk clk_src 0 pulse(0 {vdd} 1.5u 100p 100p 499.9n 1u)
vin in_src 0 pwl(0 0 3.0u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0
+ 3.6005u 0 3.6006u {vdd} 3.7005u {vdd} 3.7006u 0)

xa vdd_src vdd4_src vh_src vhl_src in_src pg_src clk_src rig5

.control
save all
tran 1n 3.8u
write disturb.raw
.endc
.end
