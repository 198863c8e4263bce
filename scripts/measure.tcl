# Waveform measurement procedures

namespace eval measure {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Raise a measurement failure
proc measure::fail {message} {
    throw MEASURE $message
}

# Print a progress line
proc measure::progress {message} {
    # Keep " = " out of progress lines because stdout is read for figures.
    puts [string map {" = " " "} $message]
}

# Print a note on stderr
proc measure::note {message} {
    puts stderr $message
}

# Run a post script body and exit non-zero on failure
proc measure::run {body} {
    set name [file rootname [file tail $::argv0]]
    set code [catch {uplevel 1 $body} message options]
    if {$code == 1} {
        if {[lindex [dict get $options -errorcode] 0] eq "MEASURE"} {
            puts stderr "$name: $message"
        } else {
            puts stderr "$name: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

# Parse the data file path and options
#
# The first argument is the data file when it does not begin with a dash,
# otherwise the file is looked up in SIGNOFF_DIR. An option whose default is
# empty must be given.
proc measure::arguments {arguments file {options {}}} {
    variable number

    # Build the usage line
    set usage "usage: tclsh [file tail $::argv0] ?$file?"
    dict for {name default} $options {
        if {$default eq ""} {
            append usage " -$name value"
        } else {
            append usage " ?-$name $default?"
        }
    }

    # Take the data file
    if {[llength $arguments] > 0 && ![string match -* [lindex $arguments 0]]} {
        set path [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set path [file join $::env(SIGNOFF_DIR) $file]
    } else {
        fail "SIGNOFF_DIR is not set and no data file was given\n$usage"
    }

    # Read the options
    set values $options
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        set name [string range $option 1 end]
        if {![string match -* $option] || ![dict exists $options $name]} {
            fail "unknown argument $option\n$usage"
        }
        if {[llength $arguments] == 0} {
            fail "option $option has no value\n$usage"
        }
        set arguments [lassign $arguments value]
        if {![regexp $number $value]} {
            fail "$option $value is not a number\n$usage"
        }
        dict set values $name [scan $value %g]
    }
    dict for {name value} $values {
        if {$value eq ""} {
            fail "option -$name is required\n$usage"
        }
    }

    dict set values path $path
    return $values
}

# Read a wrdata file into a list of columns
#
# Names are the expected header, the scale first and each complex vector
# twice. A header name that belongs to another position means the deck wrote
# its vectors in a different order.
proc measure::read_wrdata {path names {minimum 10}} {
    variable number

    # Open the file
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    if {![file isfile $path]} {
        fail "$path is not a file"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    # Read the header and rows
    set width [llength $names]
    set header {}
    set rows {}
    set line 0
    foreach row [split $text \n] {
        incr line
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] == 0} {
            continue
        }

        if {$header eq ""} {
            if {[regexp $number [lindex $fields 0]]} {
                fail "$path has no header line of vector names (set wr_vecnames before wrdata)"
            }
            if {[llength $fields] != $width} {
                fail "$path has [llength $fields] columns ($fields), expected $width ($names)"
            }
            check_header $path [string tolower $fields] $names
            set header $fields
            continue
        }

        if {[llength $fields] != $width} {
            fail "$path line $line has [llength $fields] fields, expected $width"
        }
        set values {}
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path line $line: \"$field\" is not a number"
            }
            lappend values [scan $field %g]
        }
        lappend rows $values
    }

    # Check the length
    if {$header eq ""} {
        fail "$path is empty"
    }
    if {[llength $rows] < $minimum} {
        fail "$path has [llength $rows] points, at least $minimum are needed"
    }

    # Turn rows into columns
    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        lappend columns $values
    }
    return $columns
}

# Compare a header with the expected names
proc measure::check_header {path header names} {
    foreach found $header expected $names {
        if {$found ne $expected && $found in $names} {
            fail "$path has $found where $expected is expected (header: $header)"
        }
    }

    # Complex vectors take two columns of the same name
    for {set column 1} {$column < [llength $names] - 1} {incr column} {
        set name [lindex $names $column]
        if {$name eq [lindex $names $column+1]} {
            if {[lindex $header $column] ne [lindex $header $column+1]} {
                fail "$path columns [expr {$column + 1}] and [expr {$column + 2}] must be the real and imaginary parts of $name (header: $header)"
            }
            incr column
        }
    }
}

# Return the direction of a monotonic sweep
proc measure::direction {values name {strict 1}} {
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$last > $first} {
        set sign 1
    } elseif {$last < $first} {
        set sign -1
    } else {
        fail "$name does not change over the record"
    }

    set previous $first
    foreach value [lrange $values 1 end] {
        set step [expr {$sign * ($value - $previous)}]
        if {$step < 0 || ($strict && $step == 0)} {
            fail "$name is not monotonic at $value"
        }
        set previous $value
    }
    return $sign
}

# Complex arithmetic on {re im} pairs
proc measure::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
        [expr {($ai * $br - $ar * $bi) / $denominator}]
}

# Combine Middlebrook's voltage and current loop gains
proc measure::loop_gain {tv ti} {
    set numerator [complex_add [complex_multiply $tv $ti] {-1.0 0.0}]
    set denominator [complex_add [complex_add $tv $ti] {2.0 0.0}]
    if {[lindex $denominator 0] == 0 && [lindex $denominator 1] == 0} {
        fail "Tv + Ti + 2 is zero (Tv $tv, Ti $ti)"
    }
    complex_divide $numerator $denominator
}

