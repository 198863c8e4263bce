# Brownout recovery

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv brownout.dat {return {} low 1.746 high 1.854}]
    dict with options {}
    lassign [measure::read_wrdata $path {time supply vout}] time supply vout
    measure::progress "brownout: [llength $time] points from $path"
    measure::direction $time time 0

    # Check the return against the record
    set end [lindex $time end]
    if {$low >= $high} {
        measure::fail "-low must be below -high"
    }
    if {$return < [lindex $time 0] + 1e-6 || $return > $end - 5e-6} {
        measure::fail [format "the return at %g s needs 1 us of record before it and 5 us after it (record %g to %g s)" \
            $return [lindex $time 0] $end]
    }

    # Check that the supply is lowest at the return and rises after it
    set floor [measure::value_at $time $supply $return]
    lassign [measure::extremes $time $supply [expr {$return - 1e-6}] $end] lowest
    if {$lowest < $floor - 1e-3} {
        measure::fail [format "the supply reaches %.3f V around the return, below its %.3f V at -return" $lowest $floor]
    }
    set later [measure::value_at $time $supply [expr {$return + 0.2e-6}]]
    if {$later < $floor + 0.05} {
        measure::fail [format "the supply does not rise after -return (%.3f V, then %.3f V 0.2 us later)" $floor $later]
    }

    # Check that the output has settled inside the band
    lassign [measure::extremes $time $vout [expr {$end - 1e-6}] $end] minimum maximum
    if {$minimum < $low || $maximum > $high} {
        measure::fail [format "vout is outside %.4f to %.4f V in the last us of the record (%.4f to %.4f V)" \
            $low $high $minimum $maximum]
    }
    if {$maximum - $minimum > 2e-3} {
        measure::fail [format "vout still moves by %.2f mV in the last us of the record" [expr {($maximum - $minimum) * 1e3}]]
    }
    set settled [measure::mean $time $vout [expr {$end - 1e-6}] $end]

    # Find where the output last enters the band after the return
    lassign [measure::window $time $vout $return $end] times points
    set recovered $return
    for {set index [expr {[llength $points] - 1}]} {$index >= 0} {incr index -1} {
        set value [lindex $points $index]
        if {$value < $low || $value > $high} {
            set edge [expr {$value < $low ? $low : $high}]
            set v0 $value
            set v1 [lindex $points $index+1]
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set recovered [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / double($v1 - $v0)}]
            break
        }
    }
    set highest [tcl::mathfunc::max {*}$points]

    measure::report [list \
        recovery_us [expr {($recovered - $return) * 1e6}] \
        overshoot_mv [expr {($highest - $settled) * 1e3}] \
        sag_v [measure::value_at $time $vout $return]]
}
