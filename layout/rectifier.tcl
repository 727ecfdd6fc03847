# Guevolt rectifier layout (make layout; Magic writes build/layout/rectifier_magic.gds)

cellname rename (UNNAMED) rectifier

# geometry
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# One 0.19 um cut of via1 to via4 with 5 nm border.
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal pad 0.2 um wide and 0.76 um long (M2 to M4 minimum area), upright.
proc pad {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Stack from Metal2 to Metal4 at one point. The Metal2 below must already be
# there; the Metal3 pad runs up (dir 1) or down (dir -1) from the cut.
proc stack24 {x y dir} {
    if {$dir > 0} {
        pad m3 $x [expr {$y - 0.145}] [expr {$y + 0.615}]
    } else {
        pad m3 $x [expr {$y - 0.615}] [expr {$y + 0.145}]
    }
    cut via2 $x $y
    cut via3 $x $y
}

# Vertical Metal4 line that ends 0.145 um past the cuts at both ends.
proc line4 {x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect m4 [expr {$x - $h}] [expr {min($y1, $y2) - 0.145}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + 0.145}]
}

# Place a generated device with its centre at (x, y). gencell puts it at an
# odd offset, so it is placed again by its origin.
proc place {name generator x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
}

# small devices
#
# Each entry: name, type, finger width, length, fingers, drain, gate,
# source, body. Widths are per finger (schematic w divided by ng).
# Strip 0 of a device is its drain and strips alternate from there.

proc fet_halfwidth {type l nf} {
    set ring [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
    if {$type eq "nmos"} {
        return [expr {$ring + 0.42}]
    }
    return [expr {$ring + 0.77}]
}

proc fet_halfheight {type w} {
    if {$type eq "nmos"} {
        return [expr {$w / 2.0 + 1.01}]
    }
    return [expr {$w / 2.0 + 1.36}]
}

proc smallfet {row name type w l nf x y drain gate source body} {
    global pins
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    place $name sg13_hv_$type $x $y w $w l $l nf $nf guard 1 viagr 80

    # drains and sources: via stack at the top of each strip. The strips
    # of a PMOS with 0.4 um gates stop 0.135 um inside the finger, so every
    # cut is placed for that.
    set strip [expr {$half - 0.135}]
    set xfirst [expr {$x - $nf * $pitch / 2.0}]
    set xr [expr {$x + $nf * $pitch / 2.0 + 0.51}]
    if {$w < 1.0} {
        # A 0.5 um finger leaves its strips under the Metal2 minimum area.
        # The drain strip is widened outwards and the source strip is joined
        # to the ring's bar, so such a device must have its body on its
        # source.
        if {$nf != 1 || $source ne $body} {
            error "$name: a 0.5 um finger needs one finger and its body on the source"
        }
        set strip [expr {$half - 0.03}]
        rect m2 [expr {$xfirst - 0.3}] [expr {$y - $strip}] [expr {$xfirst + 0.1}] [expr {$y + $strip}]
        rect m2 [expr {$xfirst + $pitch - 0.1}] [expr {$y - $strip}] $xr [expr {$y + $strip}]
    }
    set yc [expr {$y + $strip - 0.15}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$xfirst + $i * $pitch}]
        stack24 $xs $yc 1
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        lappend pins($row) [list up $net $xs $yc]
    }

    # gate heads: joined on Metal2 above and below, routed from below
    set xg0 [expr {$x - ($nf - 1) * $pitch / 2.0 - 0.13}]
    set xg1 [expr {$x + ($nf - 1) * $pitch / 2.0 + 0.13}]
    rect m2 $xg0 [expr {$y + $half + 0.19}] $xg1 [expr {$y + $half + 0.9}]
    rect m2 $xg0 [expr {$y - $half - 0.19}] $xg1 [expr {$y - $half - 0.9}]
    set yg [expr {$y - $half - 0.6}]
    stack24 $x $yg -1
    lappend pins($row) [list down $gate $x $yg]

    # body: the guard ring's Metal2 bar on the right side. The ring's
    # Metal1 under the bar is widened to the corners, because the kit's
    # widening stops short of them and leaves a 0.12 um notch (M1.b).
    set ring [expr {$half + 0.67}]
    rect m1 [expr {$xr - 0.105}] [expr {$y - $ring}] [expr {$xr + 0.105}] [expr {$y + $ring}]
    pad m3 $xr [expr {$y - 0.38}] [expr {$y + 0.38}]
    cut via2 $xr $y
    cut via3 $xr $y
    lappend pins($row) [list up $body $xr $y]
}

