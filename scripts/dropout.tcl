# Dropout voltage

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set path [dict get [measure::arguments $argv dropout.dat] path]
    lassign [measure::read_wrdata $path {vin vout}] vin vout
    measure::progress "dropout: [llength $vin] points from $path"

    # Order the sweep from the highest input down
    if {[measure::direction $vin vin] > 0} {
        set vin [lreverse $vin]
        set vout [lreverse $vout]
    }

    # Find where the output has fallen by 2 %
    set reference [lindex $vout 0]
    if {$reference <= 0} {
        measure::fail "vout is [format %.3f $reference] V at the highest vin"
    }
    set target [expr {0.98 * $reference}]
    set position [lindex [measure::crossings $vout $target] 0]
    if {$position eq ""} {
        measure::fail [format "vout never falls to %.4f V (98 %% of %.4f V) down to vin %.3f V" \
            $target $reference [lindex $vin end]]
    }
    set knee [measure::sample $vin $position]
    measure::progress [format "dropout: vout reaches %.4f V at vin %.4f V" $target $knee]

    measure::report [list dropout_mv [expr {($knee - $target) * 1e3}]]
}
