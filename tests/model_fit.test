# Model fit and model bench tests

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_fit.tcl]

# Keep generated files out of the work tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -verbose {pass body error} -tmpdir $scratch {*}$argv

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Sense record: rest, a ramp of the given rate and height, then a hold
proc ramp {direction rate height stop {step 1e-9}} {
    set times {}
    set sense {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        set moved [expr {min(max($time - 100e-9, 0.0) * $rate, $height)}]
        lappend sense [expr {1.8 - $direction * $moved}]
    }
    return [list $times $sense]
}

puts "model fit: minimiser and pass law"

test minimise-bowl {the minimiser finds the centre of an offset bowl} -body {
    proc bowl {point} {
        lassign $point x y
        expr {($x - 1.5) ** 2 + 4.0 * ($y + 0.25) ** 2}
    }
    lassign [fit::minimise bowl {0.0 0.0} {0.5 0.5}] x y
    list [near $x 1.5 1e-4] [near $y -0.25 1e-4]
} -result {1 1}

test minimise-steps {a step list of the wrong length fails} -body {
    fit::minimise bowl {0.0 0.0} {0.5}
} -returnCodes error -match glob -result {*1 steps for 2 parameters}

set pass_points {}
foreach vsg {0.8 0.9 1.0 1.1 1.2 1.4 1.6 1.8 2.0} {
    foreach vsd {1.5 1.8} {
        lappend pass_points [list $vsg $vsd [fit::pass_current 0.25 0.85 0.04 0.03 $vsg $vsd]]
    }
}

test pass-known {the pass fit returns the law that made its points} -body {
    set pass [fit::pass $pass_points]
    list [relative [dict get $pass beta] 0.25 0.01] [near [dict get $pass vt] 0.85 0.002] \
        [relative [dict get $pass knee] 0.04 0.02] [near [dict get $pass lambda] 0.03 0.002]
} -result {1 1 1 1}

test pass-triode {below its overdrive the pass law is in triode and rises with Vsd} -body {
    set low [fit::pass_current 0.25 0.85 0.04 0.03 2.0 0.2]
    set high [fit::pass_current 0.25 0.85 0.04 0.03 2.0 0.4]
    set saturated [fit::pass_current 0.25 0.85 0.04 0.03 2.0 1.5]
    list [expr {$high > 1.5 * $low}] [expr {$saturated > $high}]
} -result {1 1}

test pass-gate {the gate voltage for a current inverts the law} -body {
    set pass [dict create beta 0.25 vt 0.85 knee 0.04 lambda 0.03]
    set vsg [fit::pass_gate $pass 30e-3 1.5]
    relative [fit::pass_current 0.25 0.85 0.04 0.03 $vsg 1.5] 30e-3 1e-6
} -result 1

test pass-few {a pass fit with too few points fails} -body {
    fit::pass [lrange $pass_points 0 4]
} -returnCodes error -match glob -result {*5 points, at least 6 needed}

test pass-negative {a pass point with no current fails} -body {
    fit::pass [linsert $pass_points 0 {1.0 1.5 0.0}]
} -returnCodes error -match glob -result {*bad point*}

puts "model fit: amplifier, diode and line"

set errors {}
set currents {}
for {set i -100} {$i <= 100} {incr i} {
    set error [expr {$i * 5e-3}]
    lappend errors $error
    if {$error >= 0} {
        lappend currents [expr {0.5e-6 + [fit::bounded $error 20e-6 3e-6]}]
    } else {
        lappend currents [expr {0.5e-6 + [fit::bounded $error 20e-6 1e-6]}]
    }
}

test transconductor-known {gm, rest current and unequal clamps come back on their own sides} -body {
    set amplifier [fit::transconductor $errors $currents]
    list [relative [dict get $amplifier gm] 20e-6 0.01] [relative [dict get $amplifier rest] 0.5e-6 1e-6] \
        [relative [dict get $amplifier source] 3e-6 0.01] [relative [dict get $amplifier sink] 1e-6 0.01]
} -result {1 1 1 1}

test transconductor-inverted {an amplifier whose current falls with the error fails} -body {
    fit::transconductor $errors [lmap current $currents {expr {-$current}}]
} -returnCodes error -match glob -result {*does not rise with the error}

test transconductor-order {errors that do not rise fail} -body {
    fit::transconductor [lreverse $errors] $currents
} -returnCodes error -match glob -result {*errors must rise}

test diode-known {the diode fit finds k, threshold and the hidden bias} -body {
    set inputs {}
    set voltages {}
    foreach input {1e-6 2e-6 3e-6 4e-6 6e-6 8e-6 10e-6 12e-6} {
        lappend inputs $input
        lappend voltages [expr {0.8 + sqrt(($input + 0.7e-6) / 90e-6)}]
    }
    set diode [fit::diode $inputs $voltages]
    list [relative [dict get $diode k] 90e-6 0.01] [near [dict get $diode vt] 0.8 1e-3] \
        [near [dict get $diode bias] 0.7e-6 0.02e-6]
} -result {1 1 1}

test diode-few {a diode fit with three points fails} -body {
    fit::diode {1e-6 2e-6 3e-6} {0.9 0.95 1.0}
} -returnCodes error -match glob -result {*four or more points*}

test line-known {the line through exact points has their slope and intercept} -body {
    lassign [fit::line {0 1 2 3} {1.0 -1.0 -3.0 -5.0}] slope intercept
    list [near $slope -2.0 1e-12] [near $intercept 1.0 1e-12]
} -result {1 1}

