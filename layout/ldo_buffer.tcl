# ldo_buffer layout

set output build/layout/ldo_buffer.gds
set top ldo_buffer
source [file join [file dirname [info script]] draw.tcl]

# Transistors: finger width, length, fingers, then drain, gate and source.
# Every finger of a device has the same width, so its W is width times
# fingers. Devices of 20 um or more keep fingers of at least 20 um, which
# leaves them in the model bin of the one wide device that the schematic was
# designed with; narrower fingers changed the loop at ss_cold (see the design
# notes). MPAB is drawn in two halves on either side of MPIN.
set transistors {
    MNNB  nfet 4    2   1  {nbb nbb gnd}
    MNCP  nfet 1    8   1  {vcp vcn gnd}
    MNCB  nfet 1    8   1  {vcn vcn gnd}
    MNAB  nfet 8    2   1  {pab nbb gnd}
    MNBA  nfet 0.8  1   1  {abx iadapt gnd}
    MNBAL nfet 24   2   2  {pab nbb abx}
    MNOC  nfet 8    1   1  {pg vcn nc}
    MNA   nfet 20   1   2  {iadapt iadapt gnd}
    MNIV  nfet 1    0.5 1  {nover over_enable gnd}
    MNUB  nfet 4    2   1  {nub nub gnd}
    MNSU  nfet 1    0.5 1  {gu nunder nub}
    MNU1  nfet 32   2   2  {yc gu gnd}
    MNH1  nfet 1    0.5 1  {y0 nunder gnd}
    MNOB  nfet 4    2   1  {nob nob gnd}
    MNSO  nfet 1    0.5 1  {go nover nob}
    MNO1L nfet 24   2   4  {ol nbb gnd}
    MNO1  nfet 24   2   4  {oc go ol}
    MNSK  nfet 10   0.5 10 {out sd gnd}
    MNIU  nfet 1    0.5 1  {nunder under_enable gnd}
    MNU1C nfet 8    1   1  {y0 vcn yc}
    MNCR  nfet 20   2   10 {ycl ycl ycr}
    MNYR  nfet 1    0.5 1  {ycr ycr gnd}
    MNCL  nfet 4    2   1  {vin ycl y0}
    MNH2  nfet 1    0.5 1  {ycl nunder gnd}
    MNYD  nfet 1    0.5 1  {y0 y0 gnd}
    MNFY  nfet 8    0.5 1  {fyc y0 gnd}
    MNFYC nfet 8    0.5 1  {fd vcn fyc}
    MNPDD nfet 1    0.5 1  {pdd pdd gnd}
    MNPDS nfet 8    2   1  {pdd nbb gnd}
    MNPD  nfet 8    0.5 1  {pg pdd gnd}
    MNO1C nfet 8    1   1  {a0 vcn oc}
    MNAR  nfet 2    2   1  {acl nbb gnd}
    MNSD  nfet 4    0.5 1  {sd sd gnd}
    MNUY  nfet 2    0.5 1  {pud sd gnd}
    MPBB  pfet 8    2   1  {ibias ibias vin}
    MPNB  pfet 4    2   1  {nbc ibias vin}
    MPNBC pfet 4    1   1  {nbb vcp nbc}
    MPCB  pfet 4    2   1  {vcn ibias vin}
    MPCP  pfet 1    8   1  {vcp vcp vin}
    MPABA pfet 5    2   1  {pab pab vin}
    MPIN  pfet 5    2   1  {inc pab vin}
    MPABB pfet 5    2   1  {pab pab vin}
    MPINC pfet 4    1   1  {in vcp inc}
    MPO   pfet 10   2   1  {pg pgate vin}
    MPREP pfet 7.5  0.5 3  {iadapt pg vin}
    MPIV  pfet 1    0.5 1  {nover over_enable vin}
    MPUB  pfet 4    2   1  {nubc ibias vin}
    MPUBC pfet 4    1   1  {nub vcp nubc}
    MPSU  pfet 1    0.5 1  {gu under_enable nub}
    MPU1  pfet 24   2   2  {yt ibias vin}
    MPF   pfet 10   0.5 10 {out fd vin}
    MPOB  pfet 2    2   1  {nobc ibias vin}
    MPOBC pfet 2    1   1  {nob vcp nobc}
    MPSO  pfet 1    0.5 1  {go over_enable nob}
    MPH3  pfet 1    0.5 1  {a0 over_enable vin}
    MPIU  pfet 1    0.5 1  {nunder under_enable vin}
    MPU1C pfet 6    1   1  {y0 vcp yt}
    MPYR  pfet 2    2   1  {ycl ibias vin}
    MPFD  pfet 4    0.5 1  {fd fd vin}
    MPPY  pfet 2    0.5 1  {pyc fd vin}
    MPPYC pfet 2    0.5 1  {pdd vcp pyc}
    MPO1  pfet 32   2   2  {ot ibias vin}
    MPO1C pfet 6    1   1  {a0 vcp ot}
    MPCR  pfet 24   2   2  {acl acl acr}
    MPAR  pfet 1    0.5 1  {acr acr vin}
    MPCL  pfet 4    2   1  {gnd acl a0}
    MPH4  pfet 1    0.5 1  {acl over_enable vin}
    MPAD  pfet 1    0.5 1  {a0 a0 vin}
    MPSY  pfet 8    0.5 1  {syc a0 vin}
    MPSYC pfet 8    0.5 1  {sd vcp syc}
    MPUD  pfet 1    1   1  {pud pud vin}
    MPUS  pfet 1    2   1  {pud ibias vin}
    MPPU  pfet 8    1   1  {pg pud vin}
}

