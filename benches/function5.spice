* Watlift 5 x VDD function: a bit pattern before and after release, then pg falling
.include cells/watlift5.spice
.include build/sequencer.spice
.include benches/load_switch5.spice
.include benches/rig5.spice

.param tramp=1u tpg=1.2u tdrop=3.7u

* SUPPLIES
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
vvdd4 vdd4_src 0 pwl(0 0 {tramp} {vdd4})
vvh vh_src 0 pwl(0 0 {tramp} {vh})
vvhl vhl_src 0 pwl(0 0 {tramp} {vh})

* LOGIC
* 50 ns bits: 1101011011100100 while held (1.6 to 2.4 us), release at 2.5 us,
* 01001101011100011010 from 2.6 us, high from 3.6 us while pg falls, then 0101.
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+100p} {vdd} {tdrop} {vdd} {tdrop+100p} 0)
vclk clk_src 0 pulse(0 {vdd} 1.5u 100p 100p 499.9n 1u)
vin in_src 0 pwl(0 0
+ 1.6u 0 1.6001u {vdd} 1.7u {vdd} 1.7001u 0 1.75u 0 1.7501u {vdd} 1.8u {vdd} 1.8001u 0
+ 1.85u 0 1.8501u {vdd} 1.95u {vdd} 1.9501u 0 2.0u 0 2.0001u {vdd} 2.15u {vdd} 2.1501u 0
+ 2.25u 0 2.2501u {vdd} 2.3u {vdd} 2.3001u 0
+ 2.65u 0 2.6501u {vdd} 2.7u {vdd} 2.7001u 0 2.8u 0 2.8001u {vdd} 2.9u {vdd} 2.9001u 0
+ 2.95u 0 2.9501u {vdd} 3.0u {vdd} 3.0001u 0 3.05u 0 3.0501u {vdd} 3.2u {vdd} 3.2001u 0
+ 3.35u 0 3.3501u {vdd} 3.45u {vdd} 3.4501u 0 3.5u 0 3.5001u {vdd} 3.55u {vdd} 3.5501u 0
+ 3.6u 0 3.6001u {vdd} 3.8u {vdd} 3.8001u 0 3.85u 0 3.8501u {vdd} 3.9u {vdd} 3.9001u 0
+ 3.95u 0 3.9501u {vdd})

xa vdd_src vdd4_src vh_src vhl_src in_src pg_src clk_src rig5

.control
save v(xa.in) v(xa.pg) v(xa.clk) v(xa.gate) v(xa.vdd) v(xa.vdd4) v(xa.vh) v(xa.ready)
tran 1n 4.1u
write function.raw
.endc
.end
