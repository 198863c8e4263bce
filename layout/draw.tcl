# Drawing procedures of the core layouts

# Coordinates are in um, with the cell's lower left corner at 0 0.
# A MOS cell's origin is its ring's centre. Gate contacts sit on one side
# only, so the gate centre lies off the origin by gate_shift.
set gate_shift {nfet -0.155 pfet 0.18}
set gate_contact {nfet 0.275 pfet 0.32}

# Convert um to internal units
proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire from $x1 $y1 to $x2 $y2 is not straight"
    }
}

# Vias with their landing pads
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# Place one generated device with its origin at x y
proc device {name type x y args} {
    global devices top
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    set parameters [sky130::${type}_check $parameters]
    set cell [magic::gencell_makecell sky130::$type {*}$parameters]
    load $top
    getcell $cell child 0 0 parent [internal $x] [internal $y]
    identify $name
    dict set parameters x $x
    dict set parameters y $y
    dict set parameters kind [expr {[string match *pfet* $type] ? "pfet" : "nfet"}]
    dict set devices $name $parameters
}

proc field {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Diffusion contact k of a MOS device, counted from the left
proc contact_x {name k} {
    set pitch [expr {[field $name l] + 0.29}]
    return [expr {[field $name x] + ($k - [field $name nf] / 2.0) * $pitch}]
}

proc finger_x {name j} {
    set pitch [expr {[field $name l] + 0.29}]
    return [expr {[contact_x $name $j] + $pitch / 2.0}]
}

proc gate_y {name} {
    global gate_shift
    return [expr {[field $name y] + [dict get $gate_shift [field $name kind]]}]
}

# Gate contacts are on top of an nfet and below a pfet
proc pad_y {name} {
    global gate_contact
    set kind [field $name kind]
    set offset [expr {[field $name w] / 2.0 + [dict get $gate_contact $kind]}]
    if {$kind eq "nfet"} {
        return [expr {[gate_y $name] + $offset}]
    }
    return [expr {[gate_y $name] - $offset}]
}

proc ring_half_height {name} {
    set extra [expr {[field $name kind] eq "nfet" ? 0.81 : 0.835}]
    return [expr {[field $name w] / 2.0 + $extra}]
}

# Join every gate contact of a device with one metal1 strap
proc gate_strap {name {left 0} {right 0}} {
    set nf [field $name nf]
    set reach [expr {[field $name l] / 2.0 - 0.02}]
    set pitch [expr {[field $name l] + 0.29}]
    set first [expr {[contact_x $name 0] + $pitch / 2.0 - $reach - $left}]
    set last [expr {[contact_x $name $nf] - $pitch / 2.0 + $reach + $right}]
    set y [pad_y $name]
    rect metal1 $first [expr {$y - 0.115}] $last [expr {$y + 0.115}]
}

# Via from diffusion contacts to a metal2 track, and the track itself
proc taps {name contacts y} {
    foreach k $contacts {
        via1 [contact_x $name $k] $y
    }
}

proc track {y x1 x2} {
    wire metal2 0.4 $x1 $y $x2 $y
}

# Run the given contacts to the ring metal on the far side from the gate
proc to_ring {name contacts} {
    set half [ring_half_height $name]
    set w [field $name w]
    foreach k $contacts {
        set x [contact_x $name $k]
        if {[field $name kind] eq "nfet"} {
            rect metal1 [expr {$x - 0.115}] [expr {[field $name y] - $half}] \
                [expr {$x + 0.115}] [expr {[gate_y $name] - $w / 2.0}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {[gate_y $name] + $w / 2.0}] \
                [expr {$x + 0.115}] [expr {[field $name y] + $half}]
        }
    }
}

proc odd {nf} {
    set list {}
    for {set k 1} {$k <= $nf} {incr k 2} {lappend list $k}
    return $list
}

proc even {nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k 2} {lappend list $k}
    return $list
}