# Interdigitated array of the input mirror: finger width and length, the net
# of every diffusion contact from the left, then the gate net of every
# finger. The dummy pairs at both ends are shorted to the rail.
set arrays {
    MNIO nfet 4 4 {gnd gnd gnd nc gnd in gnd nc gnd gnd gnd}
                  {gnd gnd in in in in in in gnd gnd}
}

# Resistor chains of res_high_po_0p35: segment length, segments in series,
# nets at both ends. RU is RDU2 then RDU1, RO is RDO2 then RDO1, RP is RPG2
# then RPG1.
set chains {
    RU 30 36 gu nub
    RO 30 36 go nob
    RP 30 18 pgate pab
}

# Capacitors above CM, row by row from the bottom: side, top plate net,
# bottom plate net
set capacitors {
    {CDU 27 sense gu  CDO 27 sense go}
    {CC 22.4 in pgate  CDVN 22.4 vcn gnd  CDNB 16 nbb gnd}
    {CDVP 22.4 vin vcp  CDPB 16 vin ibias}
}
set miller_side 70

# Rows from the bottom edge. An nfet or resistor row has its gnd rail at the
# bottom, a pfet row its vin rail at the top. The devices of each detector
# node stand together in the right half of the first three rows.
set rows {
    nfet {MNCR MNYR MNBAL MNA MNOB MNUB MNU1 MNIV MNAR MNO1L MNO1 MNO1C MNSO
          MNSD MNUY MNSK}
    pfet {MPIV MPOBC MPNBC MPUBC MPIU MPSU MPFD MPPY MPF MPU1C MPPYC MPO1C MPAR
          MPCL MPH4 MPAD MPH3 MPSY MPSYC MPSO MPUD MPUS MPPU}
    nfet {MNSU MNFYC MNFY MNYD MNCL MNH1 MNU1C MNPDD MNPDS MNPD MNIU MNH2 MNCP
          MNCB}
    pfet {MPCR MPU1 MPBB MPO1 MPNB MPCB MPUB MPOB MPYR MPCP MPINC MPABA MPIN
          MPABB MPO MPREP}
    nfet {MNNB MNAB MNBA MNIO MNOC}
    resistor {RU RO RP}
}

set ports {vin gnd in pg out sense over_enable under_enable ibias iadapt}
set probes {gu go y0 fd a0 sd pdd pud ycl acl}

# Detector and cascode nets, joined by jumpers instead of spines
set local {y0 fd a0 sd pdd pud ycl acl yc yt oc ot syc fyc pyc acr ycr}

# Wide nets: track width, pin width
set wide {out {1.5 0.8} pg {1.0 0.4}}
set spine_width {vin 2.0 gnd 2.0 pg 1.5 out 3.0}
set rail_net {nfet gnd pfet vin resistor gnd}

# Collect every part with its kind, size and terminals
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
foreach {name l segments first last} $chains {
    dict set parts $name [list kind resistor l $l nx $segments ends [list $first $last]]
}

# Ring extents from the origin of a generated part
proc half_width {name} {
    global parts
    set part [dict get $parts $name]
    if {[dict get $part kind] eq "resistor"} {
        return [expr {[dict get $part nx] * 0.83 / 2.0 + 0.41}]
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
        return [expr {$x + ($index - ([dict get $part nx] - 1) / 2.0) * 0.83}]
    }
    set pitch [expr {[dict get $part l] + 0.29}]
    set x [expr {$x + ($index - [dict get $part nf] / 2.0) * $pitch}]
    return [expr {$type eq "gate" ? $x + $pitch / 2.0 : $x}]
}

# Lay out the rows flush with their right ends, next to the spines
proc row_width {names} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + 2.0 * [half_width $name] + 0.3}]
    }
    return $width
}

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

# Sort the pins into zones: zone r lies below row r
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

# Stack the zones and rows: tracks at 0.2 um spacing, shared ones at 0.4 um,
# the sections of a zone 1 um apart so that pins from above and below never
# meet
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