# Place a row of small devices from x0 rightwards, centred on y. The gaps
# between devices hold two slots each for Metal4 links between the channels.
# Returns the x of its right edge.
proc fetrow {row x0 y devices} {
    global slots
    set gap 1.8
    set x $x0
    set slots($row) {}
    foreach device $devices {
        lassign $device name type w l nf drain gate source body
        set hw [fet_halfwidth $type $l $nf]
        set x [expr {$x + $hw}]
        smallfet $row $name $type $w $l $nf $x $y $drain $gate $source $body
        set x [expr {$x + $hw + $gap}]
        lappend slots($row) [expr {$x - $gap / 2.0 - 0.3}] [expr {$x - $gap / 2.0 + 0.3}]
    }
    set slots($row) [lrange $slots($row) 0 end-2]
    return [expr {$x - $gap}]
}

proc gatenets {devices} {
    set nets {}
    foreach device $devices {
        set gate [lindex $device 6]
        if {[lsearch -exact $nets $gate] < 0} {
            lappend nets $gate
        }
    }
    return [llength $nets]
}

proc rowheight {devices} {
    set h 0
    foreach device $devices {
        lassign $device name type w
        set h [expr {max($h, [fet_halfheight $type $w])}]
    }
    return $h
}

# channel router
#
# Upper tracks start at yup and go up, lower tracks start at ylo and go down,
# 0.6 um apart on Metal3. A net with pins in both channels is linked by a
# Metal4 line in a gap of the row. Exits, {net channel} each, get a
# track end past either end of the row; the caller draws their Metal4 lines
# with exitline. route returns a dict of the exits' x (left,NET and
# right,NET), the track heights (channel,NET) and the top track (top).