proc net_label {net layer x y {port 0}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
    if {$port} {
        port make
    }
}

# Row and channel cells

# A cell script sets its tables (transistors, arrays, chains, capacitors,
# rows, ports, probes, local, wide, spine_width, rail_net) and then calls
# the steps below in order. Parts stand in rows from the bottom, flush with
# the spines at the right, and every net runs on metal2 tracks in the
# channels between the rows. A number in a row leaves that much space.

# Collect every part with its kind, size and terminals
proc collect_parts {} {
    global transistors arrays chains parts
    set parts {}
    foreach {name kind w l nf nets} $transistors {
        lassign $nets drain gate source
        set contacts {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend contacts [expr {$k % 2 ? $drain : $source}]
        }
        dict set parts $name [list kind $kind w $w l $l nf $nf contacts $contacts \
            gates [lrepeat $nf $gate]]
    }
    foreach {name kind w l contacts gates} $arrays {
        dict set parts $name [list kind $kind w $w l $l nf [llength $gates] \
            contacts $contacts gates $gates]
    }
    foreach {name w l segments first last} $chains {
        dict set parts $name [list kind resistor w $w l $l nx $segments ends [list $first $last]]
    }
}

# Segment pitch of a resistor chain
proc segment_pitch {name} {
    global parts
    return [expr {[dict get $parts $name w] + 0.48}]
}

# Ring extents from the origin of a generated part
proc half_width {name} {
    global parts
    set part [dict get $parts $name]
    if {[dict get $part kind] eq "resistor"} {
        return [expr {[dict get $part nx] * [segment_pitch $name] / 2.0 + 0.41}]
    }
    return [expr {[dict get $part nf] * ([dict get $part l] + 0.29) / 2.0 + 0.815}]
}

proc half_height {name} {
    global parts
    set part [dict get $parts $name]
    switch [dict get $part kind] {
        resistor {return [expr {[dict get $part l] / 2.0 + 2.73}]}
        nfet {return [expr {[dict get $part w] / 2.0 + 0.955}]}
        pfet {return [expr {[dict get $part w] / 2.0 + 0.98}]}
    }
}

proc track_width {net} {
    global wide
    if {[dict exists $wide $net]} {return [lindex [dict get $wide $net] 0]}
    return 0.4
}

proc pin_width {net} {
    global wide
    if {[dict exists $wide $net]} {return [lindex [dict get $wide $net] 1]}
    return 0.4
}

# Terminals of a part: each diffusion net off the rail with its contacts and
# the contacts that carry its pins (all of them for a wide net), each run of
# fingers on one gate net, and the two ends of a resistor chain
proc terminals {name} {
    global parts rail_net
    set part [dict get $parts $name]
    set kind [dict get $part kind]
    if {$kind eq "resistor"} {
        lassign [dict get $part ends] first last
        set last_index [expr {[dict get $part nx] - 1}]
        return [list [list end $first 0 0] [list end $last $last_index $last_index]]
    }
    set rail [dict get $rail_net $kind]
    set contacts [dict get $part contacts]
    set others {}
    foreach net $contacts {
        if {$net ne $rail && $net ni $others} {lappend others $net}
    }
    set result {}
    foreach net $others {
        set members [lsearch -all -exact $contacts $net]
        set pins [expr {[track_width $net] > 0.4 ? $members : [lrange $members 0 0]}]
        lappend result [list diffusion $net $members $pins]
    }
    set gates [dict get $part gates]
    set first 0
    for {set j 1} {$j <= [llength $gates]} {incr j} {
        if {$j < [llength $gates] && [lindex $gates $j] eq [lindex $gates $first]} continue
        lappend result [list gate [lindex $gates $first] [list $first [expr {$j - 1}]] $first]
        set first $j
    }
    return $result
}

