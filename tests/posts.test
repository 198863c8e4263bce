# Post script tests

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts measure.tcl]
set pi [expr {acos(-1.0)}]

# Keep generated files out of the work tree
close [file tempfile scratch]
file delete $scratch
file mkdir [file join $scratch data]
configure -verbose {pass body error} -tmpdir $scratch {*}$argv
set data [file join $scratch data]

# Write columns in the layout of ngspice wrdata
proc write_wrdata {name header rows} {
    set text ""
    foreach field $header {
        append text [format " %-15s" $field]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            append text [format "% .8e " $value]
        }
        append text \n
    }
    set path [file join $::data $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy a file with one row damaged
proc damage {source name line how} {
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines $line]]
    switch -- $how {
        word {lset fields end [string map {e x} [lindex $fields end]]}
        short {set fields [lrange $fields 0 end-1]}
    }
    lset lines $line " [join $fields {  }]"
    set path [file join $::data $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Run a post script as a child process
proc post {script args} {
    set out [file join $::data post.out]
    set err [file join $::data post.err]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::scripts $script] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set figures {}
    foreach line [split [viewFile post.out $::data] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create status $status figures $figures stderr [viewFile post.err $::data]
}

# List figures that miss their expected values
proc misses {run expected} {
    set misses {}
    if {[dict get $run status] != 0} {
        lappend misses "exit [dict get $run status]: [dict get $run stderr]"
    }
    set figures [dict get $run figures]
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend misses "$name = [dict get $figures $name], expected $value"
        }
    }
    if {[dict size $figures] != [llength $expected] / 3} {
        lappend misses "figures [dict keys $figures]"
    }
    return $misses
}

# Describe a failed run as exit status, figure count and a stderr match
proc refusal {run pattern} {
    list [dict get $run status] [dict size [dict get $run figures]] \
        [string match $pattern [dict get $run stderr]]
}

