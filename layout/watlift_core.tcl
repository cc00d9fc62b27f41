# ENTRY SETTINGS
# The 5 x VDD entry sets these before it sources this file.
if {![info exists cellName]} {set cellName watlift_core}
if {![info exists capSide]} {set capSide 7.6}   ;# Ca and Cb
if {![info exists rmidLeg]} {set rmidLeg 26.4}   ;# one of Rmid's eight legs
if {![info exists portName]} {
    array set portName {drive_on drive_on drive_off drive_off tap2 tap2 vdd3 vdd3}
}

# A stale .mag here would be loaded in place of a fresh cell, without its generated subcells.
file delete -force $cellName.mag
load $cellName
units microns
drc off

# HELPERS
proc grid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]}
proc vwire {layer x y1 y2 width} {rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2}
proc pad {layer x y size} {rect $layer [expr {$x - $size / 2.0}] [expr {$y - $size / 2.0}] [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]}

# Pads go down before the cuts, and a size above the minimum gives an array of cuts.
proc via {low high x y {size 0}} {
    set pads {0 0.36 0.4 0.5 0.5}
    set cuts {0 0.26 0.28 0.32}
    for {set level $low} {$level <= $high} {incr level} {
        pad metal$level $x $y [expr {max($size, [lindex $pads $level])}]
    }
    for {set level $low} {$level < $high} {incr level} {
        pad via$level $x $y [expr {max($size - 0.1, [lindex $cuts $level])}]
    }
}

