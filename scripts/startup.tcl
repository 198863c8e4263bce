# Start-up settling

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set path [dict get [measure::arguments $argv startup.dat] path]
    lassign [measure::read_wrdata $path {time vout vnres}] time vout vnres
    measure::progress "startup: [llength $time] points from $path"
    measure::direction $time time 0

    # Check that the regulator started
    set final [lindex $vout end]
    if {$final < 0.5} {
        measure::fail "vout ends at [format %.3f $final] V, the regulator never started"
    }

    # Settle the output and the bias
    set startup [measure::settle_time $time $vout 0.02 vout]
    set bias [measure::settle_time $time $vnres 0.05 vnres]
    set overshoot [expr {[tcl::mathfunc::max {*}$vout] - $final}]

    measure::report [list \
        startup_us [expr {$startup * 1e6}] \
        bias_settle_us [expr {$bias * 1e6}] \
        overshoot_mv [expr {$overshoot * 1e3}]]
}