# Loop gain files
#
# The loop gain T is split into the two injections so that they recombine to
# it exactly, either unevenly (ti = 3T + 2) or with ti large so that tv is
# close to T.
proc loop_file {name gain from to {split uneven} {per_decade 50}} {
    set rows {}
    set count [expr {int(round(($to - $from) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set frequency [expr {10.0 ** ($from + double($i) / $per_decade)}]
        set t [{*}$gain $frequency]
        if {$split eq "uneven"} {
            set ti [measure::complex_add [measure::complex_multiply {3 0} $t] {2 0}]
        } else {
            set ti {1e6 0}
        }
        set numerator [measure::complex_add [measure::complex_multiply $t $ti] \
            [measure::complex_multiply {2 0} $t]]
        set tv [measure::complex_divide [measure::complex_add $numerator {1 0}] \
            [measure::complex_add $ti [measure::complex_multiply {-1 0} $t]]]
        lappend rows [list $frequency {*}$tv {*}$ti]
    }
    write_wrdata $name {frequency tv tv ti ti} $rows
}


proc poles {gain poles frequency} {
    set t [list $gain 0.0]
    foreach pole $poles {
        set t [measure::complex_divide $t [list 1.0 [expr {$frequency / $pole}]]]
    }
    return $t
}

# Gain given in dB and phase in degrees as functions of log frequency
proc shaped {db phase frequency} {
    set x [expr {log10($frequency)}]
    set magnitude [expr {10.0 ** ([apply $db $x] / 20.0)}]
    set radians [expr {[apply $phase $x] * $::pi / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

set cubic {x {expr {-2.0 * ($x - 4) * ($x - 5) * ($x - 6)}}}
set falling {x {expr {-40.0 - 50.0 * ($x - 3)}}}
set dip {x {expr {-175.0 * exp(-((($x - 4) / 1.2) ** 2))}}}

# Two poles, 60 dB, 1 kHz and 1 MHz
set two_pole [loop_file two_pole.dat {poles 1000.0 {1e3 1e6}} 1 9]
set u [expr {
    (-(1e-6 + 1e-12) + sqrt((1e-6 + 1e-12) ** 2 - 4e-18 * (1 - 1e6))) / 2e-18
}]
set two_pole_ugf [expr {sqrt($u)}]
set two_pole_pm [expr {180 - (atan($two_pole_ugf / 1e3) + atan($two_pole_ugf / 1e6)) * 180 / $pi}]
set two_pole_gm [expr {20 * log10(hypot(1, 1e6) * hypot(1, 1e3) / 1000.0)}]

test loop-two-pole {two poles give the analytic margins} -body {
    misses [post loop.tcl $two_pole] [list \
        phase_margin_deg $two_pole_pm 0.02 \
        ugf_hz $two_pole_ugf [expr {1e-3 * $two_pole_ugf}] \
        gain_margin_db $two_pole_gm 0.01]
} -result {}

test loop-two-pole-note {notes a gain margin taken at the sweep end} -body {
    dict get [post loop.tcl $two_pole] stderr
} -match glob -result {*phase never reaches -180 deg*1e+09 Hz*}

# Three equal poles at 100 kHz, gain 4
set three_pole [loop_file three_pole.dat {poles 4.0 {1e5 1e5 1e5}} 3 8 large]
set x [expr {sqrt(4.0 ** (2.0 / 3) - 1)}]

test loop-three-pole {three poles give the analytic margins} -body {
    misses [post loop.tcl $three_pole] [list \
        phase_margin_deg [expr {180 - 3 * atan($x) * 180 / $pi}] 0.05 \
        ugf_hz [expr {1e5 * $x}] 200 \
        gain_margin_db [expr {20 * log10(2.0)}] 0.01]
} -result {}

test loop-three-pole-quiet {finds the phase crossover without a note} -body {
    dict get [post loop.tcl $three_pole] stderr
} -result {}

# Three crossings at 10 kHz, 100 kHz and 1 MHz
test loop-worst-last {takes the worst margin at the highest crossing} -body {
    set path [loop_file worst_last.dat [list shaped $cubic $falling] 2 8]
    misses [post loop.tcl $path] {
        phase_margin_deg -10.0 0.05
        ugf_hz 1e6 2e3
        gain_margin_db -0.576 0.01
    }
} -result {}

test loop-worst-first {takes the worst margin at the lowest crossing} -body {
    set path [loop_file worst_first.dat [list shaped $cubic $dip] 2 8]
    misses [post loop.tcl $path] {
        phase_margin_deg 5.0 0.05
        ugf_hz 1e6 2e3
        gain_margin_db 48.0 0.01
    }
} -result {}

test loop-ngspice {reads a loop gain written by ngspice} -body {
    misses [post loop.tcl [file join $cases loop_two_pole.dat]] [list \
        phase_margin_deg $two_pole_pm 0.02 \
        ugf_hz $two_pole_ugf [expr {1e-3 * $two_pole_ugf}] \
        gain_margin_db $two_pole_gm 0.01]
} -result {}

test loop-signoff-dir {reads loop.dat from SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $data run]
    file mkdir $env(SIGNOFF_DIR)
    file copy -force $two_pole [file join $env(SIGNOFF_DIR) loop.dat]
} -body {
    misses [post loop.tcl] [list \
        phase_margin_deg $two_pole_pm 0.02 \
        ugf_hz $two_pole_ugf [expr {1e-3 * $two_pole_ugf}] \
        gain_margin_db $two_pole_gm 0.01]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {}

test loop-no-signoff-dir {fails without SIGNOFF_DIR or a path} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    refusal [post loop.tcl] {*SIGNOFF_DIR is not set*}
} -cleanup {
    array set env $saved
} -result {1 0 1}

test loop-low-gain {fails when |T| never exceeds 1} -body {
    refusal [post loop.tcl [loop_file low.dat {poles 0.5 {1e3}} 1 6]] {*never exceeds 1*}
} -result {1 0 1}

test loop-high-gain {fails when |T| never falls below 1} -body {
    refusal [post loop.tcl [loop_file high.dat {poles 1e4 {1e3}} 1 6]] {*never falls below 1*}
} -result {1 0 1}

test loop-inverted {fails when the loop gain is negative at low frequency} -body {
    refusal [post loop.tcl [loop_file inverted.dat {poles -1000.0 {1e3 1e6}} 1 9]] {*not positive*}
} -result {1 0 1}

test loop-example {fails on the three-line example for too few points} -body {
    refusal [post loop.tcl [file join $cases loop_example.dat]] {*has 2 points*}
} -result {1 0 1}

test loop-missing {fails on a missing file} -body {
    refusal [post loop.tcl [file join $cases no_such.dat]] {*does not exist*}
} -result {1 0 1}

test loop-empty {fails on an empty file} -body {
    refusal [post loop.tcl [file join $cases empty.dat]] {*is empty*}
} -result {1 0 1}

test loop-non-numeric {fails on a non-numeric field} -body {
    refusal [post loop.tcl [damage $two_pole word.dat 120 word]] {*line 121:*is not a number*}
} -result {1 0 1}

test loop-short-row {fails on a short row} -body {
    refusal [post loop.tcl [damage $two_pole short.dat 300 short]] {*line 301 has 4 fields, expected 5*}
} -result {1 0 1}

test loop-real-vectors {fails on real vectors} -body {
    set rows {}
    for {set i 0} {$i < 20} {incr i} {
        lappend rows [list [expr {10.0 ** $i}] 1.0 2.0]
    }
    refusal [post loop.tcl [write_wrdata real.dat {frequency tv ti} $rows]] {*has 3 columns*}
} -result {1 0 1}

# Start-up waveforms
#
# The output ramps with the supply to a 150 mV peak at 10 us and decays to
# 1.8 V in 5 us. The bias rises from 2 us with a 3 us time constant.
proc startup_file {name stop {final 1.8} {glitch 0}} {
    set rows {}
    for {set i 0} {$i <= int(round($stop / 0.1e-6))} {incr i} {
        set t [expr {$i * 0.1e-6}]
        if {$t <= 10e-6} {
            set vout [expr {($final + 0.15) * $t / 10e-6}]
        } else {
            set vout [expr {$final + 0.15 * exp(-($t - 10e-6) / 5e-6)}]
        }
        if {$glitch && abs($t - 60e-6) < 1e-6} {
            set vout [expr {$vout - 0.1 * (1 - abs($t - 60e-6) / 1e-6)}]
        }
        if {$t <= 2e-6} {
            set vnres 0.0
        } else {
            set vnres [expr {0.6 * (1 - exp(-($t - 2e-6) / 3e-6))}]
        }
        lappend rows [list $t $vout $vnres]
    }
    write_wrdata $name {time vout vnres} $rows
}

set startup [startup_file startup.dat 100e-6]
set startup_us [expr {10 + 5 * log(0.15 / 0.036)}]
set bias_us [expr {2 + 3 * log(20)}]

test startup-settling {gives the analytic settling times} -body {
    misses [post startup.tcl $startup] [list \
        startup_us $startup_us 0.005 \
        bias_settle_us $bias_us 0.005 \
        overshoot_mv 150.0 0.01]
} -result {}

test startup-late-glitch {counts a dip after first settling} -body {
    misses [post startup.tcl [startup_file glitch.dat 100e-6 1.8 1]] [list \
        startup_us 60.64 0.005 \
        bias_settle_us $bias_us 0.005 \
        overshoot_mv 150.0 0.01]
} -result {}

test startup-ngspice {reads a transient written by ngspice} -body {
    misses [post startup.tcl [file join $cases startup_exp.dat]] [list \
        startup_us $startup_us 0.01 \
        bias_settle_us $bias_us 0.02 \
        overshoot_mv 150.0 0.01]
} -result {}

test startup-dead {fails when the output never starts} -body {
    refusal [post startup.tcl [startup_file dead.dat 100e-6 0.3]] {*never started*}
} -result {1 0 1}

test startup-short {fails on a record that ends while settling} -body {
    refusal [post startup.tcl [startup_file short_record.dat 18e-6]] {*too short because vout moves by*}
} -result {1 0 1}

test startup-missing {fails on a missing file} -body {
    refusal [post startup.tcl [file join $cases no_such.dat]] {*does not exist*}
} -result {1 0 1}

test startup-empty {fails on an empty file} -body {
    refusal [post startup.tcl [file join $cases empty.dat]] {*is empty*}
} -result {1 0 1}

test startup-non-numeric {fails on a non-numeric field} -body {
    refusal [post startup.tcl [damage $startup word.dat 500 word]] {*line 501:*is not a number*}
} -result {1 0 1}

test startup-short-row {fails on a short row} -body {
    refusal [post startup.tcl [damage $startup short.dat 999 short]] {*line 1000 has 2 fields, expected 3*}
} -result {1 0 1}

# Load-step waveforms
#
# Breakpoints are in us and V. The output ramps across the level window
# before the rise edge and has a spike at 5 us that lies outside every
# measurement window.
proc load_step_file {name breakpoints} {
    set rows {}
    set index 0
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 0.01}]
        while {[lindex $breakpoints $index+2] <= $t && $index + 2 < [llength $breakpoints] - 2} {
            incr index 2
        }
        lassign [lrange $breakpoints $index $index+3] t0 v0 t1 v1
        lappend rows [list [expr {$t * 1e-6}] [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]]
    }
    write_wrdata $name {time vout} $rows
}

proc load_step_shape {dip rebound peak sag {loaded 1.790} {unloaded 1.795}} {
    list 0 1.791 4.9 1.791 5 2.1 5.1 1.791 9 1.791 10 1.799 \
        10.3 [expr {1.795 - $dip}] 11 [expr {1.795 + $rebound}] 12 $loaded 30 $loaded \
        30.3 [expr {1.795 + $peak}] 31 [expr {1.795 - $sag}] 32 $unloaded 50 $unloaded
}

set edges {-rise 10e-6 -fall 30e-6 -edge 300e-9}
set step_edge [load_step_file edge_worst.dat [load_step_shape 0.120 0.030 0.085 0.040]]
set step_rebound [load_step_file rebound_worst.dat [load_step_shape 0.050 0.100 0.060 0.110]]

test load-step-edges {takes the extremes at the edges} -body {
    misses [post load_step.tcl $step_edge {*}$edges] {
        vout_v 1.795 1e-6
        undershoot_mv 120.0 0.01
        overshoot_mv 85.0 0.01
    }
} -result {}

test load-step-rebounds {takes the extremes of the rebounds} -body {
    misses [post load_step.tcl $step_rebound {*}$edges] {
        vout_v 1.795 1e-6
        undershoot_mv 110.0 0.01
        overshoot_mv 100.0 0.01
    }
} -result {}

test load-step-defaults {gives the same figures with the default band written out} -body {
    misses [post load_step.tcl $step_edge {*}$edges -nominal 1.8 -band 0.03] {
        vout_v 1.795 1e-6
        undershoot_mv 120.0 0.01
        overshoot_mv 85.0 0.01
    }
} -result {}

test load-step-ngspice {reads a transient written by ngspice} -body {
    misses [post load_step.tcl [file join $cases load_step_pwl.dat] {*}$edges] {
        vout_v 1.795 1e-6
        undershoot_mv 120.0 0.01
        overshoot_mv 85.0 0.01
    }
} -result {}

test load-step-loaded {fails when the output is not settled at 30 mA} -body {
    set path [load_step_file sagging.dat [load_step_shape 0.120 0.030 0.085 0.040 1.740]]
    refusal [post load_step.tcl $path {*}$edges] {*not settled at 30 mA in the last us before the fall edge*}
} -result {1 0 1}

test load-step-unloaded {fails when the output is not settled at 1 mA again} -body {
    set path [load_step_file rising.dat [load_step_shape 0.120 0.030 0.085 0.040 1.790 1.860]]
    refusal [post load_step.tcl $path {*}$edges] {*not settled at 1 mA in the last us of the record*}
} -result {1 0 1}

test load-step-loaded-dip {fails on a dip early in the 30 mA window} -body {
    set shape [load_step_shape 0.120 0.030 0.085 0.040]
    set shape [linsert $shape [lsearch -exact $shape 30] 29.15 1.790 29.2 1.700 29.25 1.790]
    refusal [post load_step.tcl [load_step_file loaded_dip.dat $shape] {*}$edges] {*not settled at 30 mA*1.7000 to*}
} -result {1 0 1}

test load-step-unloaded-dip {fails on a dip early in the last microsecond} -body {
    set shape [load_step_shape 0.120 0.030 0.085 0.040]
    set shape [linsert $shape [lsearch -exact $shape 50] 49.15 1.795 49.2 1.700 49.25 1.795]
    refusal [post load_step.tcl [load_step_file unloaded_dip.dat $shape] {*}$edges] {*not settled at 1 mA*1.7000 to*}
} -result {1 0 1}

test load-step-tight-band {fails when the band is tighter than the load regulation} -body {
    refusal [post load_step.tcl $step_edge {*}$edges -band 0.001] {*not settled at 30 mA*}
} -result {1 0 1}

test load-step-no-edges {fails without the edge times} -body {
    refusal [post load_step.tcl $step_edge -rise 10e-6 -fall 30e-6] {*option -edge is required*}
} -result {1 0 1}

test load-step-swapped {fails when the fall edge comes first} -body {
    refusal [post load_step.tcl $step_edge -rise 30e-6 -fall 10e-6 -edge 300e-9] {*fall edge*after the rise edge*}
} -result {1 0 1}

test load-step-short {fails when the record ends at the fall edge} -body {
    refusal [post load_step.tcl $step_edge -rise 10e-6 -fall 49.5e-6 -edge 300e-9] {*less than 1 us after the fall edge*}
} -result {1 0 1}

test load-step-early {fails when the rise edge leaves no level window} -body {
    refusal [post load_step.tcl $step_edge -rise 0.5e-6 -fall 30e-6 -edge 300e-9] {*outside the record*}
} -result {1 0 1}

test load-step-missing {fails on a missing file} -body {
    refusal [post load_step.tcl [file join $cases no_such.dat] {*}$edges] {*does not exist*}
} -result {1 0 1}

test load-step-empty {fails on an empty file} -body {
    refusal [post load_step.tcl [file join $cases empty.dat] {*}$edges] {*is empty*}
} -result {1 0 1}

test load-step-non-numeric {fails on a non-numeric field} -body {
    refusal [post load_step.tcl [damage $step_edge word.dat 2000 word] {*}$edges] {*line 2001:*is not a number*}
} -result {1 0 1}

test load-step-short-row {fails on a short row} -body {
    refusal [post load_step.tcl [damage $step_edge short.dat 4000 short] {*}$edges] {*line 4001 has 1 fields, expected 2*}
} -result {1 0 1}

# Dropout curves
#
# The output regulates with a 4 mV/V slope down to a 2.1 V input and falls
# at 1.5 V/V below it, which puts the 2 % point at 2.0792 V in and 315.2 mV.
proc dropout_file {name {stop 1.5} {ascending 0} {glitch 0}} {
    set rows {}
    for {set i 0} {3.3 - $i * 0.005 >= $stop - 1e-9} {incr i} {
        set vin [expr {3.3 - $i * 0.005}]
        if {$vin > 2.1} {
            set vout [expr {1.8 + 0.004 * ($vin - 3.3)}]
        } else {
            set vout [expr {1.7952 - 1.5 * (2.1 - $vin)}]
        }
        if {$glitch && abs($vin - 2.6) < 0.049} {
            set vout [expr {$vout - 0.1 * (1 - abs($vin - 2.6) / 0.05)}]
        }
        lappend rows [list $vin $vout]
    }
    if {$ascending} {
        set rows [lreverse $rows]
    }
    write_wrdata $name {v-sweep vout} $rows
}

set dropout [dropout_file dropout.dat]

test dropout-falling {finds the knee of a falling sweep} -body {
    misses [post dropout.tcl $dropout] {dropout_mv 315.2 0.01}
} -result {}

test dropout-rising {finds the knee of a rising sweep} -body {
    misses [post dropout.tcl [dropout_file rising.dat 1.5 1]] {dropout_mv 315.2 0.01}
} -result {}

test dropout-highest {takes the highest input where the output has fallen} -body {
    set above [expr {1.8 + 0.004 * (2.65 - 3.3)}]
    set bottom [expr {1.8 + 0.004 * (2.6 - 3.3) - 0.1}]
    set vin [expr {2.65 - 0.05 * ($above - 1.764) / ($above - $bottom)}]
    misses [post dropout.tcl [dropout_file glitch.dat 1.5 0 1]] [list dropout_mv [expr {1000 * ($vin - 1.764)}] 0.01]
} -result {}

test dropout-ngspice {reads a sweep written by ngspice} -body {
    misses [post dropout.tcl [file join $cases dropout_knee.dat]] {dropout_mv 315.2 0.01}
} -result {}

test dropout-no-knee {fails when the output never falls by 2 %} -body {
    refusal [post dropout.tcl [dropout_file ample.dat 2.3]] {*never falls to 1.7640 V*}
} -result {1 0 1}

test dropout-turning {fails on a sweep that turns back} -body {
    set rows {{3.3 1.8} {3.0 1.8} {2.5 1.79} {2.7 1.79} {2.0 1.7} {1.9 1.6} {1.8 1.5} {1.7 1.4} {1.6 1.3} {1.5 1.2}}
    refusal [post dropout.tcl [write_wrdata turning.dat {v-sweep vout} $rows]] {*not monotonic*}
} -result {1 0 1}

test dropout-missing {fails on a missing file} -body {
    refusal [post dropout.tcl [file join $cases no_such.dat]] {*does not exist*}
} -result {1 0 1}

test dropout-empty {fails on an empty file} -body {
    refusal [post dropout.tcl [file join $cases empty.dat]] {*is empty*}
} -result {1 0 1}

test dropout-non-numeric {fails on a non-numeric field} -body {
    refusal [post dropout.tcl [damage $dropout word.dat 100 word]] {*line 101:*is not a number*}
} -result {1 0 1}

test dropout-short-row {fails on a short row} -body {
    refusal [post dropout.tcl [damage $dropout short.dat 250 short]] {*line 251 has 1 fields, expected 2*}
} -result {1 0 1}

# Brownout waveforms
#
# The supply falls from 3.3 V at 10 us to 2.0 V and returns from 20 us, both at
# 0.5 V/us. The output sags to 1.6 V, rises to a peak on the return and falls
# back to 1.8 V with a 1 us time constant. Bumps are triangles given as centre,
# height and half-width.
proc brownout_supply {t} {
    if {$t < 10e-6} {
        return 3.3
    } elseif {$t < 20e-6} {
        return [expr {max(2.0, 3.3 - 0.5e6 * ($t - 10e-6))}]
    }
    expr {min(3.3, 2.0 + 0.5e6 * ($t - 20e-6))}
}

proc brownout_vout {t peak bumps} {
    if {$t < 10e-6} {
        set vout 1.8
    } elseif {$t < 20e-6} {
        set vout [expr {max(1.6, 1.8 - 0.2 * ($t - 10e-6) / 2.6e-6)}]
    } elseif {$t < 20.5e-6} {
        set vout [expr {1.6 + (0.2 + $peak) * ($t - 20e-6) / 0.5e-6}]
    } else {
        set vout [expr {1.8 + $peak * exp(-($t - 20.5e-6) / 1e-6)}]
    }
    foreach {centre height half} $bumps {
        set vout [expr {$vout + $height * max(0.0, 1 - abs($t - $centre) / $half)}]
    }
    return $vout
}

proc brownout_file {name {stop 40e-6} {peak 0.15} {bumps {}}} {
    set rows {}
    for {set i 0} {$i <= int(round($stop / 10e-9))} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend rows [list $t [brownout_supply $t] [brownout_vout $t $peak $bumps]]
    }
    write_wrdata $name {time supply vout} $rows
}

# Find where the analytic output crosses a level between two times
proc brownout_crossing {level from to peak bumps} {
    set rising [expr {[brownout_vout $from $peak $bumps] < $level}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($from + $to)}]
        if {([brownout_vout $middle $peak $bumps] < $level) == $rising} {
            set from $middle
        } else {
            set to $middle
        }
    }
    expr {0.5 * ($from + $to)}
}

