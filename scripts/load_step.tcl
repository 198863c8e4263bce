# Load-step response

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv load_step.dat \
        {rise {} fall {} edge {} nominal 1.8 band 0.03}]
    dict with options {}
    lassign [measure::read_wrdata $path {time vout}] time vout
    measure::progress "load_step: [llength $time] points from $path"
    measure::direction $time time 0

    # Check the edges against the record
    set end [lindex $time end]
    if {$edge < 0 || $band <= 0 || $band >= 1 || $nominal <= 0} {
        measure::fail "-edge, -band or -nominal is out of range"
    }
    if {$rise + $edge > $fall - 1e-6} {
        measure::fail "the fall edge at [format %g $fall] s must come at least 1 us after the rise edge ends"
    }
    if {$fall + $edge > $end - 1e-6} {
        measure::fail "the record ends at [format %g $end] s, less than 1 us after the fall edge ends"
    }

    # Measure the level and the extremes
    set level [measure::mean $time $vout [expr {$rise - 1e-6}] $rise]
    lassign [measure::extremes $time $vout $rise $end] lowest highest

    # Check that both loads settle
    set low [expr {$nominal * (1 - $band)}]
    set high [expr {$nominal * (1 + $band)}]
    foreach {start stop load where} [list \
            [expr {$fall - 1e-6}] $fall "30 mA" "in the last us before the fall edge" \
            [expr {$end - 1e-6}] $end "1 mA" "in the last us of the record"] {
        lassign [measure::extremes $time $vout $start $stop] minimum maximum
        if {$minimum < $low || $maximum > $high} {
            measure::fail [format "vout is not settled at %s %s (%.3g to %.3g us): %.4f to %.4f V, outside %.4f to %.4f V" \
                $load $where [expr {$start * 1e6}] [expr {$stop * 1e6}] $minimum $maximum $low $high]
        }
    }

    measure::report [list \
        vout_v $level \
        undershoot_mv [expr {($level - $lowest) * 1e3}] \
        overshoot_mv [expr {($highest - $level) * 1e3}]]
}