proc route {row xleft xright yup ylo exits_left exits_right} {
    global pins
    set pitch 0.6
    set tracks(up) {}
    set tracks(down) {}
    foreach pin [concat $pins($row) $exits_left $exits_right] {
        lassign $pin channel net
        if {[lsearch -exact $tracks($channel) $net] < 0} {
            lappend tracks($channel) $net
        }
    }
    set result {}

    # track heights
    set k 0
    foreach net $tracks(up) {
        set ytrack(up,$net) [expr {$yup + $k * $pitch}]
        dict set result up,$net $ytrack(up,$net)
        incr k
    }
    set k 0
    foreach net $tracks(down) {
        set ytrack(down,$net) [expr {$ylo - $k * $pitch}]
        dict set result down,$net $ytrack(down,$net)
        incr k
    }

    # points that each track must reach
    foreach pin $pins($row) {
        lassign $pin channel net x
        lappend reach($channel,$net) $x
    }
    # Links go in the free slot nearest the middle of their net's pins, so
    # that logic nets stay short; the rest go past the right end.
    global slots
    set free $slots($row)
    set xlink [expr {$xright + 1.0}]
    foreach net $tracks(down) {
        if {[lsearch -exact $tracks(up) $net] < 0} {
            continue
        }
        set xs [concat $reach(up,$net) $reach(down,$net)]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best -1
        set index 0
        foreach slot $free {
            if {$best < 0 || abs($slot - $centre) < abs([lindex $free $best] - $centre)} {
                set best $index
            }
            incr index
        }
        if {$best >= 0 && abs([lindex $free $best] - $centre) < abs($xlink - $centre)} {
            set x [lindex $free $best]
            set free [lreplace $free $best $best]
        } else {
            set x $xlink
            set xlink [expr {$xlink + $pitch}]
        }
        line4 $x $ytrack(down,$net) $ytrack(up,$net)
        cut via3 $x $ytrack(down,$net)
        cut via3 $x $ytrack(up,$net)
        lappend reach(down,$net) $x
        lappend reach(up,$net) $x
    }
    set xexit [expr {$xlink + 0.4}]
    foreach exit $exits_right {
        lassign $exit channel net
        lappend reach($channel,$net) $xexit
        cut via3 $xexit $ytrack($channel,$net)
        dict set result right,$net $xexit
        set xexit [expr {$xexit + 1.0}]
    }
    dict set result end [expr {$xexit - 1.0}]
    set xexit [expr {$xleft - 1.0}]
    foreach exit $exits_left {
        lassign $exit channel net
        lappend reach($channel,$net) $xexit
        cut via3 $xexit $ytrack($channel,$net)
        dict set result left,$net $xexit
        set xexit [expr {$xexit - 1.0}]
    }
    dict set result start [expr {$xexit + 1.0}]

    # tracks
    foreach channel {up down} {
        foreach net $tracks($channel) {
            set xs $reach($channel,$net)
            set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.3, [tcl::mathfunc::max {*}$xs] - 1.0)}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            set yt $ytrack($channel,$net)
            rect m3 $x1 [expr {$yt - 0.1}] $x2 [expr {$yt + 0.1}]
        }
    }

    # pins to their tracks
    foreach pin $pins($row) {
        lassign $pin channel net x y
        line4 $x $y $ytrack($channel,$net)
        cut via3 $x $ytrack($channel,$net)
    }
    dict set result top [expr {$yup + ([llength $tracks(up)] - 1) * $pitch}]
    dict set result bottom [expr {$ylo - ([llength $tracks(down)] - 1) * $pitch}]
    return $result
}

# Metal4 line from a track end to a target: onto Metal3 there (m3), onto
# Metal2 through a stack (m2), or left for the caller to finish (none).
proc exitline {x ytrack target landing} {
    line4 $x $ytrack $target
    switch $landing {
        m3 {
            cut via3 $x $target
        }
        m2 {
            stack24 $x $target 1
        }
    }
}

# big switches
#
# M1 and M2: fingers upright, drains on the even strips. Drains go up to the
# LA bus on Metal3 over the top half, sources down to their own Metal3 bus
# over the bottom half. The strips named by tie run on down to the Metal2 bar
# of the guard ring's bottom side, which ties the well or substrate to them.
# The gate heads are joined on Metal1 along the top and come out through the
# ring's top side, which has no contacts, to a Metal2 gate bar.

