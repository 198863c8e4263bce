# Loop gain margins

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set path [dict get [measure::arguments $argv loop.dat] path]
    lassign [measure::read_wrdata $path {frequency tv tv ti ti}] \
        frequency tv_re tv_im ti_re ti_im
    measure::progress "loop: [llength $frequency] points from $path"

    # Check the sweep
    if {[measure::direction $frequency frequency] < 0 || [lindex $frequency 0] <= 0} {
        measure::fail "frequency must rise from above 0 Hz"
    }

    # Combine the two injections
    lassign [measure::loop_response $frequency $tv_re $tv_im $ti_re $ti_im] \
        gains gain_db log_frequency phase

    # Check the sign convention
    set start_phase [lindex $phase 0]
    if {abs($start_phase) >= 90} {
        measure::fail "loop gain is not positive at [format %g [lindex $frequency 0]] Hz (phase [format %.1f $start_phase] deg), check the sign of tv and ti or start the sweep lower"
    }

    # Find the unity-gain crossings
    set peak [tcl::mathfunc::max {*}$gain_db]
    set floor [tcl::mathfunc::min {*}$gain_db]
    if {$peak <= 0} {
        measure::fail "|T| never exceeds 1 (peak [format %.2f $peak] dB)"
    }
    if {$floor >= 0} {
        measure::fail "|T| never falls below 1 (lowest [format %.2f $floor] dB)"
    }
    set crossings [measure::crossings $gain_db 0.0]

    # Take the worst margin and the highest crossing
    set margins {}
    foreach position $crossings {
        lappend margins [expr {180.0 + [measure::sample $phase $position]}]
    }
    set phase_margin [tcl::mathfunc::min {*}$margins]
    set ugf [expr {10.0 ** [measure::sample $log_frequency [lindex $crossings end]]}]
    measure::progress "loop: [llength $crossings] unity crossings, margins [join [lmap margin $margins {format %.1f $margin}] {, }] deg"

    # Find the phase crossover
    set crossover [lindex [measure::crossings $phase -180.0] 0]
    if {$crossover eq ""} {
        set gain_margin [expr {-[lindex $gain_db end]}]
        measure::note "loop: phase never reaches -180 deg, gain margin taken at [format %g [lindex $frequency end]] Hz"
    } else {
        set gain_margin [expr {-[measure::sample $gain_db $crossover]}]
    }

    measure::report [list \
        phase_margin_deg $phase_margin \
        ugf_hz $ugf \
        gain_margin_db $gain_margin]
}