# Pin direction and position along the row: nfet gates and resistor ends
# leave upwards, nfet diffusions downwards, and a pfet the other way round
proc pin_direction {kind type} {
    if {$kind eq "pfet"} {
        return [expr {$type eq "gate" ? "down" : "up"}]
    }
    return [expr {$type eq "diffusion" ? "down" : "up"}]
}

proc pin_x {name x type index} {
    global parts
    set part [dict get $parts $name]
    if {$type eq "end"} {
        return [expr {$x + ($index - ([dict get $part nx] - 1) / 2.0) * [segment_pitch $name]}]
    }
    set pitch [expr {[dict get $part l] + 0.29}]
    set x [expr {$x + ($index - [dict get $part nf] / 2.0) * $pitch}]
    return [expr {$type eq "gate" ? $x + $pitch / 2.0 : $x}]
}

proc row_width {names} {
    set width 0.0
    foreach name $names {
        if {[string is double -strict $name]} {
            set width [expr {$width + $name}]
        } else {
            set width [expr {$width + 2.0 * [half_width $name] + 0.3}]
        }
    }
    return $width
}

# Lay out the rows flush with their right ends, next to the spines
proc place_rows {} {
    global rows parts right_edge placed row_height row_kind row_count
    set row_count [expr {[llength $rows] / 2}]
    set right_edge 0.0
    foreach {kind names} $rows {
        set right_edge [expr {max($right_edge, 1.0 + [row_width $names])}]
    }
    set placed {}
    set index 0
    foreach {kind names} $rows {
        set x [expr {round(($right_edge - [row_width $names]) * 100.0) / 100.0}]
        set height 0.0
        foreach name $names {
            if {[string is double -strict $name]} {
                set x [expr {$x + $name}]
                continue
            }
            if {[dict exists $placed $name]} {error "$name placed twice"}
            set half [half_width $name]
            dict set placed $name [list row $index x [expr {$x + $half}]]
            set x [expr {$x + 2.0 * $half + 0.3}]
            set height [expr {max($height, 2.0 * [half_height $name])}]
        }
        dict set row_height $index $height
        dict set row_kind $index $kind
        incr index
    }
    foreach name [dict keys $parts] {
        if {![dict exists $placed $name]} {error "$name is in no row"}
    }
}

# A net with pins from both sides of a zone takes one shared track between
# the two sections. A shared track must lie above any other shared track whose
# upward pin comes within 0.75 um of its own downward pin, so the shared
# tracks are put in that order; a net caught in a loop of such orders gets
# a track in each section instead.
proc order_shared {up down} {
    set shared {}
    foreach pin $up {
        set net [lindex $pin 0]
        if {$net ni $shared && [lsearch -exact -index 0 $down $net] >= 0} {lappend shared $net}
    }
    set below {}
    foreach net $shared {dict set below $net {}}
    foreach upper $up {
        lassign $upper low x_low
        if {$low ni $shared} continue
        foreach lower $down {
            lassign $lower high x_high
            if {$high eq $low || $high ni $shared || abs($x_low - $x_high) >= 0.75} continue
            if {$low ni [dict get $below $high]} {dict lappend below $high $low}
        }
    }
    set order {}
    set left $shared
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set waiting 0
            foreach other [dict get $below $net] {
                if {$other in $left} {set waiting 1}
            }
            if {!$waiting} {lappend ready $net}
        }
        if {![llength $ready]} {
            set left [lrange $left 1 end]
            continue
        }
        foreach net $ready {
            lappend order $net
            set left [lsearch -all -inline -not -exact $left $net]
        }
    }
    return $order
}

