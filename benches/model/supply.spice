* Watlift model: the driver's filtered supplies, a small signal on VDD at one frequency
.include @HEADER@
.include @NETLIST@

* The drive pins sit at their off-state levels, so that the decaps carry their working bias.
vvdd vdd 0 dc {vdd} ac 1
vdoff doff 0 {vdd}
rdoff doff drive_off 1g $ sets drive_off at VDD for the operating point and leaves it free in the AC run
xdrv drive_off drive_on vdd 0 vdd_buffer watlift_driver

.control
set numdgt=15
ac lin 1 @FREQUENCY@ @FREQUENCY@
let buffer = v(vdd_buffer)
let local = v(xdrv.vdd_local)
print buffer local
.endc
.end