set brownout [brownout_file brownout.dat]
set brownout_return {-return 20e-6}

test brownout-recovery {gives the analytic recovery and overshoot} -body {
    misses [post brownout.tcl $brownout {*}$brownout_return] [list \
        recovery_us [expr {20.5 + log(0.15 / 0.054) - 20}] 0.005 \
        overshoot_mv 150.0 0.01 \
        sag_v 1.6 1e-6]
} -result {}

test brownout-late-dip {counts a dip below the band after the overshoot} -body {
    set bumps {30e-6 -0.09 0.5e-6}
    set exit [brownout_crossing 1.746 30e-6 30.5e-6 0.15 $bumps]
    misses [post brownout.tcl [brownout_file late_dip.dat 40e-6 0.15 $bumps] {*}$brownout_return] [list \
        recovery_us [expr {($exit - 20e-6) * 1e6}] 0.005 \
        overshoot_mv 150.0 0.01 \
        sag_v 1.6 1e-6]
} -result {}

test brownout-later-peak {takes a later peak that is higher than the first} -body {
    set bumps {30e-6 0.1 0.5e-6}
    set exit [brownout_crossing 1.854 30e-6 30.5e-6 0.05 $bumps]
    set peak [expr {[brownout_vout 30e-6 0.05 $bumps] - 1.8}]
    misses [post brownout.tcl [brownout_file later_peak.dat 40e-6 0.05 $bumps] {*}$brownout_return] [list \
        recovery_us [expr {($exit - 20e-6) * 1e6}] 0.005 \
        overshoot_mv [expr {$peak * 1e3}] 0.05 \
        sag_v 1.6 1e-6]
} -result {}

