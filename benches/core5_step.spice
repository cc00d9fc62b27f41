* Watlift 5 x VDD core step: coupling ratio of the drawn core behind C0 and the driver's output resistance

* SUPPLIES
vvdd4 vdd4_src 0 {vdd4}
vvh vh_src 0 {vh}
vtap2 tap2 0 {2*vdd}
vtap3 tap3_src 0 {3*vdd}
rvdd4 vdd4_src vdd4 10
rvh vh_src vh 1
rtap3 tap3_src tap3 10k

* DRIVE AND COUPLER
* The drive nodes sit where the off state leaves them: drive_off high, drive_on low.
* Rx is 10 kOhm here, which leaves the ratio at 100 GHz unchanged.
von on_src 0 dc 0 ac 1
voff off_src 0 dc {vdd} ac 1
ron on_src drive_on 300
roff off_src drive_off 300
c0on x_on drive_on 0.66p $ C0 of the coupler at tt
c0off x_off drive_off 0.66p $ as c0on
rxon x_on tap2 10k
rxoff x_off tap2 10k

xcore x_on x_off tap3 gate vdd4 vh 0 watlift5_core
cgate gate vh 0.5p $ five-device switch gate

.nodeset v(xcore.q)={vh} v(xcore.qb)={vdd4} v(gate)={vh}

.control
op
let held = v(xcore.q) - v(xcore.qb)
echo "latch_held_v = $&held"
set held_off = 0
if held > 1.2
  set held_off = 1
end

* Antiphase drive as at an input edge. At 100 GHz the held latch's own time constants
* are far below the source, so the ratio is the capacitive division of C0, Ca and Cb.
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