# Loop gain from the two injections: gains, magnitudes in dB, log10 of the
# frequencies and the unwrapped phase
proc measure::loop_response {frequency tv_re tv_im ti_re ti_im} {
    set gains {}
    set gain_db {}
    set log_frequency {}
    foreach f $frequency a $tv_re b $tv_im c $ti_re d $ti_im {
        set gain [loop_gain [list $a $b] [list $c $d]]
        lappend gains $gain
        lappend gain_db [magnitude_db $gain]
        lappend log_frequency [expr {log10($f)}]
    }
    return [list $gains $gain_db $log_frequency [unwrap_phase $gains]]
}

# Magnitude in dB
proc measure::magnitude_db {gain} {
    lassign $gain re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        fail "loop gain is zero"
    }
    expr {20.0 * log10($magnitude)}
}

# Phase in degrees, unwrapped from the first point
proc measure::unwrap_phase {gains} {
    set phases {}
    foreach gain $gains {
        lassign $gain re im
        set wrapped [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
        if {[llength $phases] == 0} {
            lappend phases $wrapped
        } else {
            set step [expr {$wrapped - $previous}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            lappend phases [expr {[lindex $phases end] + $step}]
        }
        set previous $wrapped
    }
    return $phases
}

# Fractional indices where values cross a level
proc measure::crossings {values level} {
    set positions {}
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        if {($previous > $level) != ($value > $level)} {
            lappend positions [expr {$index + ($level - $previous) / double($value - $previous)}]
        }
        set previous $value
        incr index
    }
    return $positions
}

# Interpolate values at a fractional index
proc measure::sample {values position} {
    set index [expr {int(floor($position))}]
    set fraction [expr {$position - $index}]
    if {$index < 0 || $index >= [llength $values] || ($fraction > 0 && $index + 1 >= [llength $values])} {
        fail "position $position is outside the record"
    }
    if {$fraction == 0} {
        return [lindex $values $index]
    }
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    expr {$low + $fraction * ($high - $low)}
}

# Interpolate values at a time
proc measure::value_at {time values instant} {
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$instant < $first || $instant > $last} {
        fail "[format %g $instant] s is outside the record ([format %g $first] to [format %g $last] s)"
    }
    set index [lsearch -bisect -real $time $instant]
    if {$index == [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    expr {$v0 + ($v1 - $v0) * ($instant - $t0) / double($t1 - $t0)}
}

# Samples between two times, with interpolated ends
proc measure::window {time values start stop} {
    if {$start >= $stop} {
        fail "window [format %g $start] to [format %g $stop] s is empty"
    }
    set times [list $start]
    set points [list [value_at $time $values $start]]
    set index [expr {[lsearch -bisect -real $time $start] + 1}]
    foreach instant [lrange $time $index end] value [lrange $values $index end] {
        if {$instant >= $stop} {
            break
        }
        if {$instant > $start} {
            lappend times $instant
            lappend points $value
        }
    }
    lappend times $stop
    lappend points [value_at $time $values $stop]
    list $times $points
}

# Time-weighted mean between two times
proc measure::mean {time values start stop} {
    lassign [window $time $values $start $stop] times points
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $points 0 end-1] v1 [lrange $points 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    expr {$area / ($stop - $start)}
}

# Lowest and highest value between two times
proc measure::extremes {time values start stop} {
    lassign [window $time $values $start $stop] times points
    list [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}

# Time after which values stay within a relative band of the last value
proc measure::settle_time {time values band name} {
    set final [lindex $values end]
    set tolerance [expr {$band * abs($final)}]
    if {$tolerance == 0} {
        fail "$name ends at zero, which leaves no band"
    }

    # Find the last point outside the band
    set outside -1
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $tolerance} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        fail "$name never leaves its band (the record must begin before the supply ramp)"
    }

    # Interpolate to the band edge
    set v0 [lindex $values $outside]
    set v1 [lindex $values $outside+1]
    set t0 [lindex $time $outside]
    set t1 [lindex $time $outside+1]
    if {$v0 > $final} {
        set edge [expr {$final + $tolerance}]
    } else {
        set edge [expr {$final - $tolerance}]
    }
    set settled [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / double($v1 - $v0)}]

    # Trust the final value only if the last tenth of the record moves by
    # less than a quarter of the band
    set first [lindex $time 0]
    set last [lindex $time end]
    set start [expr {$last - 0.1 * ($last - $first)}]
    lassign [extremes $time $values $start $last] low high
    if {$high - $low > 0.25 * $tolerance} {
        fail [format "the record is too short because %s moves by %.3g mV over its last tenth (%.3g to %.3g us)" \
            $name [expr {($high - $low) * 1e3}] [expr {$start * 1e6}] [expr {$last * 1e6}]]
    }
    return $settled
}

# Print figures, all or none
proc measure::report {figures} {
    variable number
    set lines {}
    dict for {name value} $figures {
        set text [format %.6g $value]
        if {![regexp $number $text]} {
            fail "$name is $text"
        }
        lappend lines "$name = $text"
    }
    puts [join $lines \n]
}
