* Watlift 5 x VDD coupling: step ratio from each drive node onto its latch node, from .ac with the latch held
.include benches/load_switch5.spice

* SUPPLIES
vvdd vdd_src 0 {vdd}
vvdd4 vdd4_src 0 {vdd4}
vvh vh_src 0 {vh}
rvdd vdd_src vdd 1
rvdd4 vdd4_src vdd4 10
rvh vh_src vh 1
rvhl vh_src vh_load 1

* OFF STATE
* A 0 V source between driver and coupler carries the small signal, so the ratio is read
* with the driver's own output impedance and the coupler's and core's real load.
vgoff goff_src 0 {vdd}
rgoff goff_src gated_off 50
xboff gated_off 0 0 vbuf_off vbuf_off off_off_drv sky130_fd_sc_hd__buf_16
xdoff off_off_drv on_off_drv vdd 0 vbuf_off watlift5_driver
vaoff_on on_off on_off_drv dc 0 ac 1
vaoff_off off_off off_off_drv dc 0 ac 1
xpoff on_off off_off x_on_off x_off_off tap2 0 watlift5_coupler
xcoff x_on_off x_off_off tap3 gate_off vdd4 vh 0 watlift5_core
xstoff vdd4 vh 0 gate_off n1_off n2_off n3_off n4_off out_off g2_off g3_off g4_off g5_off watlift5_stack
xloff gate_off g2_off g3_off g4_off g5_off vh_load out_off n1_off n2_off n3_off n4_off load_switch5
xroff out_off 0 0 sky130_fd_pr__res_high_po w=5.73 l={vh/5e-3/325*5.7-0.25} $ draws 5 mA at VH

xbias vh 0 tap1 tap2 tap3 tap4 watlift5_bias

.nodeset v(xcoff.q)={vh} v(xcoff.qb)={vdd4} v(xcoff.qn)={vdd4} v(xcoff.qbn)={vh} v(gate_off)={vh}
.nodeset v(n1_off)={0.8*vh} v(n2_off)={0.6*vh} v(n3_off)={0.4*vh} v(n4_off)={0.2*vh} v(out_off)=0
.nodeset v(g2_off)={0.8*vh} v(g3_off)={0.6*vh} v(g4_off)={0.4*vh} v(g5_off)={0.2*vh}
* A 1 H tie holds the switch gate at VH for the operating point only, so that the stack bias
* and the switch sit in their off state whatever the solver does with the latch. At 100 GHz
* the tie is open.
lgoff gate_off gate_hold 1
vgoff_hold gate_hold 0 {vh}

.control
op
let held = v(xcoff.q) - v(xcoff.qb)
echo "latch_held_v = $&held"
set held_off = 0
if held > 1.2
  set held_off = 1
end
* The latch is bistable at its operating point, and gmin stepping can settle it on. Source
* stepping, which brings every rail up from zero as a power-up does, is tried once more.
if $held_off = 0
  option noopiter gminsteps=0
  op
  let held = v(xcoff.q) - v(xcoff.qb)
  echo "latch_held_v = $&held"
  if held > 1.2
    set held_off = 1
  end
end
* Coupler and core MIMs at rest: C0, Ca and Cb of each side.
let mims = vector(6)
let mims[0] = abs(v(x_on_off) - v(on_off))
let mims[1] = abs(v(x_off_off) - v(off_off))
let mims[2] = abs(v(xcoff.mid_on) - v(x_on_off))
let mims[3] = abs(v(xcoff.mid_off) - v(x_off_off))
let mims[4] = abs(v(xcoff.qb) - v(xcoff.mid_on))
let mims[5] = abs(v(xcoff.q) - v(xcoff.mid_off))
let mim_rest = vecmax(mims)
echo "mim_rest_v = $&mim_rest"

* Both drive nodes move in antiphase, so each latch node is read with both sources on.
alter vaoff_on acmag = -1
ac lin 1 100g 100g
let kq = mag(v(xcoff.q)) / mag(v(off_off))
let kqb = mag(v(xcoff.qb)) / mag(v(on_off))
* Ratios are printed only with the latch held off, so a latch found in the other state
* leaves the coupling rows unmeasured.
if $held_off = 1
  echo "coupling_q = $&kq"
  echo "coupling_qb = $&kqb"
end
.endc
.end
