# Measurement procedure tests

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts measure.tcl]

# Keep generated files out of the work tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -verbose {pass body error} -tmpdir $scratch {*}$argv

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_all {values expected tolerance} {
    foreach value $values reference $expected {
        if {![near $value $reference $tolerance]} {
            return 0
        }
    }
    return 1
}

# Write rows of numbers under a header
proc data_file {name header rows} {
    set text " [join $header {  }]\n"
    foreach row $rows {
        append text " [join $row {  }]\n"
    }
    makeFile $text $name
}

set ramp_rows {}
for {set i 0} {$i < 12} {incr i} {
    lappend ramp_rows [list [expr {$i * 1e-6}] [expr {0.1 * $i}]]
}

# Reading wrdata files

test read-example {reads the complex columns of a wrdata file} -body {
    set columns [measure::read_wrdata [file join $cases loop_example.dat] {frequency tv tv ti ti} 2]
    list [llength $columns] [lindex $columns 0] [lindex $columns 2] [lindex $columns 4]
} -result {5 {1000.0 3162.27766} {-0.00628293727 -0.0198613356} {-0.0125658745 -0.0397226712}}

test read-ngspice {reads a real ngspice transient file} -body {
    lassign [measure::read_wrdata [file join $cases startup_exp.dat] {time vout vnres}] time vout vnres
    list [llength $time] [lindex $time 0] [lindex $vout end] [near [lindex $vnres end] 0.6 1e-9]
} -result {211 0.0 1.8 1}

test read-blank-lines {skips blank lines} -body {
    set path [data_file blank.dat {time vout} $ramp_rows]
    set text [string map {\n \n\n} [viewFile blank.dat]]
    makeFile $text blank.dat
    llength [lindex [measure::read_wrdata $path {time vout}] 0]
} -result 12

test read-missing {fails on a missing file} -body {
    measure::read_wrdata [file join $cases no_such.dat] {time vout}
} -returnCodes error -errorCode MEASURE -match glob -result {*no_such.dat does not exist}

test read-directory {fails on a directory} -body {
    measure::read_wrdata $cases {time vout}
} -returnCodes error -match glob -result {*is not a file}

test read-empty {fails on an empty file} -body {
    measure::read_wrdata [file join $cases empty.dat] {time vout}
} -returnCodes error -match glob -result {*empty.dat is empty}

test read-whitespace {fails on a file of blank lines} -body {
    measure::read_wrdata [makeFile "\n  \n" blank_only.dat] {time vout}
} -returnCodes error -match glob -result {*is empty}

test read-header-only {fails on a header without points} -body {
    measure::read_wrdata [data_file header.dat {time vout} {}] {time vout}
} -returnCodes error -match glob -result {*has 0 points, at least 10 are needed}

test read-few-points {fails on too few points} -body {
    measure::read_wrdata [file join $cases loop_example.dat] {frequency tv tv ti ti}
} -returnCodes error -match glob -result {*has 2 points, at least 10 are needed}

test read-no-header {fails without vector names} -body {
    measure::read_wrdata [data_file bare.dat {0.0 1.0} $ramp_rows] {time vout}
} -returnCodes error -match glob -result {*no header line*wr_vecnames*}

test read-header-width {fails on a header of the wrong width} -body {
    measure::read_wrdata [data_file wide.dat {time vout vnres} $ramp_rows] {time vout}
} -returnCodes error -match glob -result {*has 3 columns (time vout vnres), expected 2*}

test read-short-row {fails on a short row} -body {
    set rows [lreplace $ramp_rows 4 4 {4e-6}]
    measure::read_wrdata [data_file short.dat {time vout} $rows] {time vout}
} -returnCodes error -match glob -result {*line 6 has 1 fields, expected 2}

test read-long-row {fails on a long row} -body {
    set rows [lreplace $ramp_rows 7 7 {7e-6 0.7 0.7}]
    measure::read_wrdata [data_file long.dat {time vout} $rows] {time vout}
} -returnCodes error -match glob -result {*line 9 has 3 fields, expected 2}

test read-non-numeric {fails on a non-numeric field} -body {
    set rows [lreplace $ramp_rows 2 2 {2e-6 0.2x}]
    measure::read_wrdata [data_file word.dat {time vout} $rows] {time vout}
} -returnCodes error -match glob -result {*line 4: "0.2x" is not a number}

test read-nan {fails on a NaN} -body {
    set rows [lreplace $ramp_rows 9 9 {9e-6 nan}]
    measure::read_wrdata [data_file nan.dat {time vout} $rows] {time vout}
} -returnCodes error -match glob -result {*line 11: "nan" is not a number}

test read-swapped {fails when vectors come in another order} -body {
    set rows {}
    foreach row $ramp_rows {
        lappend rows [list {*}$row 0.5]
    }
    measure::read_wrdata [data_file swapped.dat {time vnres vout} $rows] {time vout vnres}
} -returnCodes error -match glob -result {*has vnres where vout is expected*}