test brownout-earlier-peak {keeps the first peak when a later one is lower} -body {
    set bumps {30e-6 0.08 0.5e-6}
    set exit [brownout_crossing 1.854 30e-6 30.5e-6 0.15 $bumps]
    misses [post brownout.tcl [brownout_file earlier_peak.dat 40e-6 0.15 $bumps] {*}$brownout_return] [list \
        recovery_us [expr {($exit - 20e-6) * 1e6}] 0.005 \
        overshoot_mv 150.0 0.01 \
        sag_v 1.6 1e-6]
} -result {}

test brownout-inside {gives no recovery time when the output stays in the band} -body {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend rows [list $t [brownout_supply $t] [expr {1.8 + 0.02 * exp(-abs($t - 21e-6) / 1e-6)}]]
    }
    misses [post brownout.tcl [write_wrdata inside.dat {time supply vout} $rows] {*}$brownout_return] [list \
        recovery_us 0.0 1e-9 \
        overshoot_mv 20.0 0.01 \
        sag_v [expr {1.8 + 0.02 * exp(-1)}] 1e-5]
} -result {}

test brownout-ngspice {reads a transient written by ngspice} -body {
    misses [post brownout.tcl [file join $cases brownout_pwl.dat] {*}$brownout_return] {
        recovery_us 1.14 0.005
        overshoot_mv 150.0 0.01
        sag_v 1.6 1e-6
    }
} -result {}

