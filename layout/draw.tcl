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
