set cellName watlift5_core
set capSide 9.5   ;# Ca and Cb
set rmidLeg 17.15   ;# extracts as l = 133.95 in eight legs
array set portName {drive_on x_on drive_off x_off tap2 tap3 vdd3 vdd4}

source [file join [file dirname [info script]] watlift_core.tcl]