test brownout-unsettled {fails when the output ends outside the band} -body {
    set path [brownout_file unsettled.dat 40e-6 0.15 {39.8e-6 0.1 0.5e-6}]
    refusal [post brownout.tcl $path {*}$brownout_return] {*outside 1.7460 to 1.8540 V in the last us*}
} -result {1 0 1}

test brownout-moving {fails when the output still moves at the end} -body {
    set path [brownout_file moving.dat 40e-6 0.15 {39.8e-6 0.01 0.5e-6}]
    refusal [post brownout.tcl $path {*}$brownout_return] {*still moves by*}
} -result {1 0 1}

test brownout-return-late {fails when -return is not where the supply rises} -body {
    refusal [post brownout.tcl $brownout -return 15e-6] {*does not rise after -return*}
} -result {1 0 1}

test brownout-return-early {fails when the supply falls further after -return} -body {
    refusal [post brownout.tcl $brownout -return 11e-6] {*below its*}
} -result {1 0 1}

test brownout-short {fails when the record ends soon after the return} -body {
    refusal [post brownout.tcl [brownout_file short.dat 24e-6] {*}$brownout_return] {*5 us after it*}
} -result {1 0 1}

test brownout-no-return {fails without the return time} -body {
    refusal [post brownout.tcl $brownout] {*option -return is required*}
} -result {1 0 1}