proc bigfet {name type w l nf x y tie} {
    global big
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    place $name sg13_hv_$type $x $y w $w l $l nf $nf guard 1 viagate 0 \
        full_metal 0 gtc 0 viagb 80

    set xs0 [expr {$x - $nf * $pitch / 2.0}]
    set xs1 [expr {$x + $nf * $pitch / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$xs0 + $i * $pitch}]
        if {$i % 2 == 0} {
            rect via2 [expr {$xs - 0.1}] [expr {$y + 0.5}] [expr {$xs + 0.1}] [expr {$y + $half - 0.3}]
            set role drain
        } else {
            rect via2 [expr {$xs - 0.1}] [expr {$y - $half + 0.3}] [expr {$xs + 0.1}] [expr {$y - 0.5}]
            set role source
        }
        if {$role eq $tie} {
            pad m2 $xs [expr {$y - $half - 0.75}] [expr {$y - $half + 0.1}]
        }
    }
    rect m3 [expr {$xs0 - 0.3}] [expr {$y + 0.3}] [expr {$xs1 + 0.3}] [expr {$y + $half - 0.1}]
    rect m3 [expr {$xs0 - 0.3}] [expr {$y - $half + 0.1}] [expr {$xs1 + 0.3}] [expr {$y - 0.3}]

    # gate heads, risers and gate bar
    set xg0 [expr {$xs0 + $pitch / 2.0}]
    set xg1 [expr {$xs1 - $pitch / 2.0}]
    rect m1 [expr {$xg0 - 0.18}] [expr {$y + $half + 0.14}] [expr {$xg1 + 0.18}] [expr {$y + $half + 0.30}]
    rect m1 [expr {$xg0 - 0.18}] [expr {$y - $half - 0.14}] [expr {$xg1 + 0.18}] [expr {$y - $half - 0.30}]
    for {set j 0} {$j < $nf} {incr j 4} {
        set xg [expr {$xg0 + $j * $pitch}]
        rect m1 [expr {$xg - 0.15}] [expr {$y + $half + 0.14}] [expr {$xg + 0.15}] [expr {$y + $half + 1.3}]
        cut via1 $xg [expr {$y + $half + 1.1}]
    }
    set big($name,gatey) [expr {$y + $half + 1.1}]
    set big($name,xg0) $xg0
    set big($name,xg1) $xg1
    set big($name,xs0) $xs0
    set big($name,xs1) $xs1
    set big($name,top) [expr {$y + $half - 0.1}]
    set big($name,bottom) [expr {$y - $half + 0.1}]
}

# Gate bar from the last riser to x.
proc gatebar {name x} {
    global big
    set y $big($name,gatey)
    rect m2 [expr {min($x, $big($name,xg0)) - 0.3}] [expr {$y - 0.25}] \
        [expr {max($x, $big($name,xg1)) + 0.3}] [expr {$y + 0.25}]
}

# capacitors and resistors

proc mimcap {name size x y} {
    place $name cap_cmim $x $y w $size l $size wmax 0 lmax 0
}

# Top plate (TopMetal1) to a Metal4 line ending at (xi, yi): Metal5 island,
# TopVia1 and a 2 um TopMetal1 strip from the plate.
proc topplate {xplate xi yi} {
    rect m5 [expr {$xi - 0.5}] [expr {$yi - 0.4}] [expr {$xi + 0.5}] [expr {$yi + 1.9}]
    cut via4 $xi $yi
    rect m6 $xplate [expr {$yi + 0.3}] [expr {$xi + 1.0}] [expr {$yi + 2.3}]
    rect via5 [expr {$xi - 0.31}] [expr {$yi + 0.99}] [expr {$xi + 0.31}] [expr {$yi + 1.61}]
}

