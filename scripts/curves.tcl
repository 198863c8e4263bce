# Datasheet curves

source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh [file tail $::argv0] ?-runs folder? ?-doc folder?"
set micro \u00b5

# Typical supply, which make curves sets with --at
set vdd 3.3

# Find the one run of a bench in its curves folder
proc run_folder {runs name bench} {
    set base [file join $runs curves_$name spec $bench]
    set folders [glob -nocomplain -types d -directory $base *]
    if {[llength $folders] != 1} {
        measure::fail "$base holds [llength $folders] runs, expected one (run make curves)"
    }
    lindex $folders 0
}

# Read the data file of a run
proc read_run {runs name bench file names} {
    set path [file join [run_folder $runs $name $bench] $file]
    set columns [measure::read_wrdata $path $names]
    measure::direction [lindex $columns 0] "[lindex $names 0] in $path" 0
    return $columns
}

# Fail on a trace that would leave a plot empty
proc require_points {values what} {
    if {[llength $values] < 2} {
        measure::fail "$what has [llength $values] points"
    }
}

# Write columns as a gnuplot data block
proc datablock {name args} {
    set lines [list "\$$name << EOD"]
    set length [llength [lindex $args 0]]
    for {set index 0} {$index < $length} {incr index} {
        lappend lines [join [lmap column $args {format %.7g [lindex $column $index]}]]
    }
    lappend lines EOD
    join $lines \n
}

# Combine the two injections as scripts/loop.tcl does
proc loop_curve {frequency tv_re tv_im ti_re ti_im} {
    if {[lindex $frequency 0] <= 0} {
        measure::fail "frequency must start above 0 Hz"
    }
    lassign [measure::loop_response $frequency $tv_re $tv_im $ti_re $ti_im] \
        gains gain_db log_frequency phase

    # Take the highest unity crossing, if there is one
    set crossing [lindex [measure::crossings $gain_db 0.0] end]
    if {$crossing eq ""} {
        set unity {}
    } else {
        set unity [list [expr {10.0 ** [measure::sample $log_frequency $crossing]}] \
            [measure::sample $phase $crossing]]
    }
    list $gain_db $phase $unity
}

# Run gnuplot on one figure and check the picture
proc plot {name body} {
    global doc work
    set png [file join $doc $name.png]
    set commands [file join $work $name.gp]
    file delete $png

    set channel [open $commands w]
    fconfigure $channel -encoding utf-8
    puts $channel "set terminal pngcairo size 640,400 background rgb 'white' font 'Sans,10'"
    puts $channel "set output '$png'"
    puts $channel $body
    puts $channel "unset output"
    close $channel

    # Treat any gnuplot warning as a failure, since it usually means an empty trace
    if {[catch {exec gnuplot $commands} message]} {
        measure::fail "gnuplot failed on $commands: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        measure::fail "gnuplot wrote no picture to $png"
    }
    set size [file size $png]
    if {$size > 80000} {
        measure::fail "$png is $size bytes, more than 80 kB"
    }
    measure::progress "curves: wrote [shown $png], [expr {($size + 512) / 1024}] kB"
}