test read-real-for-complex {fails when a complex vector is written as real} -body {
    set rows {}
    foreach row $ramp_rows {
        lappend rows [list {*}$row 0.5 0.5 0.5]
    }
    measure::read_wrdata [data_file real.dat {frequency tv ti x y} $rows] {frequency tv tv ti ti}
} -returnCodes error -match glob -result {*has ti where tv is expected*}

test read-other-names {accepts vector names of another spelling} -body {
    llength [lindex [measure::read_wrdata [data_file spelled.dat {time v(out)} $ramp_rows] {time vout}] 1]
} -result 12

# Arguments

test arguments-path {takes the data file from the first argument} -body {
    dict get [measure::arguments {/some/where.dat} loop.dat] path
} -result /some/where.dat

test arguments-signoff-dir {looks in SIGNOFF_DIR without a path} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) /run/tt
} -body {
    dict get [measure::arguments {} loop.dat] path
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result /run/tt/loop.dat

test arguments-nowhere {fails without a path or SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    measure::arguments {} loop.dat
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*usage:*}

test arguments-options {reads options and keeps defaults} -body {
    set values [measure::arguments {x.dat -fall 30e-6 -rise 1e-5} load_step.dat {rise {} fall {} band 0.03}]
    list [expr {[dict get $values rise] == 1e-5}] [expr {[dict get $values fall] == 30e-6}] \
        [dict get $values band] [dict get $values path]
} -result {1 1 0.03 x.dat}

test arguments-required {fails on a missing option} -body {
    measure::arguments {x.dat -rise 1e-5} load_step.dat {rise {} fall {}}
} -returnCodes error -match glob -result {option -fall is required*-rise value -fall value*}

test arguments-unknown {fails on an unknown option} -body {
    measure::arguments {x.dat -rsie 1e-5} load_step.dat {rise {}}
} -returnCodes error -match glob -result {unknown argument -rsie*}

test arguments-value {fails on a non-numeric value} -body {
    measure::arguments {x.dat -rise 10u} load_step.dat {rise {}}
} -returnCodes error -match glob -result {-rise 10u is not a number*}

test arguments-odd {fails on an option without a value} -body {
    measure::arguments {x.dat -rise} load_step.dat {rise {}}
} -returnCodes error -match glob -result {option -rise has no value*}

test arguments-extra {fails on a second path} -body {
    measure::arguments {x.dat y.dat} loop.dat
} -returnCodes error -match glob -result {unknown argument y.dat*}

# Sweep direction

test direction-up {finds a rising sweep} -body {
    measure::direction {1 2 3} f
} -result 1

test direction-down {finds a falling sweep} -body {
    measure::direction {3.3 2.0 1.5} vin
} -result -1

test direction-repeat {allows a repeated time when not strict} -body {
    measure::direction {0 1 1 2} time 0
} -result 1

test direction-repeat-strict {fails on a repeated point when strict} -body {
    measure::direction {0 1 1 2} frequency
} -returnCodes error -result {frequency is not monotonic at 1}

test direction-turn {fails on a sweep that turns back} -body {
    measure::direction {3.3 2.0 2.5 1.5} vin
} -returnCodes error -result {vin is not monotonic at 2.5}

test direction-flat {fails on a constant sweep} -body {
    measure::direction {1 1 1} time 0
} -returnCodes error -result {time does not change over the record}

# Loop gain arithmetic

test loop-gain-split {recombines an asymmetric split exactly} -body {
    set gain {-3.5 7.25}
    set ti [measure::complex_add [measure::complex_multiply {3 0} $gain] {2 0}]
    set tv [measure::complex_divide [measure::complex_add [measure::complex_multiply {3 0} $gain] {1 0}] {2 0}]
    near_all [measure::loop_gain $tv $ti] $gain 1e-12
} -result 1

test loop-gain-large-ti {follows tv when ti is large} -body {
    near_all [measure::loop_gain {40.0 -30.0} {1e12 0}] {40.0 -30.0} 1e-6
} -result 1

test loop-gain-pole {gives -1 when tv and ti are both -1} -body {
    measure::loop_gain {-1 0} {-1 0}
} -returnCodes error -match glob -result {Tv + Ti + 2 is zero*}

test magnitude-db {converts to dB} -body {
    near [measure::magnitude_db {0 -10.0}] 20.0 1e-12
} -result 1

test unwrap-phase {keeps the phase continuous past -180} -body {
    set gains {}
    foreach degrees {-10 -100 -170 -190 -260 -350 -370} {
        set radians [expr {$degrees * acos(-1) / 180.0}]
        lappend gains [list [expr {cos($radians)}] [expr {sin($radians)}]]
    }
    near_all [measure::unwrap_phase $gains] {-10 -100 -170 -190 -260 -350 -370} 1e-9
} -result 1

# Crossings and interpolation

test crossings-both-ways {finds falling and rising crossings} -body {
    measure::crossings {2.0 1.0 -1.0 -3.0 1.0 5.0} 0.0
} -result {1.5 3.75}

test crossings-on-point {counts a point exactly on the level once} -body {
    measure::crossings {2.0 1.0 0.0 -1.0} 0.0
} -result 2.0

test crossings-none {returns nothing without a crossing} -body {
    measure::crossings {2.0 1.0 0.5} 0.0
} -result {}

test sample-between {interpolates at a fractional index} -body {
    measure::sample {10.0 20.0 40.0} 1.25
} -result 25.0

test sample-outside {fails outside the list} -body {
    measure::sample {10.0 20.0 40.0} 2.5
} -returnCodes error -result {position 2.5 is outside the record}

test value-at {interpolates in time} -body {
    list [measure::value_at {0 1 2 4} {0 10 20 0} 3] [measure::value_at {0 1 2 4} {0 10 20 0} 4]
} -result {10.0 0}

test value-at-repeat {takes the later sample at a repeated time} -body {
    measure::value_at {0 1 1 2} {0 10 20 30} 1
} -result 20.0

test value-at-outside {fails before the record} -body {
    measure::value_at {1 2} {0 0} 0.5
} -returnCodes error -result {0.5 s is outside the record (1 to 2 s)}

test window-ends {adds interpolated ends} -body {
    measure::window {0 1 2 3} {0 10 20 30} 0.5 2.5
} -result {{0.5 1 2 2.5} {5.0 10 20 25.0}}

test mean-ramp {averages a ramp over time} -body {
    set time {0 0.1 0.15 0.9 1.0 2.0}
    set values [lmap t $time {expr {3.0 * $t}}]
    near [measure::mean $time $values 0.05 0.95] 1.5 1e-12
} -result 1

test mean-uneven {weights samples by time} -body {
    measure::mean {0 1 1 3} {1.0 1.0 4.0 4.0} 0 3
} -result 3.0

test extremes-window {takes extremes inside the window only} -body {
    measure::extremes {0 1 2 3 4} {9 1 2 3 -9} 1 3
} -result {1.0 3.0}

# Settling

test settle-rising {finds the 2% time of a first-order rise} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 50e-9}]
        lappend time $t
        lappend values [expr {1.8 * (1 - exp(-$t / 4e-6))}]
    }
    set expected [expr {4e-6 * log(50)}]
    near [measure::settle_time $time $values 0.02 vout] $expected 1e-9
} -result 1