# Bottom plate (Metal5) tab from the plate's edge to a Metal4 line at (xt, yt).
proc bottomplate {xplate xt yt} {
    rect m5 $xplate [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
    cut via4 $xt $yt
}

# rhigh with its ends on Metal4-ready stacks. Returns the ends' heights.
proc rhigh {name l x y} {
    place $name rhigh $x $y w 0.5 l $l bar 0
    set end [expr {$l / 2.0 + 0.24}]
    foreach sign {1 -1} {
        set ye [expr {$y + $sign * $end}]
        rect m2 [expr {$x - 0.18}] [expr {$ye - $sign * 0.185}] [expr {$x + 0.18}] [expr {$ye + $sign * 0.45}]
        stack24 $x $ye $sign
    }
    return [list [expr {$y + $end}] [expr {$y - $end}]]
}

# IVC cell N: drives M1 between VL1 and VSS. The switches sit at the left
# end, next to the gate exit, and the LA sense inverters at the right end,
# next to the LA exit.
set cellN {
    {SW11 nmos 5   0.45 2 G1  OFFD VSS  VSS}
    {SW12 nmos 5   0.45 12 VL1 OND  G1   VSS}
    {MR1  nmos 2   0.45 1 VL1 VL1  VSS  VSS}
    {MNB2 nmos 1   0.45 1 OFFD OND VSS  VSS}
    {MPB2 pmos 4   0.4  1 OFFD OND NB   VDRV}
    {MPB1 pmos 4   0.4  1 NB  SNB  VDRV VDRV}
    {MNB1 nmos 1   0.45 1 OFFD SNB VSS  VSS}
    {MNA2 nmos 1   0.45 1 OND OFFD VSS  VSS}
    {MPA2 pmos 4   0.4  1 OND OFFD NA   VDRV}
    {MPA1 pmos 4   0.4  1 NA  SN   VDRV VDRV}
    {MNA1 nmos 1   0.45 1 OND SN   VSS  VSS}
    {MSN2 nmos 1   0.45 1 SN  SNB  VSS  VSS}
    {MSP2 pmos 2   0.4  1 SN  SNB  VDRV VDRV}
    {MSN1 nmos 4   0.45 1 SNB LA   VSS  VSS}
    {MSP1 pmos 0.5 2    1 SNB LA   VDRV VDRV}
}

# IVC cell P: drives M2 between VL2 and VDRV, switches and LA sense at the
# left end, next to both exits
set cellP {
    {SW21 pmos 10  0.4  2 G2  POFFG VDRV VDRV}
    {SW22 pmos 10  0.4  8 VL2 PONG G2   VDRV}
    {MR2  pmos 4   0.45 1 VL2 VL2  VDRV VDRV}
    {MSN3 nmos 0.5 3    1 SPB LA   VSS  VSS}
    {MSP3 pmos 8   0.4  1 SPB LA   VDRV VDRV}
    {MSN4 nmos 1   0.45 1 SP  SPB  VSS  VSS}
    {MSP4 pmos 2   0.4  1 SP  SPB  VDRV VDRV}
    {MPC1 pmos 2   0.4  1 PONG SP  VDRV VDRV}
    {MNC1 nmos 2   0.45 1 PONG SP  NC   VSS}
    {MNC2 nmos 2   0.45 1 NC  POFFG VSS VSS}
    {MPC2 pmos 2   0.4  1 PONG POFFG VDRV VDRV}
    {MPD2 pmos 2   0.4  1 POFFG PONG VDRV VDRV}
    {MND2 nmos 2   0.45 1 ND  PONG VSS  VSS}
    {MND1 nmos 2   0.45 1 POFFG SPB ND  VSS}
    {MPD1 pmos 2   0.4  1 POFFG SPB VDRV VDRV}
}

# floorplan
#
# From the bottom: the VSS rail, M1 and M2 side by side under one LA bus, a
# row of small devices for each IVC cell over its switch, then the level
# stores and refill resistors. The pump capacitor stands to the right.
set pitch 0.6
set rail_bottom -12.0
set rail_top -8.0
set bus_y 0.0

# rows: lower channel above the gate bars, the row over it
set lower_start 8.0
set tracks_below [expr {max([gatenets $cellN], [gatenets $cellP])}]
set ylo [expr {$lower_start + ($tracks_below - 1) * $pitch}]
set heightN [rowheight $cellN]
set heightP [rowheight $cellP]
set rowy [expr {$ylo + 1.0 + max($heightN, $heightP)}]
set yup [expr {$rowy + max($heightN, $heightP) + 1.0}]

set rowN_x0 12.0
set rowN_x1 [fetrow N $rowN_x0 $rowy $cellN]

# switches under their rows

set m1_x [expr {($rowN_x0 + $rowN_x1) / 2.0}]
bigfet M1 nmos 10 0.45 30 $m1_x $bus_y source

set routeN [route N $rowN_x0 $rowN_x1 $yup $ylo \
    {{up G1} {up VSS}} {{down LA} {up VL1} {up VSS} {up VDRV}}]

set rowP_x0 [expr {[dict get $routeN end] + 5.0}]
set rowP_x1 [fetrow P $rowP_x0 $rowy $cellP]
set m2_x [expr {($rowP_x0 + $rowP_x1) / 2.0}]
bigfet M2 pmos 10 0.4 60 $m2_x $bus_y source
set routeP [route P $rowP_x0 $rowP_x1 $yup $ylo \
    {{up G2} {down LA}} {{up VDRV} {up VL2} {up VSS}}]

# LA bus over both drains, VSS rail, VRECT bus
rect m3 [expr {$big(M1,xs0) - 0.3}] [expr {$bus_y + 0.3}] \
    [expr {$big(M2,xs1) + 0.3}] $big(M1,top)
rect m3 [expr {$big(M1,xs0) - 0.3}] $rail_top [expr {$big(M1,xs1) + 0.3}] $big(M1,bottom)
set vrect_end [expr {$big(M2,xs1) + 5.0}]
rect m3 $big(M2,xs1) $big(M2,bottom) $vrect_end [expr {$bus_y - 0.3}]

# gates and the exits down to the switches
set x [dict get $routeN left,G1]
gatebar M1 $x
exitline $x [dict get $routeN up,G1] $big(M1,gatey) m2
set x [dict get $routeP left,G2]
gatebar M2 $x
exitline $x [dict get $routeP up,G2] $big(M2,gatey) m2
exitline [dict get $routeN right,LA] [dict get $routeN down,LA] [expr {$bus_y + 2.5}] m3
exitline [dict get $routeP left,LA] [dict get $routeP down,LA] [expr {$bus_y + 2.5}] m3
set rail_x0 [expr {[dict get $routeN left,VSS] - 1.0}]
exitline [dict get $routeN left,VSS] [dict get $routeN up,VSS] [expr {($rail_bottom + $rail_top) / 2.0}] m3

# cell N level store and refill resistor
set xl [dict get $routeN right,VL1]
set xs [dict get $routeN right,VSS]
set xd [dict get $routeN right,VDRV]
set r1_bottom [expr {[dict get $routeN top] + 2.5}]
set r1_length 85
lassign [rhigh R1 $r1_length $xl [expr {$r1_bottom + $r1_length / 2.0 + 0.24}]] r1_top r1_bottom
set cs1_plate [expr {$xl - 2.0}]
set cs1_x [expr {$cs1_plate - 25.6}]
set cs1_y [expr {[dict get $routeN top] + 2.5 + 25.6}]
mimcap CS1 50 $cs1_x $cs1_y
exitline $xl [dict get $routeN up,VL1] $r1_bottom none
line4 $xl $r1_bottom $cs1_y
topplate [expr {$cs1_x + 23.0}] $xl $cs1_y
set tab_y [expr {$cs1_y - 20.0}]
exitline $xs [dict get $routeN up,VSS] $tab_y none
bottomplate [expr {$cs1_plate - 0.1}] $xs $tab_y
rect m4 [expr {$xl - 0.1}] [expr {$r1_top - 0.2}] [expr {$xd + 0.1}] [expr {$r1_top + 0.2}]

# cell P level store and drain resistor
set xd2 [dict get $routeP right,VDRV]
set xl2 [dict get $routeP right,VL2]
set xs2 [dict get $routeP right,VSS]
set r2_bottom [expr {[dict get $routeP top] + 2.5}]
lassign [rhigh R2 $r1_length $xl2 [expr {$r2_bottom + $r1_length / 2.0 + 0.24}]] r2_top r2_bottom
set cs2_plate [expr {$xd2 - 1.0}]
set cs2_x [expr {$cs2_plate - 35.6}]
set cs2_y [expr {[dict get $routeP top] + 2.5 + 35.6}]
mimcap CS2 70 $cs2_x $cs2_y
exitline $xl2 [dict get $routeP up,VL2] $r2_bottom none
line4 $xl2 $r2_bottom $cs2_y
topplate [expr {$cs2_x + 33.0}] $xl2 $cs2_y
set tab2_y [expr {$cs2_y - 30.0}]
bottomplate [expr {$cs2_plate - 0.1}] $xd2 $tab2_y
rect m4 [expr {$xl2 - 0.1}] [expr {$r2_top - 0.2}] [expr {$xs2 + 0.1}] [expr {$r2_top + 0.2}]
exitline $xs2 [dict get $routeP up,VSS] $r2_top none

# VDRV joins both cells above everything
set vdrv_y [expr {max($r1_top, $r2_top, $cs1_y + 25.6, $cs2_y + 35.6) + 3.0}]
exitline $xd [dict get $routeN up,VDRV] $vdrv_y none
exitline $xd2 [dict get $routeP up,VDRV] $vdrv_y none
rect m4 [expr {$xd - 0.5}] [expr {$vdrv_y - 0.5}] [expr {$xd2 + 0.5}] [expr {$vdrv_y + 0.5}]

# pump capacitor: sixteen 64.55 um MIMs on one Metal5 plane, tops joined on
# TopMetal1. One MIM may not exceed 5625 um2 (MIM.g), so the 100 pF is split
# sixteen ways.
set cp_x0 [expr {max($xs2, $vrect_end) + 5.0}]
set cp_size 64.55
set cp_count 4
set cp_pitch [expr {$cp_size + 2.2}]
set mim_x0 [expr {$cp_x0 + 4.0}]
set mim_y0 -6.0
set index 0
for {set j 0} {$j < $cp_count} {incr j} {
    for {set i 0} {$i < $cp_count} {incr i} {
        incr index
        set cx($i,$j) [expr {$mim_x0 + $cp_size / 2.0 + $i * $cp_pitch}]
        set cy($i,$j) [expr {$mim_y0 + $cp_size / 2.0 + $j * $cp_pitch}]
        mimcap CP$index $cp_size $cx($i,$j) $cy($i,$j)
    }
}
set last [expr {$cp_count - 1}]
rect m5 $cp_x0 [expr {$rail_bottom - 2.0}] [expr {$mim_x0 + $last * $cp_pitch + $cp_size + 0.6}] \
    [expr {$mim_y0 + $last * $cp_pitch + $cp_size + 0.6}]
for {set j 0} {$j < $cp_count} {incr j} {
    rect m6 $cx(0,$j) [expr {$cy(0,$j) - 5.0}] $cx($last,$j) [expr {$cy(0,$j) + 5.0}]
}
rect m6 [expr {$cx(0,0) - 5.0}] $cy(0,0) [expr {$cx(0,0) + 5.0}] $cy(0,$last)

# VSS: rail into the plane, cell P's line into the plane
rect m3 $rail_x0 $rail_bottom [expr {$cp_x0 + 3.0}] $rail_top
rect m4 [expr {$cp_x0 + 0.3}] [expr {$rail_bottom + 0.3}] [expr {$cp_x0 + 3.0}] [expr {$rail_top - 0.3}]
rect via3 [expr {$cp_x0 + 0.5}] [expr {$rail_bottom + 0.5}] [expr {$cp_x0 + 2.8}] [expr {$rail_top - 0.5}]
rect via4 [expr {$cp_x0 + 0.5}] [expr {$rail_bottom + 0.5}] [expr {$cp_x0 + 2.8}] [expr {$rail_top - 0.5}]
rect m4 [expr {$xs2 - 0.1}] [expr {$r2_top - 0.2}] [expr {$cp_x0 + 2.0}] [expr {$r2_top + 0.2}]
cut via4 [expr {$cp_x0 + 1.8}] $r2_top

# ports
proc port {name layer x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}
port LA m3 [expr {($big(M1,xs1) + $big(M2,xs0)) / 2.0}] [expr {$bus_y + 2.5}]
port VRECT m3 [expr {$vrect_end - 1.0}] [expr {$bus_y - 2.5}]
port VSS m3 [expr {$rail_x0 + 1.0}] [expr {($rail_bottom + $rail_top) / 2.0}]
port VDRV m4 [expr {($xd + $xd2) / 2.0}] $vdrv_y
port LB m6 $cx(0,0) $cy(0,0)

select top cell
if {[info exists env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC count: [drc list count total]"
    foreach why [drc listall why] { puts $why }
}
file mkdir build/layout
gds write build/layout/rectifier_magic.gds
quit -noprompt