# Name a file from the project's root where it lies inside it
proc shown {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

measure::run {
    # Read the arguments
    set runs [file join $root build signoff]
    set doc [file join $root doc]
    set work [file join $root build curves]
    if {[llength $argv] % 2 != 0} {
        measure::fail $usage
    }
    foreach {option value} $argv {
        switch -- $option {
            -runs {set runs $value}
            -doc {set doc $value}
            default {measure::fail "unknown argument $option\n$usage"}
        }
    }

    # Cut both load edges
    set step_data {}
    foreach name {load_step load_step_off} {
        lassign [read_run $runs $name $name load_step.dat {time vout}] time vout
        foreach edge {rise fall} instant {60e-6 75e-6} {
            lassign [measure::window $time $vout [expr {$instant - 0.2e-6}] [expr {$instant + 1.5e-6}]] \
                times values
            require_points $values "$name $edge edge"
            set shifted [lmap t $times {expr {($t - $instant) * 1e6}}]
            append step_data [datablock ${name}_$edge $shifted $values] \n
        }
    }

    # Combine the loop injections at both loads
    set loop_data {}
    set unity_marks {}
    foreach name {loop_0m1 loop_50m} {
        lassign [read_run $runs $name loop loop.dat {frequency tv tv ti ti}] \
            frequency tv_re tv_im ti_re ti_im
        lassign [loop_curve $frequency $tv_re $tv_im $ti_re $ti_im] gain_db phase unity
        require_points $gain_db "$name loop gain"
        append loop_data [datablock $name $frequency $gain_db $phase] \n
        dict set unity_marks $name $unity
    }

    # Read the supply rejection at both supplies
    set psrr_data {}
    foreach name {psrr_3v0 psrr_5v0} {
        lassign [read_run $runs $name psrr psrr.dat {frequency rejection}] frequency rejection
        require_points $rejection "$name rejection"
        append psrr_data [datablock $name $frequency $rejection] \n
    }
    set psrr_low [lindex $frequency 0]
    set psrr_high [lindex $frequency end]

    # Read the dropout sweep
    lassign [read_run $runs dropout dropout dropout.dat {vin vout}] vin vout
    require_points $vout "dropout output"
    set dropout_data [datablock dropout $vin $vout]
    set vin_low [tcl::mathfunc::min {*}$vin]
    set vin_high [tcl::mathfunc::max {*}$vin]

    # Read both start-up runs and draw the supply ramp
    set startup_data {}
    foreach name {startup_0m1 startup_50m} {
        lassign [read_run $runs $name startup startup.dat {time vout vnres}] time vout
        lassign [measure::window $time $vout 0.0 30e-6] times values
        require_points $values "$name output"
        append startup_data [datablock $name [lmap t $times {expr {$t * 1e6}}] $values] \n
    }
    append startup_data [datablock ramp {0 10 30} [list 0 $vdd $vdd]] \n

    # Check for gnuplot before the first picture
    if {[auto_execok gnuplot] eq ""} {
        measure::fail "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    file mkdir $work $doc

    # Plot the load step
    plot curve_load_step [string map [list @DATA@ $step_data @MICRO@ $micro] {
@DATA@
set multiplot layout 1,2 title "Load step, 300 ns edges, tt, 3.3 V, 27 C"
set grid
set xlabel "Time from edge (@MICRO@s)"
set ylabel "Output (V)"
set xrange [-0.2:1.5]
set key bottom right
set title "1 to 30 mA"
plot $load_step_rise with lines lw 2 lc rgb "#1f77b4" title "paths on", \
     $load_step_off_rise with lines lw 2 lc rgb "#d62728" title "paths held off"
unset key
set title "30 to 1 mA"
plot $load_step_fall with lines lw 2 lc rgb "#1f77b4" title "paths on", \
     $load_step_off_fall with lines lw 2 lc rgb "#d62728" title "paths held off"
unset multiplot
}]

    # Plot the loop gain with its unity crossings
    set marks {}
    set labels {}
    foreach name {loop_0m1 loop_50m} load {0.1 50} color {#1f77b4 #d62728} {
        set unity [dict get $unity_marks $name]
        if {$unity eq ""} {
            measure::note "curves: $name loop gain never crosses 0 dB, no mark"
            continue
        }
        lassign $unity frequency phase
        set margin [expr {180.0 + $phase}]
        append marks "set arrow from $frequency, graph 0 to $frequency, graph 1 nohead dt 2 lc rgb '$color'\n"
        lappend labels [format "%s mA: %.3g MHz, %.0f deg margin" $load [expr {$frequency * 1e-6}] $margin]
    }
    set note [join $labels "\\n"]
    plot curve_loop [string map [list @DATA@ $loop_data @MARKS@ $marks @NOTE@ $note] {
@DATA@
set multiplot title "Loop gain, tt, 3.3 V, 27 C"
set logscale x
set format x "10^{%L}"
set xrange [10:1e9]
set grid
set lmargin 10
set rmargin 3
@MARKS@
set tmargin at screen 0.90
set bmargin at screen 0.53
set format x ""
set ylabel "Magnitude (dB)"
set key top right
set label 1 "@NOTE@" at graph 0.03, graph 0.22 left
plot $loop_0m1 using 1:2 with lines lw 2 lc rgb "#1f77b4" title "0.1 mA", \
     $loop_50m using 1:2 with lines lw 2 lc rgb "#d62728" title "50 mA", \
     0 with lines lc rgb "black" dt 3 notitle
unset label 1
set tmargin at screen 0.50
set bmargin at screen 0.12
set format x "10^{%L}"
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
plot $loop_0m1 using 1:3 with lines lw 2 lc rgb "#1f77b4" notitle, \
     $loop_50m using 1:3 with lines lw 2 lc rgb "#d62728" notitle, \
     -180 with lines lc rgb "black" dt 3 notitle
unset multiplot
}]

    # Plot the supply rejection
    plot curve_psrr [string map [list @DATA@ $psrr_data @LOW@ $psrr_low @HIGH@ $psrr_high] {
@DATA@
set title "Supply rejection, 30 mA, tt, 27 C"
set logscale x
set format x "10^{%L}"
set xrange [@LOW@:@HIGH@]
set grid
set xlabel "Frequency (Hz)"
set ylabel "Rejection (dB)"
set key top right
plot $psrr_3v0 with lines lw 2 lc rgb "#1f77b4" title "3.0 V", \
     $psrr_5v0 with lines lw 2 lc rgb "#d62728" title "5.0 V"
}]

    # Plot the dropout sweep
    plot curve_dropout [string map [list @DATA@ $dropout_data @LOW@ $vin_low @HIGH@ $vin_high] {
@DATA@
set title "Dropout, 50 mA, tt, 27 C"
set grid
set xlabel "Input (V)"
set ylabel "Output (V)"
set xrange [@LOW@:@HIGH@]
set yrange [1.2:2.0]
set key bottom right
plot $dropout with lines lw 2 lc rgb "#1f77b4" title "output", \
     x with lines lc rgb "black" dt 2 title "output = input"
}]

    # Plot the start-up
    plot curve_startup [string map [list @DATA@ $startup_data @MICRO@ $micro] {
@DATA@
set title "Start-up on a 10 @MICRO@s supply ramp, tt, 3.3 V, 27 C"
set grid
set xlabel "Time (@MICRO@s)"
set ylabel "Voltage (V)"
set xrange [0:30]
set yrange [0:3.6]
set key bottom right
plot $ramp with lines lw 2 lc rgb "gray40" title "input", \
     $startup_0m1 with lines lw 2 lc rgb "#1f77b4" title "output, 0.1 mA", \
     $startup_50m with lines lw 2 lc rgb "#d62728" title "output, 50 mA"
}]
}