# Sort the pins into zones, zone r below row r, then stack the zones and
# rows: tracks at 0.2 um spacing, shared ones at 0.4 um, the sections of a
# zone 1 um apart so that pins from above and below never meet
proc plan_channels {} {
    global parts placed row_height row_count zone_pins track_y track_count row_base
    foreach zone [lsort -integer [concat [dict keys $row_height] $row_count]] {
        dict set zone_pins $zone up {}
        dict set zone_pins $zone down {}
    }
    dict for {name place} $placed {
        set row [dict get $place row]
        set kind [dict get $parts $name kind]
        foreach terminal [terminals $name] {
            lassign $terminal type net members pins
            set direction [pin_direction $kind $type]
            set zone [expr {$direction eq "up" ? $row + 1 : $row}]
            set list [dict get $zone_pins $zone $direction]
            foreach index $pins {
                lappend list [list $net [pin_x $name [dict get $place x] $type $index]]
            }
            dict set zone_pins $zone $direction $list
        }
    }

    set y 0.0
    set track_count {}
    foreach zone [lsort -integer [dict keys $zone_pins]] {
        set up [dict get $zone_pins $zone up]
        set down [dict get $zone_pins $zone down]
        set shared [order_shared $up $down]
        set start [expr {$y + 0.8}]
        set y $start
        foreach section {up shared down} {
            set nets {}
            if {$section eq "shared"} {
                set nets $shared
            } else {
                foreach pin [dict get $zone_pins $zone $section] {
                    set net [lindex $pin 0]
                    if {$net ni $nets && $net ni $shared} {lappend nets $net}
                }
            }
            set gap [expr {$section eq "shared" ? 0.4 : 0.2}]
            foreach net $nets {
                set width [track_width $net]
                set y [expr {$y + $width / 2.0}]
                if {$section eq "shared"} {
                    dict set track_y $zone up $net $y
                    dict set track_y $zone down $net $y
                } else {
                    dict set track_y $zone $section $net $y
                }
                dict lappend track_count $net $zone
                set y [expr {$y + $width / 2.0 + $gap}]
            }
            if {[llength $nets] && $section ne "down"} {set y [expr {$y + 0.8}]}
        }
        set y [expr {max($y + 0.6, $start + 3.0)}]
        if {$zone < $row_count} {
            dict set row_base $zone $y
            set y [expr {$y + [dict get $row_height $zone]}]
        }
    }
}