test settle-falling {finds the band edge from above} -body {
    set time {0 1 2 3 4 5 6 7 8 9 10}
    set values {0 2.0 1.5 1.1 1.02 1.01 1.0 1.0 1.0 1.0 1.0}
    measure::settle_time $time $values 0.05 v
} -result 3.625

test settle-last-excursion {takes the last time outside the band} -body {
    set time {0 1 2 3 4 5 6 7 8 9 10 11 12}
    set values {0 1.0 1.0 1.0 0.9 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0}
    measure::settle_time $time $values 0.02 v
} -result 4.8

test settle-never-out {fails when the record starts inside the band} -body {
    measure::settle_time {0 1 2 3} {1.0 1.0 1.0 1.0} 0.02 vnres
} -returnCodes error -result {vnres never leaves its band (the record must begin before the supply ramp)}

test settle-late {fails when settling is in the last tenth} -body {
    set time [lmap t {0 1 2 3 4 5 6 7 8 9 10} {expr {$t * 1e-6}}]
    measure::settle_time $time {0 0 0 0 0 0 0 0 0 0.5 1.0} 0.02 vout
} -returnCodes error -result {the record is too short because vout moves by 500 mV over its last tenth (9 to 10 us)}

test settle-drifting {fails when the tail still drifts inside the band} -body {
    set time {}
    set values {}
    for {set t 0} {$t <= 20} {incr t} {
        lappend time [expr {$t * 1e-6}]
        lappend values [expr {$t < 2 ? 0.0 : 1.0 + 0.004 * (20 - $t)}]
    }
    measure::settle_time $time $values 0.02 vout
} -returnCodes error -result {the record is too short because vout moves by 8 mV over its last tenth (18 to 20 us)}

test settle-zero {fails on a zero final value} -body {
    measure::settle_time {0 1 2} {1.0 0.5 0.0} 0.02 vnres
} -returnCodes error -result {vnres ends at zero, which leaves no band}

# Reporting

test report-lines {prints one line a figure} -body {
    measure::report {phase_margin_deg 61.23456789 ugf_hz 2.5e6}
} -output "phase_margin_deg = 61.2346\nugf_hz = 2.5e+06\n"

test report-infinite {prints nothing when a figure is not finite} -body {
    measure::report [list vout_v 1.8 gain_margin_db [expr {1e308 * 10}]]
} -returnCodes error -output {} -result {gain_margin_db is inf}

cleanupTests
file delete -force $scratch