# generated device centred on x, y
proc device {name type x y mirror args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    if {$mirror} {sideways}
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc tag {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

proc pin {name layer x y} {
    tag $name $layer $x $y
    port make
}

# LATCH AND FIRST STAGES
# Every column is an inverter, p device above the tracks and n device below. A source stub
# gets an mcon where it crosses the guard ring, which ties the body to the source.
set yTop 2.4   ;# lower edge of the p guard rings
set yBot 0.0   ;# upper edge of the n guard rings
set track(qn) 0.5
set track(q) 1.2
set track(qb) 1.9
set vhRail {7.9 8.9}
set vdd3Rail {-4.5 -3.5}
set vhLowRail {-18.0 -16.92}

proc column {x side ptype pname pw pl ntype nname nw nl in out} {
    global yTop yBot track vhRail vdd3Rail
    set pring [expr {$pl > 0.2 ? 0.975 : 0.875}]
    set py [expr {$yTop + $pw / 2.0 + 0.915}]
    set ny [expr {$yBot - $nw / 2.0 - 0.87}]
    device $pname $ptype $x $py 0 w $pw l $pl nf 1
    device $nname $ntype $x $ny 0 w $nw l $nl nf 1

    # The unused gate contacts alone are below the metal1 minimum area.
    set outer [expr {$py + $pw / 2.0 + 0.205}]
    rect metal1 [expr {$x - 0.15}] $outer [expr {$x + 0.15}] [expr {$outer + 0.3}]
    set outer [expr {$ny - $nw / 2.0 - 0.16}]
    rect metal1 [expr {$x - 0.15}] $outer [expr {$x + 0.15}] [expr {$outer - 0.3}]

    set drainX [expr {$x + 1.3 * $side}]
    set sourceX [expr {$x - 1.3 * $side}]
    foreach {y l ring} [list $py $pl $pring $ny $nl 0.875] {
        set strip [expr {$l / 2.0 + 0.145}]
        hwire metal1 [expr {$x + $strip * $side}] $drainX $y 0.23
        hwire metal1 [expr {$x - $strip * $side}] $sourceX $y 0.23
        set ringX [expr {$x - ($ring - 0.085) * $side}]
        rect locali [expr {$ringX - 0.085}] [expr {$y - 0.2}] [expr {$ringX + 0.085}] [expr {$y + 0.2}]
        pad mcon $ringX $y 0.17
    }
    vwire metal1 $drainX $ny $py 0.3
    vwire metal1 $sourceX $py [lindex $vhRail 0] 0.3
    vwire metal1 $sourceX [lindex $vdd3Rail 1] $ny 0.3

    # gate and tracks
    vwire metal1 $x [expr {$yTop + 0.595}] [expr {$yBot - 0.595}] 0.23
    via 1 2 $x $track($in)
    if {[info exists track($out)]} {via 1 2 $drainX $track($out)}
    return $drainX
}

set xPitch 3.6
column [expr {-1.5 * $xPitch}] 1 pfet_01v8 xdbp 3 0.15 nfet_01v8_lvt xdbn 1.5 0.15 qb qbn
column [expr {-0.5 * $xPitch}] 1 pfet_01v8 xmp2 0.6 0.15 nfet_01v8 xmn2 1 0.15 q qb
column [expr {0.5 * $xPitch}] -1 pfet_01v8_lvt xmp1 1 0.35 nfet_01v8 xmn1 0.6 0.15 qb q
set qnX [column [expr {1.5 * $xPitch}] -1 pfet_01v8 xb1p 3 0.15 nfet_01v8_lvt xb1n 1.5 0.15 q qn]
tag qbn metal1 [expr {-1.5 * $xPitch + 1.3}] 1.2

# rails and tracks
set stackX 10.0
rect metal1 -8.9 [lindex $vhRail 0] 8.9 [lindex $vhRail 1]
rect metal1 -8.9 [lindex $vdd3Rail 0] 9.0 [lindex $vdd3Rail 1]
hwire metal2 -$stackX [expr {0.5 * $xPitch}] $track(qb) 0.3
hwire metal2 [expr {-0.5 * $xPitch}] $stackX $track(q) 0.3
tag qb metal2 -6.5 $track(qb)
tag q metal2 6.5 $track(q)

# OUTPUT STAGE
# Sources and drains are tapped on metal2 bars 1 um wide, since they carry the switch gate
# current. The generator alternates the gate contacts above and below the fingers.
set xOut [expr {$qnX - 2.0}]
set nOut -7.2
set pOut -14.2
set gateX [expr {$xOut + 4.0}]
device xb2n nfet_01v8 $xOut $nOut 0 w 4 l 0.15 nf 2 viagt 100
device xb2p pfet_01v8 $xOut $pOut 0 w 4 l 0.15 nf 4 viagb 100

proc fingers {x y sources drains gateX} {
    rect metal2 [expr {$x - 2.5}] [expr {$y + 0.4}] [expr {$x + [lindex $sources end] + 0.2}] [expr {$y + 1.4}]
    rect metal2 [expr {$x + [lindex $drains 0] - 0.2}] [expr {$y - 1.4}] [expr {$gateX + 0.5}] [expr {$y - 0.4}]
    foreach offset $sources {
        rect metal1 [expr {$x + $offset - 0.13}] [expr {$y + 0.47}] [expr {$x + $offset + 0.13}] [expr {$y + 1.33}]
        rect via1 [expr {$x + $offset - 0.13}] [expr {$y + 0.5}] [expr {$x + $offset + 0.13}] [expr {$y + 1.3}]
    }
    foreach offset $drains {
        rect metal1 [expr {$x + $offset - 0.13}] [expr {$y - 1.33}] [expr {$x + $offset + 0.13}] [expr {$y - 0.47}]
        rect via1 [expr {$x + $offset - 0.13}] [expr {$y - 1.3}] [expr {$x + $offset + 0.13}] [expr {$y - 0.5}]
    }
    rect metal1 [expr {$x - 2.5}] [expr {$y + 0.4}] [expr {$x - 1.5}] [expr {$y + 1.4}]
    rect via1 [expr {$x - 2.4}] [expr {$y + 0.5}] [expr {$x - 1.6}] [expr {$y + 1.3}]
}
fingers $xOut $nOut {-0.48 0.48} {0} $gateX
fingers $xOut $pOut {-0.96 0 0.96} {-0.48 0.48} $gateX
vwire metal2 $gateX [expr {$pOut - 1.4}] [expr {$nOut - 0.4}] 1.0

# gate spine at qn
rect metal1 [expr {$xOut + 0.095}] [expr {$nOut + 2.16}] [expr {$qnX + 0.15}] [expr {$nOut + 2.39}]
rect metal1 [expr {$xOut - 0.385}] [expr {$nOut - 2.39}] [expr {$qnX + 0.15}] [expr {$nOut - 2.16}]
rect metal1 [expr {$xOut - 0.385}] [expr {$pOut + 2.205}] [expr {$qnX + 0.15}] [expr {$pOut + 2.435}]
rect metal1 [expr {$xOut - 0.865}] [expr {$pOut - 2.435}] [expr {$qnX + 0.15}] [expr {$pOut - 2.205}]
vwire metal1 $qnX [expr {$pOut - 2.32}] [expr {$nOut + 2.275}] 0.3
via 1 2 $qnX [expr {$nOut + 2.275}]
vwire metal2 $qnX [expr {$nOut + 2.275}] $track(qn) 0.3
tag qn metal2 $qnX -2.0

# sources to the rails
rect metal1 [expr {$xOut - 2.5}] [expr {$nOut + 0.4}] [expr {$xOut - 1.5}] [lindex $vdd3Rail 1]
rect metal1 [expr {$xOut - 2.5}] [lindex $vhLowRail 1] [expr {$xOut - 1.5}] [expr {$pOut + 1.4}]
rect metal1 -8.9 [lindex $vhLowRail 0] 14.0 [lindex $vhLowRail 1]

# WELLS
# The ring joins the p row's n-well at the top and xb2p's at the bottom. What the n-well
# leaves uncovered inside is the isolated p-well at vdd3.
rect dnwell -9.3 -18.6 9.3 9.6
rect nwell -9.7 8.57 9.7 10.0
rect nwell -9.7 -19.0 9.7 -17.57
rect nwell -9.7 -19.0 -8.27 10.0
rect nwell 8.27 -19.0 9.7 10.0
rect nwell -8.27 [expr {$yTop - 0.18}] 8.27 8.57
rect nwell [expr {$xOut - 1.795}] -17.57 [expr {$xOut + 1.795}] [expr {$pOut - 3.0}]

# SUPPLY TRUNKS
via 1 3 -8.5 8.4 1.0
via 1 3 -8.5 -17.46 1.0
vwire metal3 -8.5 -17.96 8.9 1.0
via 1 3 8.5 -4.0 1.0
pin vh metal1 0 8.4
pin $portName(vdd3) metal1 -6.0 -3.9

# COUPLING PATHS
# The two sides are mirror images. Cb's top plate faces the latch and Ca's bottom plate
# contact, the generator's metal4 strip, faces it too. Cb's strip at the outer edge is the
# middle node, which Ca's top plate reaches in metal4.
# Each MIM grows outwards and upwards from a fixed inner edge and a fixed Cb lower edge,
# so the latch side and Rmid's contacts stay where they are for any side.
set half [expr {$capSide / 2.0}]
set capX [expr {$half + 12.9}]
set cbY [expr {$half - 2.25}]
set caY [expr {$cbY + $capSide + 2.4}]
set stripX [list [expr {$half + 0.43}] [expr {$half + 0.91}]]   ;# bottom plate strip off the MIM's centre
set rmidX [expr {$capX + $half + 6.3}]
set rmidY [expr {$rmidLeg / 2.0 - 2.2}]   ;# snake ends held at their contacts

proc path {side} {
    global track stackX capSide half capX cbY caY stripX rmidX rmidY rmidLeg portName
    set x [expr {$capX * $side}]
    set node [expr {$side < 0 ? "qb" : "q"}]
    set end [expr {$side < 0 ? "on" : "off"}]
    device xcb$end cap_mim_m3_1 $x $cbY [expr {$side < 0}] w $capSide l $capSide
    device xca$end cap_mim_m3_1 $x $caY [expr {$side > 0}] w $capSide l $capSide

    via 2 4 [expr {$stackX * $side}] $track($node)
    hwire metal4 [expr {$stackX * $side}] [expr {($capX - $half - 0.3) * $side}] $track($node) 0.5

    # middle node
    lassign $stripX near far
    rect metal4 [expr {($capX + $near) * $side}] [expr {$cbY + $half - 0.35}] [expr {($capX + $far) * $side}] [expr {$caY - $half + 0.75}]
    tag mid_$end metal4 [expr {($capX + $near + 0.24) * $side}] [expr {$cbY + $half + 1.15}]
    rect metal4 [expr {($capX - $near) * $side}] [expr {$caY - 1.05}] [expr {($capX - $far) * $side}] [expr {$caY + 1.05}]
    pin $portName(drive_$end) metal4 [expr {($capX - $near - 0.24) * $side}] $caY

    # Rmid, both snake ends at the bottom
    set rx [expr {$rmidX * $side}]
    device xrmid$end res_high_po_0p35 $rx $rmidY [expr {$side > 0}] l $rmidLeg nx 8 snake 1 viagb 100
    foreach offset {-2.905 2.905} {
        set tx [expr {$rx + $offset}]
        rect metal1 [expr {$tx - 0.175}] -2.15 [expr {$tx + 0.175}] -0.09
        rect mcon [expr {$tx - 0.085}] -2.0 [expr {$tx + 0.085}] -0.24
    }
    set inner [expr {$rx - 2.905 * $side}]
    set outer [expr {$rx + 2.905 * $side}]
    via 1 3 $inner -1.1
    hwire metal3 $inner [expr {($capX + $near) * $side}] -1.1 0.5
    via 1 2 $outer -1.1
    vwire metal2 $outer -22.2 -1.1 0.4
    via 1 2 $rx -2.765
    vwire metal2 $rx -21.2 -2.765 0.4
}
path -1
path 1
hwire metal2 [expr {-$rmidX}] $rmidX -21.0 0.4
hwire metal2 [expr {-$rmidX - 2.905}] [expr {$rmidX + 2.905}] -22.0 0.4
pin vss metal2 0 -21.0
pin $portName(tap2) metal2 0 -22.0

# DECOUPLING
# The gate straps rise to the MIM's bottom plate beyond its edge, as via2 may not sit
# under the MIM.
set yDec -40.5
foreach x {-6.3 6.3} {
    device xmdec[expr {$x < 0 ? 1 : 2}] pfet_01v8 $x $yDec 0 w 7 l 10 m 4 viagl 100 viagr 100
    foreach band {12.27 4.09 -4.09 -12.27} {
        set y [expr {$yDec + $band}]
        rect metal1 [expr {$x - 5.83}] [expr {$y - 0.5}] [expr {$x - 5.03}] [expr {$y + 0.5}]
        rect metal1 [expr {$x + 5.03}] [expr {$y - 0.5}] [expr {$x + 5.83}] [expr {$y + 0.5}]
    }
    foreach bar {16.09 8.45 7.91 0.27 -0.27 -7.91 -8.45 -16.09} {via 1 2 $x [expr {$yDec + $bar}]}
    vwire metal2 $x [expr {$yDec - 16.3}] [expr {$yDec + 17.5}] 0.6
    via 2 3 $x [expr {$yDec + 17.1}] 0.6
}
rect metal1 -0.7 [expr {$yDec - 16.7}] 0.7 -17.46
rect nwell -12.3 [expr {$yDec - 16.9}] 12.3 [expr {$yDec + 16.9}]
device xcdec cap_mim_m3_1 0.73 $yDec 0 w 30 l 30
rect metal3 -7.0 [expr {$yDec + 15.0}] 9.0 [expr {$yDec + 17.5}]
vwire metal3 8.5 [expr {$yDec + 17.0}] -4.0 1.0
via 3 4 -8.5 -17.46 1.0
vwire metal4 -8.5 [expr {$yDec + 14.0}] -17.46 1.0

# GATE HOLD
device xcgate cap_mim_m3_1 18.0 -11.5 0 w 10 l 10
hwire metal2 $gateX 10.0 -11.5 1.0
via 2 4 10.0 -11.5 1.0
hwire metal4 10.0 12.8 -11.5 1.0
pin gate metal2 $gateX -11.5
via 1 3 13.0 -17.46 1.0
rect metal3 12.5 -17.96 13.5 -16.5

save $cellName
gds write $cellName
quit -noprompt
