* Watlift core step: coupling ratio of the core alone, driven through the driver's output resistance

* SUPPLIES
vvdd3 vdd3_src 0 {vdd3}
vvh vh_src 0 {vh}
vtap2 tap2_src 0 {vh/2}
rvdd3 vdd3_src vdd3 10
rvh vh_src vh 1
rtap2 tap2_src tap2 10k

* DRIVE
* 300 Ohm is the output resistance of buf_8 and of the on inverter near mid-swing at tt.
* The drive nodes sit where the off state leaves them: drive_off high, drive_on low.
von on_src 0 dc 0 ac 1
voff off_src 0 dc {vdd} ac 1
ron on_src drive_on 300
roff off_src drive_off 300

xcore drive_on drive_off tap2 gate vdd3 vh 0 watlift_core
cgate gate vh 270f $ switch P1 gate

.nodeset v(xcore.q)={vh} v(xcore.qb)={vdd3} v(gate)={vh}

.control
op
let held = v(xcore.q) - v(xcore.qb)
echo "latch_held_v = $&held"
set held_off = 0
if held > 1.2
  set held_off = 1
end

* The two drive nodes move in antiphase, as an input edge moves them. The ratio is read at
* 100 GHz against the core's own drive pins, far above the held latch's own time constants,
* so it is the capacitive division alone.
alter von acmag = -1
ac lin 1 100g 100g
let kq = mag(v(xcore.q)) / mag(v(drive_off))
let kqb = mag(v(xcore.qb)) / mag(v(drive_on))

* A latch found on leaves both rows unmeasured.
if $held_off = 1
  echo "coupling_q = $&kq"
  echo "coupling_qb = $&kqb"
end
.endc
.end