# Nets that need a spine: rails, ports, capacitor plates, wide nets and
# nets on several tracks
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

# Order the spines: narrow nets first, then vin, gnd, pg and out next to CM
set spine_order {}
foreach net [lsort $spine_nets] {
    if {![dict exists $spine_width $net]} {lappend spine_order $net}
}
lappend spine_order vin gnd pg out
set x [expr {$right_edge + 1.0}]
foreach net $spine_order {
    set width [expr {[dict exists $spine_width $net] ? [dict get $spine_width $net] : 0.4}]
    set x [expr {$x + $width / 2.0}]
    dict set spine_x $net $x
    set x [expr {$x + $width / 2.0 + 0.4}]
}
set spine_right $x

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
snap internal
cellname create $top
load $top
set devices {}
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5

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
            set y [expr {$bottom + 0.1 + 0.6 * $level}]
            set strap 0.4
            if {$y > $upper - 0.14} {error "$name: no room for $net"}
        } else {
            set y [expr {$upper - 0.1 - 0.6 * $level}]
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
            [expr {$left + 0.955}] [expr {$y + 0.25}]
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
            device $name sky130_fd_pr__res_high_po_0p35 $x [expr {$base + $half}] \
                l [dict get $part l] nx [dict get $part nx] viagb 100
            draw_chain $name $row
        }
    }
}

# Draw the rails and join them to their spines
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

# Draw the pins down or up to their tracks
set ends {}
foreach pin $pins {
    lassign $pin net x y direction zone
    set track [dict get $track_y $zone $direction $net]
    set width [pin_width $net]
    via2 $x $y
    wire metal3 $width $x $y $x $track
    via2 $x $track
    extend $net [list $zone $direction] $x

    # Join the ends of one net that meet on a shared track from both sides
    foreach end $ends {
        lassign $end other other_x other_track
        if {$other eq $net && $other_track == $track && abs($other_x - $x) < 1.0} {
            wire metal3 0.4 $other_x $track $x $track
        }
    }
    lappend ends [list $net $x $track]
}

# Draw the jumpers of local nets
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

# Draw the tracks and their spine ends
dict for {zone sections} $track_y {
    dict for {section nets} $sections {
        dict for {net y} $nets {
            lassign [dict get $reach $net [list $zone $section]] x1 x2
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

# Place the Miller capacitor at the right edge: its bottom plate joins the
# out spine on metal3, its top plate reaches the pg spine on metal4
set cm_x [expr {$spine_right + 1.0 + $miller_side / 2.0 + 0.93}]
set cm_y [expr {$miller_side / 2.0 + 1.0}]
device CM sky130_fd_pr__cap_mim_m3_1 $cm_x $cm_y w $miller_side l $miller_side \
    wmax $miller_side lmax $miller_side
set out_x [dict get $spine_x out]
rect metal3 [expr {$out_x - 1.5}] [expr {$cm_y - $miller_side / 2.0}] \
    [expr {$cm_x - $miller_side / 2.0 - 0.8}] [expr {$cm_y + $miller_side / 2.0}]
extend out spine [expr {$cm_y - $miller_side / 2.0}]
extend out spine [expr {$cm_y + $miller_side / 2.0}]
set pg_x [dict get $spine_x pg]
set band_top [expr {$cm_y + $miller_side / 2.0 - 1.0}]
set band_bottom [expr {$band_top - 8.0}]
rect metal4 [expr {$pg_x - 0.75}] $band_bottom [expr {$cm_x - $miller_side / 2.0}] $band_top
via_box via3 [expr {$pg_x - 0.6}] [expr {$band_bottom + 0.1}] [expr {$pg_x + 0.6}] [expr {$band_top - 0.1}]
extend pg spine $band_bottom
extend pg spine $band_top

# Stack the other capacitors above CM. Each plate runs down on metal4 to its
# own level under the row, then left to its spine, the leftmost plate on the
# highest level so that no run crosses another plate's drop.
set y [expr {$cm_y + $miller_side / 2.0 + 0.2}]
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

# Draw the spines
foreach net $spine_order {
    lassign [dict get $reach $net spine] y1 y2
    set x [dict get $spine_x $net]
    set half [spine_half $net]
    rect metal3 [expr {$x - $half}] [expr {$y1 - 0.3}] [expr {$x + $half}] [expr {$y2 + 1.2}]
}

# Label ports and probed nets on their spines, or on their one track,
# clear of the vias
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

# Check and write the cell
select top cell
set bounds [lmap value [box values] {expr {$value / 200.0}}]
drc check
drc catchup
puts "ldo_buffer: [llength [dict keys $devices]] generated parts, [llength $spine_order] spines,\
    [format %.1f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x\
    [format %.1f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um, DRC count [drc list count total]"
file mkdir [file dirname $output]
gds write $output
puts "ldo_buffer: wrote $output"
quit -noprompt
