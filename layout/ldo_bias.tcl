# ldo_bias layout

set output build/layout/ldo_bias.gds
set top ldo_bias
source [file join [file dirname [info script]] draw.tcl]

# Start the cell
snap internal
cellname create ldo_bias
load ldo_bias
set devices {}
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5

# Ring metal covers the middle half of a side only, so that the contacts of
# abutting rings never come closer than their spacing rule
set nring {topc 1 botc 0 viagb 50}
set pring {topc 0 botc 1 viagt 50}

# Place the nfet row: start-up kick, cascode, follower, then the ngate mirror
set row_gate 15.0
set row_y [expr {$row_gate + 0.155}]
device MS3 $nmos 3.0 $row_y w 1 l 2 nf 1 {*}$nring viagb 100
device MNC $nmos 7.0 $row_y w 5 l 1 nf 1 {*}$nring viagb 100
device MNB $nmos 16.0 $row_y w 25 l 1 nf 8 {*}$nring

# Mirror rings are kept apart, because rings that share a side bring the
# high-voltage n implants of neighbouring drains closer than 0.7 um
set x 27.0
foreach name {MS2 MN3 MN2A MN2B MNA MN2C MN2D MN4} {
    device $name $nmos $x $row_y w 25 l 2 nf 2 {*}$nring
    set x [expr {$x + 6.52}]
}

# Place the pfet row: MP1 and MP3 as ABBA halves, their cascodes likewise
set prow_gate 47.0
set prow_y [expr {$prow_gate - 0.18}]
set x 5.96
foreach name {MP1A MP3A MP3B MP1B} {
    device $name $pmos $x $prow_y w 20 l 4 nf 2 {*}$pring
    set x [expr {$x + 9.92}]
}
set x [expr {$x - 9.92 + 4.96 + 4.62}]
foreach name {MP1CA MP3CA MP3CB MP1CB} {
    device $name $pmos $x $prow_y w 20 l 0.5 nf 10 {*}$pring
    set x [expr {$x + 9.24}]
}

# Stack the pull-up chain above the pfet row, its lowest ring tied to vin
set chain_x 12.6
set chain_y 59.5
for {set index 1} {$index <= 8} {incr index} {
    set y [expr {$chain_y + ($index - 1) * 2.09}]
    set tie [expr {$index == 1 ? 100 : 0}]
    device MSU$index $pmos $chain_x $y w 0.42 l 20 nf 1 topc 1 botc 0 viagb $tie
}

# Place the resistors and the capacitor
device R1 sky130_fd_pr__res_high_po_0p35 80.5 42.345 l 76 viagb 100
device R3 sky130_fd_pr__res_high_po_0p35 85.885 54.345 l 100 nx 8 viagb 100
device CC sky130_fd_pr__cap_mim_m3_1 57.0 86.0 w 40 l 40 wmax 40 lmax 40

# Draw the supply rails
rect metal1 0.6 0.9 89.6 1.9
rect metal1 1.0 57.3 78.0 57.8
rect metal1 $chain_x 57.3 [expr {$chain_x + 9.0}] [expr {$chain_y - 0.9}]

# Tie gnd-source nfets and the small rings to gnd
to_ring MS3 {1}
foreach name {MS2 MN3 MNA MN4} {
    to_ring $name {1}
}
wire metal1 0.4 3.0 1.4 3.0 [expr {$row_y - 1.31}]
wire metal1 0.4 7.0 1.4 7.0 [expr {$row_y - 3.31}]

# Tie the MP1 and MP3 sources to vin
foreach name {MP1A MP3A MP3B MP1B} {
    to_ring $name {1}
}

# Draw the ngate mirror: gate strap, cascode drains, resistor sources
set strap_y [pad_y MS2]
rect metal1 22.8 [expr {$strap_y - 0.115}] 83.14 [expr {$strap_y + 0.115}]
set casc_y [expr {$row_gate + 2.0}]
set nres_y [expr {$row_gate + 4.0}]
set ngate_y [expr {$row_gate + 6.0}]
foreach name {MN2A MN2B MN2C MN2D} {
    taps $name {0 2} $casc_y
    taps $name {1} $nres_y
}
track $casc_y [contact_x MNC 1] [contact_x MN2D 2]
track $nres_y [contact_x MN2A 1] 80.5

# Draw the local drain tracks of the mirror outputs
foreach name {MS2 MN3 MNA MN4} {
    taps $name {0 2} $row_gate
    track $row_gate [contact_x $name 0] [contact_x $name 2]
}

# Draw the follower and cascode: pgate drains, ngate and casc sources
taps MS3 {0} $row_gate
taps MNC {0} $row_gate
taps MNC {1} $casc_y
taps MNB [even 8] $row_gate
taps MNB [odd 8] $ngate_y
track $row_gate [contact_x MS3 0] [contact_x MNB 8]
track $ngate_y [contact_x MNB 1] 23.0
wire metal2 0.4 23.0 $ngate_y 23.0 $strap_y
via1 23.0 $strap_y

# Carry ngate to the foot of R3 and nres to the head of R1
set bottom_terminal 3.35
set r1_head 81.34
via1 82.98 $strap_y
wire metal2 0.4 82.98 $strap_y 82.98 $bottom_terminal
via1 82.98 $bottom_terminal
wire metal2 0.4 80.5 $nres_y 80.5 $r1_head
via1 80.5 $r1_head

# Bring out the output currents at the bottom edge
foreach name {MN3 MN4} {
    set x [contact_x $name 1]
    wire metal2 0.4 $x $row_gate $x 0.0
}