test interpolate-outside {a value outside the points fails} -body {
    fit::interpolate {0 1 2} {0 10 20} 2.5
} -returnCodes error -match glob -result {*lies outside*}

test interpolate-known {interpolation falls between its neighbours} -body {
    fit::interpolate {0 1 2} {0 10 40} 1.5
} -result 25.0

puts "model fit: transient paths, class AB and adaptive kick"

# One slow and one fast ramp, as the model bench takes them
proc path_records {direction} {
    set records {}
    foreach rate {0.45e6 4.5e6} stop {1.2e-6 0.4e-6} {
        lassign [ramp $direction $rate 0.3 $stop] times sense
        set currents [fit::path_response $times $sense $direction 0.05 0.02 1.2e-3 6e-9 2.4e-6 2e-3]
        lappend records [list $times $sense $currents]
    }
    return $records
}

test path-fall {a fall record gives back its trip, gain, lag and bound} -body {
    set path [fit::path [path_records 1] 1]
    list [near [dict get $path trip] 0.05 1e-3] [relative [dict get $path gain] 0.02 0.03] \
        [relative [dict get $path lag] 6e-9 0.1] [relative [dict get $path bound] 1.2e-3 0.01]
} -result {1 1 1 1}

test path-rise {a rise record read as a rise gives back its trip} -body {
    set path [fit::path [path_records -1] -1]
    near [dict get $path trip] 0.05 1e-3
} -result 1

test path-wrong-direction {a rise read as a fall fails} -body {
    fit::path [list [lindex [path_records -1] 0]] 1
} -returnCodes error -match glob -result {*moves the other way}

test path-dead {a path that never conducts fails} -body {
    lassign [ramp 1 4.5e6 0.3 0.2e-6] times sense
    fit::path [list [list $times $sense [lrepeat [llength $times] 0.0]]] 1
} -returnCodes error -match glob -result {*never conducts}

test path-garbled {a record with unequal lists fails} -body {
    lassign [ramp 1 4.5e6 0.3 0.2e-6] times sense
    fit::path [list [list $times [lrange $sense 1 end] $sense]] 1
} -returnCodes error -match glob -result {*equal count}

test coupling-known {the class-AB fit finds the overdrive, time constant and limit} -body {
    set times {}
    set inputs {}
    for {set i 0} {$i < 3000} {incr i} {
        set time [expr {$i * 2e-9}]
        lappend times $time
        lappend inputs [expr {$time < 1e-6 ? 0.9 : ($time < 4e-6 ? 0.9 - 0.3 * min(($time - 1e-6) / 0.5e-6, 1.0) : 0.6)}]
    }
    set pullups [fit::coupling_response $times $inputs 1.2e-6 0.09 0.9e-6 7e-6]
    set coupling [fit::coupling $times $inputs $pullups]
    list [relative [dict get $coupling overdrive] 0.09 0.03] [relative [dict get $coupling tau] 0.9e-6 0.05] \
        [relative [dict get $coupling maximum] 7e-6 0.03]
} -result {1 1 1}

test coupling-flat {a pull-up that never rises fails} -body {
    fit::coupling [lrepeat 30 0.0] [lrepeat 30 0.9] [lrepeat 30 1e-6]
} -returnCodes error -match glob -result {*does not rise*}

test kick-known {the adaptive kick fit finds its amplitude and time constant, sign kept} -body {
    set times {}
    set shares {}
    for {set i 0} {$i < 3000} {incr i} {
        set time [expr {$i * 2e-9}]
        lappend times $time
        lappend shares [expr {min(max(($time - 0.5e-6) / 0.3e-6, 0.0), 1.0)}]
    }
    set currents [fit::kick_response $times $shares -4e-6 50e-9 0.2e-6]
    set kick [fit::kick $times $shares $currents]
    list [relative [dict get $kick amplitude] -4e-6 0.02] [relative [dict get $kick tau] 50e-9 0.05]
} -result {1 1}

test kick-still {an output that never moves fails} -body {
    fit::kick [lrepeat 30 0.0] [lrepeat 30 0.5] [lrepeat 30 0.0]
} -returnCodes error -match glob -result {*never moves}

puts "model bench: settings and printed figures"

test bench-outside-signoff {the model bench refuses to run without signoff's settings} -body {
    set environment [list env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_VDD]
    catch {exec {*}$environment tclsh [file join $root scripts model.tcl] 2>@1} output
    set output
} -match glob -result {*SIGNOFF_DIR is not set*}

test bench-unreadable-header {a header that cannot be read fails} -body {
    set environment [list env SIGNOFF_DIR=$scratch SIGNOFF_HEADER=[file join $scratch absent.spice] \
        SIGNOFF_NETLIST=[file join $scratch absent.spice] SIGNOFF_VDD=3.3]
    catch {exec {*}$environment tclsh [file join $root scripts model.tcl] 2>@1} output
    set output
} -match glob -result {*cannot be read*}

test records-no-run {the model records stop when the model bench has not run} -body {
    catch {exec tclsh [file join $root scripts model_records.tcl] [file join $scratch nowhere] \
        [file join $scratch records] [file join $scratch records.rst] "a test" 2>@1} output
    set output
} -match glob -result {*no model.card in*}

cleanupTests