# Join the tracks of a local net with one metal3 jumper across the rows
# between them, at the free place nearest the middle of its pins. The jumper
# keeps 0.3 um of metal3 spacing to every pin and jumper of those zones.
proc free_x {net low high} {
    global zone_pins jumpers right_edge
    set blockers {}
    set own {}
    for {set zone $low} {$zone <= $high} {incr zone} {
        foreach direction {up down} {
            foreach pin [dict get $zone_pins $zone $direction] {
                lassign $pin other x
                lappend blockers [list $x [expr {[pin_width $other] / 2.0}]]
                if {$other eq $net} {lappend own $x}
            }
        }
    }
    dict for {other jumper} $jumpers {
        lassign $jumper x other_low other_high
        if {$other_low <= $high && $other_high >= $low} {lappend blockers [list $x 0.2]}
    }
    set middle [expr {round(([tcl::mathfunc::min {*}$own] + [tcl::mathfunc::max {*}$own]) * 100.0) / 200.0}]
    for {set step 0} {$step < 600} {incr step} {
        set x [expr {$middle + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.05}]
        if {$x < 1.0 || $x > $right_edge - 0.5} continue
        set clear 1
        foreach blocker $blockers {
            lassign $blocker other half
            if {abs($x - $other) < $half + 0.51} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
    }
    return {}
}

# Choose the nets that need a spine (rails, ports, capacitor plates, wide
# nets and nets on several tracks), join local nets by jumpers instead,
# and order the spines: narrow nets first, then the given ones (the wide
# spines and any narrow net that should stand among them)
proc plan_spines {outer_order} {
    global ports capacitors track_count local spine_width right_edge
    global spine_nets jumpers spine_order spine_x spine_right
    set spine_nets {vin gnd}
    foreach net $ports {
        if {$net ni $spine_nets} {lappend spine_nets $net}
    }
    foreach row $capacitors {
        foreach {name side top_net bottom_net} $row {
            foreach net [list $top_net $bottom_net] {
                if {$net ni $spine_nets} {lappend spine_nets $net}
            }
        }
    }

    set jumpers {}
    dict for {net zones} $track_count {
        if {$net ni $local || [llength $zones] < 2} continue
        set low [tcl::mathfunc::min {*}$zones]
        set high [tcl::mathfunc::max {*}$zones]
        set x [free_x $net $low $high]
        if {$x ne ""} {dict set jumpers $net [list $x $low $high]}
    }
    dict for {net zones} $track_count {
        if {([llength $zones] > 1 || [dict exists $spine_width $net]) && $net ni $spine_nets
                && ![dict exists $jumpers $net]} {
            lappend spine_nets $net
        }
    }

    set spine_order {}
    foreach net [lsort $spine_nets] {
        if {![dict exists $spine_width $net] && $net ni $outer_order} {lappend spine_order $net}
    }
    lappend spine_order {*}$outer_order
    set x [expr {$right_edge + 1.0}]
    foreach net $spine_order {
        set width [expr {[dict exists $spine_width $net] ? [dict get $spine_width $net] : 0.4}]
        set x [expr {$x + $width / 2.0}]
        dict set spine_x $net $x
        set x [expr {$x + $width / 2.0 + 0.4}]
    }
    set spine_right $x
}

proc spine_half {net} {
    global spine_width
    if {[dict exists $spine_width $net]} {return [expr {[dict get $spine_width $net] / 2.0}]}
    return 0.2
}

# Vias over a box, each with its landing metal
proc via_box {via x1 y1 x2 y2} {
    set layers {via1 {metal1 metal2 0.03} via2 {metal2 metal3 0.06} via3 {metal3 metal4 0.04}}
    lassign [dict get $layers $via] lower upper margin
    rect $lower [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $upper [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $via $x1 $y1 $x2 $y2
}

# Remember a pin and the span that its net covers on a track or spine
set pins {}
proc add_pin {net x y direction zone} {
    global pins
    lappend pins [list $net $x $y $direction $zone]
}

proc extend {net key value} {
    global reach
    if {[dict exists $reach $net $key]} {
        lassign [dict get $reach $net $key] low high
        dict set reach $net $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        dict set reach $net $key [list $value $value]
    }
}
set reach {}

# Start the cell
proc start_cell {} {
    global top devices nmos pmos pins reach
    snap internal
    cellname create $top
    load $top
    set devices {}
    set nmos sky130_fd_pr__nfet_g5v0d10v5
    set pmos sky130_fd_pr__pfet_g5v0d10v5
    set pins {}
    set reach {}
}

# Draw one transistor or array: rail contacts to the ring, other diffusion
# nets on metal2 straps 0.6 um apart from the rail side, gates joined on
# metal1 finger group by finger group
proc draw_mos {name row} {
    global parts rail_net
    set part [dict get $parts $name]
    set kind [dict get $part kind]
    set w [dict get $part w]
    set rail [dict get $rail_net $kind]
    set contacts [dict get $part contacts]

    set rail_contacts [lsearch -all -exact $contacts $rail]
    if {[llength $rail_contacts]} {to_ring $name $rail_contacts}

    set centre [gate_y $name]
    set bottom [expr {$centre - $w / 2.0}]
    set upper [expr {$centre + $w / 2.0}]
    set pad [pad_y $name]
    set reach [expr {[field $name l] / 2.0 - 0.02}]
    set level 0
    set diffusions [llength [lsearch -all -exact -index 0 [terminals $name] diffusion]]

    # A finger under 1 um has no room for two straps, so its single
    # contacts share one level
    set step [expr {$w < 1.0 ? 0.0 : 0.6}]
    foreach terminal [terminals $name] {
        lassign $terminal type net members pins
        set direction [pin_direction $kind $type]
        set zone [expr {$direction eq "up" ? $row + 1 : $row}]

        # Gate group: one strap over the finger pads, a pin off the first
        if {$type eq "gate"} {
            lassign $members first last
            rect metal1 [expr {[finger_x $name $first] - $reach}] [expr {$pad - 0.115}] \
                [expr {[finger_x $name $last] + $reach}] [expr {$pad + 0.115}]
            set x [finger_x $name $first]
            set y [expr {$kind eq "nfet" ? $pad + 0.3 : $pad - 0.3}]
            wire metal1 0.32 $x $pad $x $y
            via1 $x $y
            add_pin $net $x $y $direction $zone
            continue
        }

        # Diffusion net: a wide net alone on its device gets a wide strap
        if {$diffusions == 1 && [track_width $net] > 0.4} {
            set y $centre
            set strap [expr {min($w - 1.0, 2.0)}]
        } elseif {$kind eq "nfet"} {
            set y [expr {$bottom + 0.1 + $step * $level}]
            set strap 0.4
            if {$y > $upper - 0.14} {error "$name: no room for $net"}
        } else {
            set y [expr {$upper - 0.1 - $step * $level}]
            set strap 0.4
            if {$y < $bottom + 0.1} {error "$name: no room for $net"}
        }
        foreach k $members {
            set x [contact_x $name $k]
            if {$strap > 0.4} {
                via_box via1 [expr {$x - 0.13}] [expr {$y - $strap / 2.0 + 0.1}] \
                    [expr {$x + 0.13}] [expr {$y + $strap / 2.0 - 0.1}]
            } else {
                via1 $x $y
            }
        }
        if {[llength $members] > 1} {
            wire metal2 $strap [contact_x $name [lindex $members 0]] $y \
                [contact_x $name [lindex $members end]] $y
        }
        foreach k $pins {
            add_pin $net [contact_x $name $k] $y $direction $zone
        }
        incr level
    }
}

# Draw a resistor chain: segments joined alternately at the top and bottom
# heads, both ends at the top
proc draw_chain {name row} {
    global parts
    set segments [dict get $parts $name nx]
    set x0 [field $name x]
    set y0 [field $name y]
    set head [expr {[dict get $parts $name l] / 2.0 + 1.0}]
    for {set j 0} {$j < $segments - 1} {incr j} {
        set left [pin_x $name $x0 end $j]
        set y [expr {$j % 2 ? $y0 + $head : $y0 - $head}]
        rect metal1 [expr {$left - 0.125}] [expr {$y - 0.25}] \
            [expr {$left + [segment_pitch $name] + 0.125}] [expr {$y + 0.25}]
    }
    foreach terminal [terminals $name] {
        lassign $terminal type net index
        set x [pin_x $name $x0 end $index]
        set y [expr {$y0 + $head + 0.5}]
        via1 $x $y
        add_pin $net $x $y up [expr {$row + 1}]
    }
}

# Place and draw the rows
proc draw_parts {} {
    global placed parts row_base row_height nmos pmos
    set nring {topc 1 botc 0 viagb 100}
    set pring {topc 0 botc 1 viagt 100}
    dict for {name place} $placed {
        set row [dict get $place row]
        set x [dict get $place x]
        set part [dict get $parts $name]
        set base [dict get $row_base $row]
        set half [half_height $name]
        switch [dict get $part kind] {
            nfet {
                device $name $nmos $x [expr {$base + $half}] w [dict get $part w] \
                    l [dict get $part l] nf [dict get $part nf] {*}$nring
                draw_mos $name $row
            }
            pfet {
                set ceiling [expr {$base + [dict get $row_height $row]}]
                device $name $pmos $x [expr {$ceiling - $half}] w [dict get $part w] \
                    l [dict get $part l] nf [dict get $part nf] {*}$pring
                draw_mos $name $row
            }
            resistor {
                set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [dict get $part w]]]
                device $name $type $x [expr {$base + $half}] \
                    l [dict get $part l] nx [dict get $part nx] viagb 100
                draw_chain $name $row
            }
        }
    }
}

# Draw the rails and join them to their spines
proc draw_rails {} {
    global row_kind row_base row_height rail_net spine_x
    dict for {row kind} $row_kind {
        set net [dict get $rail_net $kind]
        if {$kind eq "pfet"} {
            set edge [expr {[dict get $row_base $row] + [dict get $row_height $row]}]
            set y1 [expr {$edge - 0.4}]
            set y2 [expr {$edge + 1.1}]
        } else {
            set edge [dict get $row_base $row]
            set y1 [expr {$edge - 1.1}]
            set y2 [expr {$edge + 0.4}]
        }
        set x [dict get $spine_x $net]
        set half [spine_half $net]
        rect metal1 0.6 $y1 [expr {$x + $half}] $y2

        # Keep the rail's vias inside the row, clear of the tracks that pass
        set inner [expr {$kind eq "pfet" ? $edge - 0.2 : $edge + 0.2}]
        foreach via {via1 via2} size {0.13 0.14} {
            via_box $via [expr {$x - $half + 0.1}] [expr {$inner - $size}] \
                [expr {$x + $half - 0.1}] [expr {$inner + $size}]
        }
        extend $net spine $y1
        extend $net spine $y2
    }
}

# Draw the pins down or up to their tracks
proc draw_pins {} {
    global pins track_y
    set ends {}
    foreach pin $pins {
        lassign $pin net x y direction zone
        set track [dict get $track_y $zone $direction $net]
        set width [pin_width $net]
        via2 $x $y
        wire metal3 $width $x $y $x $track
        extend $net [list $zone $direction] $x

        # Join the ends of one net that meet on a shared track from both
        # sides. Closer than the via2 spacing allows, the later end lands on
        # the earlier one's via instead of its own.
        set own_via 1
        foreach end $ends {
            lassign $end other other_x other_track
            if {$other eq $net && $other_track == $track && abs($other_x - $x) < 1.0} {
                wire metal3 0.4 $other_x $track $x $track
                if {abs($other_x - $x) < 0.48} {set own_via 0}
            }
        }
        if {$own_via} {via2 $x $track}
        lappend ends [list $net $x $track]
    }
}

# Draw the jumpers of local nets
proc draw_jumpers {} {
    global jumpers track_y
    dict for {net jumper} $jumpers {
        set x [lindex $jumper 0]
        set levels {}
        dict for {zone sections} $track_y {
            dict for {section nets} $sections {
                if {![dict exists $nets $net]} continue
                set y [dict get $nets $net]
                extend $net [list $zone $section] $x
                if {$y ni $levels} {
                    via2 $x $y
                    lappend levels $y
                }
            }
        }
        wire metal3 0.4 $x [tcl::mathfunc::min {*}$levels] $x [tcl::mathfunc::max {*}$levels]
    }
}

# Draw the tracks and their spine ends
proc draw_tracks {} {
    global track_y reach spine_nets spine_x
    dict for {zone sections} $track_y {
        dict for {section nets} $sections {
            dict for {net y} $nets {
                lassign [dict get $reach $net [list $zone $section]] x1 x2

                # A shared track spans the pins of both sides
                set other [expr {$section eq "up" ? "down" : "up"}]
                if {[dict exists $sections $other $net] && [dict get $sections $other $net] == $y} {
                    lassign [dict get $reach $net [list $zone $other]] low high
                    set x1 [expr {min($x1, $low)}]
                    set x2 [expr {max($x2, $high)}]
                }
                if {$net in $spine_nets} {
                    set spine [dict get $spine_x $net]
                    set x1 [expr {min($x1, $spine)}]
                    set x2 [expr {max($x2, $spine)}]
                    set half [spine_half $net]
                    set track_half [expr {[track_width $net] / 2.0}]
                    via_box via2 [expr {$spine - $half + 0.06}] [expr {$y - $track_half + 0.06}] \
                        [expr {$spine + $half - 0.06}] [expr {$y + $track_half - 0.06}]
                    extend $net spine $y
                }
                wire metal2 [track_width $net] $x1 $y $x2 $y
            }
        }
    }
}

# Place the parts and plan the channels and spines
proc plan_cell {outer_order} {
    collect_parts
    place_rows
    plan_channels
    plan_spines $outer_order
}

# Draw the parts, rails, pins, jumpers and tracks
proc draw_cell {} {
    start_cell
    draw_parts
    draw_rails
    draw_pins
    draw_jumpers
    draw_tracks
}

# Stack the capacitors in rows from the given height. Each plate runs down
# on metal4 to its own level under the row, then left to its spine, the
# leftmost plate on the highest level so that no run crosses another
# plate's drop.
proc stack_capacitors {y} {
    global capacitors spine_right spine_x
    foreach row $capacitors {
        set levels [expr {[llength $row] / 2}]
        set y [expr {$y + 1.0 + $levels * 1.0}]
        set x [expr {$spine_right + 1.0}]
        set level 0
        set height 0.0
        foreach {name side top_net bottom_net} $row {
            set origin_x [expr {$x + $side / 2.0 + 0.93}]
            set origin_y [expr {$y + $side / 2.0 + 0.2}]
            device $name sky130_fd_pr__cap_mim_m3_1 $origin_x $origin_y w $side l $side \
                wmax $side lmax $side
            set plate_x [expr {$origin_x - 0.73}]
            set strap_x [expr {$origin_x + $side / 2.0 + 0.67}]
            set plate_y [expr {$origin_y - $side / 2.0 + 1.2}]
            foreach net [list $top_net $bottom_net] from [list $plate_x $strap_x] {
                set run [expr {$y - 1.0 - $level}]
                set to [dict get $spine_x $net]
                wire metal4 0.5 $from $plate_y $from $run
                wire metal4 0.5 $to $run $from $run
                via3 $to $run
                extend $net spine $run
                incr level
            }
            set x [expr {$x + $side + 1.93 + 1.5}]
            set height [expr {max($height, $side + 0.4)}]
        }
        set y [expr {$y + $height}]
    }
}

# Draw the spines
proc draw_spines {} {
    global spine_order reach spine_x
    foreach net $spine_order {
        lassign [dict get $reach $net spine] y1 y2
        set x [dict get $spine_x $net]
        set half [spine_half $net]
        rect metal3 [expr {$x - $half}] [expr {$y1 - 0.3}] [expr {$x + $half}] [expr {$y2 + 1.2}]
    }
}

# Label ports and probed nets on their spines, or on their one track,
# clear of the vias
proc label_nets {} {
    global ports probes spine_nets reach spine_x track_count track_y
    foreach net [concat $ports $probes] {
        set port [expr {$net in $ports}]
        if {$net in $spine_nets} {
            lassign [dict get $reach $net spine] y1 y2
            net_label $net metal3 [dict get $spine_x $net] [expr {$y2 + 0.95}] $port
        } else {
            set zone [lindex [dict get $track_count $net] 0]
            foreach section {up down} {
                if {[dict exists $track_y $zone $section $net]} {
                    lassign [dict get $reach $net [list $zone $section]] x1 x2
                    net_label $net metal2 [expr {$x1 + 0.4}] [dict get $track_y $zone $section $net] $port
                    break
                }
            }
        }
    }
}

# Check and write the cell
proc finish_cell {} {
    global top output devices spine_order
    select top cell
    set bounds [lmap value [box values] {expr {$value / 200.0}}]
    drc check
    drc catchup
    puts "$top: [llength [dict keys $devices]] generated parts, [llength $spine_order] spines,\
        [format %.1f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x\
        [format %.1f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um, DRC count [drc list count total]"
    file mkdir [file dirname $output]
    gds write $output
    puts "$top: wrote $output"
    quit -noprompt
}