# Draw the pfet row tracks
set pmid1_y [expr {$prow_gate + 6.0}]
set pmid3_y [expr {$prow_gate + 3.0}]
set drive_y [expr {$prow_gate - 3.0}]
set pgate_y [expr {$prow_gate - 6.0}]
taps MP1A {0 2} $pmid1_y
taps MP1B {0 2} $pmid1_y
taps MP3A {0 2} $pmid3_y
taps MP3B {0 2} $pmid3_y
foreach name {MP1CA MP1CB} {
    taps $name [odd 10] $pmid1_y
    taps $name [even 10] $pgate_y
}
foreach name {MP3CA MP3CB} {
    taps $name [odd 10] $pmid3_y
    taps $name [even 10] $drive_y
}
track $pmid1_y [contact_x MP1A 0] [contact_x MP1CB 9]
track $pmid3_y [contact_x MP3A 0] [contact_x MP3CB 9]
track $drive_y [contact_x MP3CA 0] [contact_x MP3CB 10]
track $pgate_y 17.0 [contact_x MP1CB 10]

# Join every pfet gate, and the pgate drains to them
gate_strap MP1A 0 0
set pstrap_y [pad_y MP1A]
rect metal1 [contact_x MP1A 0] [expr {$pstrap_y - 0.115}] \
    [contact_x MP1CB 10] [expr {$pstrap_y + 0.115}]
wire metal2 0.4 17.0 $pgate_y 17.0 $pstrap_y
via1 17.0 $pstrap_y

# Run pgate down to the follower drains
wire metal3 0.5 18.0 $pgate_y 18.0 $row_gate
via2 18.0 $pgate_y
via2 18.0 $row_gate

# Run drive from the capacitor through the pfet row to MNA
set channel_drive 29.4
wire metal3 0.5 52.0 61.5 52.0 $row_gate
via2 52.0 $drive_y
via2 52.0 $channel_drive
via2 52.0 $row_gate
via3 52.0 61.5
wire metal4 0.5 52.0 61.5 52.0 66.5

# Drive the follower and cascode gates from the channel
gate_strap MNB 0 0
foreach name {MNB MNC} {
    set x [finger_x $name 0]
    wire metal1 0.3 $x [pad_y $name] $x $channel_drive
    via1 $x $channel_drive
}
track $channel_drive [finger_x MNC 0] 52.0

# Chain the pull-up devices, alternating sides
set reach 10.145
set jog 10.615
proc chain_contact {index side} {
    global chain_x chain_y reach jog
    set y [expr {$chain_y + ($index - 1) * 2.09 - 0.18}]
    set x [expr {$chain_x + $side * $reach}]
    set outer [expr {$chain_x + $side * $jog}]
    wire metal1 0.23 $x $y $outer $y
    return [list $outer $y]
}
for {set index 1} {$index < 8} {incr index} {
    set side [expr {$index % 2 ? 1 : -1}]
    lassign [chain_contact $index $side] x y1
    lassign [chain_contact [expr {$index + 1}] $side] x y2
    wire metal1 0.23 $x $y1 $x $y2
}
lassign [chain_contact 1 -1] x y
wire metal1 0.23 $x $y $x 57.8

# Carry start from the chain to MS2 and the kick device
set start_y 75.5
set start_x 25.5
lassign [chain_contact 8 -1] x y
wire metal1 0.23 $x $y $x $start_y
via1 $x $start_y
track $start_y $x $start_x
via2 $start_x $start_y
wire metal3 0.5 $start_x $start_y $start_x $row_gate
via2 $start_x $row_gate
set channel_start 31.0
via2 $start_x $channel_start
set x [finger_x MS3 0]
track $channel_start $x $start_x
wire metal2 0.4 $x $channel_start $x 18.0
wire metal1 0.3 $x [pad_y MS3] $x 18.0
via1 $x 18.0

# Ground the pull-up gates through the left edge
set chain_top 77.0
wire metal1 0.3 $chain_x [pad_y MSU1] $chain_x $chain_top
via1 $chain_x $chain_top
track $chain_top 0.8 $chain_x
wire metal2 0.4 0.8 $chain_top 0.8 1.4
via1 0.8 1.4

# Join the resistor segments in series, R3A at ngate and R3H at gnd
set r3_x 85.885
set top_terminal 105.34
for {set column 0} {$column < 7} {incr column} {
    set left [expr {$r3_x + ($column - 3.5) * 0.83}]
    set y [expr {$column % 2 ? $bottom_terminal : $top_terminal}]
    rect metal1 [expr {$left - 0.125}] [expr {$y - 0.25}] \
        [expr {$left + 0.955}] [expr {$y + 0.25}]
}
set last [expr {$r3_x + 3.5 * 0.83}]
rect metal1 [expr {$last - 0.125}] 1.6 [expr {$last + 0.125}] 2.4
rect metal1 80.375 1.6 80.625 2.4

# Ground the capacitor's bottom plate
rect metal3 77.43 1.2 77.93 66.5
via2 77.68 1.4
via1 77.68 1.4

# Label ports and the inner nets that benches read
net_label vin metal1 1.2 57.55 1
net_label gnd metal1 1.2 1.4 1
net_label ib_ea metal2 [contact_x MN3 1] 0.3 1
net_label ib_buf metal2 [contact_x MN4 1] 0.3 1
net_label nres metal2 [expr {[contact_x MN2A 1] + 1.0}] $nres_y
net_label pgate metal2 20.0 $pgate_y
net_label start metal3 $start_x 40.0
net_label ngate metal1 25.0 $strap_y
net_label drive metal3 52.0 35.0
net_label casc metal2 30.0 $casc_y

# Check and write the cell
select top cell
drc check
drc catchup
puts "ldo_bias: [llength [dict keys $devices]] generated devices, DRC count [drc list count total]"
file mkdir [file dirname $output]
gds write $output
puts "ldo_bias: wrote $output"
quit -noprompt
