* Watlift model: core delay against drive amplitude, drive pins fed with the driver's edges
.include @HEADER@
.include @NETLIST@
.include @PROBE@

* SUPPLIES
vvdd3 vdd3_src 0 {vdd3}
vvh vh_src 0 {vh}
rvdd3 vdd3_src vdd3 10
rvh vh_src vh 1
rvhl vh_src vh_load 1

* COPIES
* Each copy has its own divider and load, so that one copy's tap kick reaches no other.
* Each latch node is tied to its off-state level through 1 H, a short for the operating
* point that passes some tens of nA in the run.
@COPIES@

.control
save @SAVES@
tran 1p 30n 0 5p
write latch.raw
.endc
.end