test brownout-missing {fails on a missing file} -body {
    refusal [post brownout.tcl [file join $cases no_such.dat] {*}$brownout_return] {*does not exist*}
} -result {1 0 1}

test brownout-empty {fails on an empty file} -body {
    refusal [post brownout.tcl [file join $cases empty.dat] {*}$brownout_return] {*is empty*}
} -result {1 0 1}

test brownout-non-numeric {fails on a non-numeric field} -body {
    refusal [post brownout.tcl [damage $brownout word.dat 2100 word] {*}$brownout_return] {*line 2101:*is not a number*}
} -result {1 0 1}

test brownout-short-row {fails on a short row} -body {
    refusal [post brownout.tcl [damage $brownout short.dat 3000 short] {*}$brownout_return] {*line 3001 has 2 fields, expected 3*}
} -result {1 0 1}

test brownout-swapped {fails when the supply and output columns are swapped} -body {
    set rows {}
    foreach row [lrange [split [viewFile brownout.dat $data] \n] 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] == 3} {
            lappend rows [list [lindex $fields 0] [lindex $fields 2] [lindex $fields 1]]
        }
    }
    refusal [post brownout.tcl [write_wrdata swapped.dat {time vout supply} $rows] {*}$brownout_return] {*has vout where supply is expected*}
} -result {1 0 1}

cleanupTests
file delete -force $scratch
