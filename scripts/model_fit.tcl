# Model parameter fits

namespace eval fit {}

# Minimise a cost command over a parameter list by Nelder-Mead
proc fit::minimise {cost start steps {iterations 800} {tolerance 1e-12}} {
    set count [llength $start]
    if {[llength $steps] != $count} {
        error "fit::minimise: [llength $steps] steps for $count parameters"
    }

    # Build the first simplex around the start
    set simplex [list [list [{*}$cost $start] $start]]
    for {set i 0} {$i < $count} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend simplex [list [{*}$cost $point] $point]
    }

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set simplex [lsort -real -index 0 $simplex]
        lassign [lindex $simplex 0] best_cost best
        lassign [lindex $simplex end] worst_cost worst
        if {abs($worst_cost - $best_cost) <= $tolerance * (abs($best_cost) + $tolerance)} {
            break
        }

        # Centroid of all but the worst
        set centroid [lrepeat $count 0.0]
        foreach entry [lrange $simplex 0 end-1] {
            set index 0
            foreach value [lindex $entry 1] {
                lset centroid $index [expr {[lindex $centroid $index] + $value / $count}]
                incr index
            }
        }

        # Reflect, expand, contract or shrink
        set reflected [combine $centroid $worst -1.0]
        set reflected_cost [{*}$cost $reflected]
        set second_cost [lindex $simplex end-1 0]
        if {$reflected_cost < $best_cost} {
            set expanded [combine $centroid $worst -2.0]
            set expanded_cost [{*}$cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset simplex end [list $expanded_cost $expanded]
            } else {
                lset simplex end [list $reflected_cost $reflected]
            }
        } elseif {$reflected_cost < $second_cost} {
            lset simplex end [list $reflected_cost $reflected]
        } else {
            set contracted [combine $centroid $worst 0.5]
            set contracted_cost [{*}$cost $contracted]
            if {$contracted_cost < $worst_cost} {
                lset simplex end [list $contracted_cost $contracted]
            } else {
                set shrunk [list [lindex $simplex 0]]
                foreach entry [lrange $simplex 1 end] {
                    set point [combine $best [lindex $entry 1] 0.5]
                    lappend shrunk [list [{*}$cost $point] $point]
                }
                set simplex $shrunk
            }
        }
    }
    return [lindex [lsort -real -index 0 $simplex] 0 1]
}

# Point centroid + factor * (point - centroid)
proc fit::combine {centroid point factor} {
    set result {}
    foreach c $centroid p $point {
        lappend result [expr {$c + $factor * ($p - $c)}]
    }
    return $result
}

# Smooth max(x, 0) with a knee of width s, as in the model
proc fit::softplus {x s} {
    if {$x / $s > 40.0} {
        return $x
    }
    return [expr {$s * log(1.0 + exp($x / $s))}]
}

# Current that rises at gain g and saturates at bound b, as in the model
proc fit::bounded {x g b} {
    return [expr {$b * tanh($g * $x / $b)}]
}

# Pass current by the model's square and triode laws
proc fit::pass_current {beta vt knee lambda vsg vsd} {
    set overdrive [softplus [expr {$vsg - $vt}] $knee]
    if {$vsd >= $overdrive} {
        return [expr {0.5 * $beta * $overdrive * $overdrive * (1.0 + $lambda * $vsd)}]
    }
    return [expr {$beta * ($overdrive - 0.5 * $vsd) * $vsd * (1.0 + $lambda * $vsd)}]
}

# Log error of the pass law over points {vsg vsd current}
proc fit::pass_cost {points parameters} {
    lassign $parameters log_beta vt log_knee lambda
    set beta [expr {exp($log_beta)}]
    set knee [expr {exp($log_knee)}]
    set lambda [expr {abs($lambda)}]
    set cost 0.0
    foreach point $points {
        lassign $point vsg vsd current
        set model [pass_current $beta $vt $knee $lambda $vsg $vsd]
        if {$model <= 0} {
            return 1e30
        }
        set cost [expr {$cost + (log($model) - log($current)) ** 2}]
    }
    return $cost
}

# Fit the pass law to points {vsg vsd current}, currents above zero
proc fit::pass {points} {
    if {[llength $points] < 6} {
        error "fit::pass: [llength $points] points, at least 6 needed"
    }
    foreach point $points {
        if {[llength $point] != 3 || [lindex $point 2] <= 0} {
            error "fit::pass: bad point '$point'"
        }
    }

    # Start from the square law through two high currents at the highest drain voltage
    set highest [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    set sorted [lsort -real -index 2 [lmap point $points {
        if {[lindex $point 1] != $highest} continue
        set point
    }]]
    lassign [lindex $sorted end] vsg2 vsd2 current2
    lassign [lindex $sorted end-3] vsg1 vsd1 current1
    if {$vsg2 == $vsg1} {
        error "fit::pass: the highest currents share one gate voltage"
    }
    set slope [expr {(sqrt($current2) - sqrt($current1)) / ($vsg2 - $vsg1)}]
    set vt [expr {$vsg2 - sqrt($current2) / $slope}]
    set beta [expr {2.0 * $slope * $slope}]

    set start [list [expr {log($beta)}] $vt [expr {log(0.04)}] 0.02]
    set best [minimise [list fit::pass_cost $points] $start {0.3 0.05 0.5 0.02}]
    set best [minimise [list fit::pass_cost $points] $best {0.1 0.02 0.2 0.01}]
    lassign $best log_beta vt log_knee lambda
    set rms [expr {sqrt([pass_cost $points $best] / [llength $points])}]
    return [dict create beta [expr {exp($log_beta)}] vt $vt knee [expr {exp($log_knee)}] \
        lambda [expr {abs($lambda)}] log_error $rms]
}

# Gate voltage that gives a pass current at a drain voltage, by bisection
proc fit::pass_gate {pass current vsd} {
    dict with pass {}
    set low [expr {$vt - 1.0}]
    set high [expr {$vt + 5.0}]
    if {[pass_current $beta $vt $knee $lambda $high $vsd] < $current} {
        error "fit::pass_gate: [format %g $current] A needs more than [format %.3g $high] V"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[pass_current $beta $vt $knee $lambda $middle $vsd] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Value of ys at x, by linear interpolation over rising xs
proc fit::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "fit::interpolate: needs two or more points of equal count"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "fit::interpolate: [format %g $x] lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Transconductor from its output current against input error, rising errors
#
# Returns the current at zero error, the slope there and the two clamps
# measured from that current.
proc fit::transconductor {errors currents {span 2e-3}} {
    set count [llength $errors]
    if {$count < 5 || $count != [llength $currents]} {
        error "fit::transconductor: needs five or more points of equal count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $errors $i] <= [lindex $errors [expr {$i - 1}]]} {
            error "fit::transconductor: errors must rise"
        }
    }
    set rest [interpolate $errors $currents 0.0]
    set gm [expr {([interpolate $errors $currents $span] - [interpolate $errors $currents -$span]) / (2.0 * $span)}]
    if {$gm <= 0} {
        error "fit::transconductor: the current does not rise with the error"
    }
    set highest [tcl::mathfunc::max {*}$currents]
    set lowest [tcl::mathfunc::min {*}$currents]
    return [dict create rest $rest gm $gm source [expr {$highest - $rest}] sink [expr {$rest - $lowest}]]
}

# Least-squares line through xs and ys: slope and intercept
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "fit::line: needs two or more points of equal count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "fit::line: every x is the same"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Square-law diode fed by an input current and a hidden bias: k, vt and bias
proc fit::diode_cost {currents voltages parameters} {
    lassign $parameters log_k vt bias
    set k [expr {exp($log_k)}]
    set cost 0.0
    foreach current $currents voltage $voltages {
        set total [expr {$current + $bias}]
        if {$total <= 0} {
            set model $vt
        } else {
            set model [expr {$vt + sqrt($total / $k)}]
        }
        set cost [expr {$cost + ($model - $voltage) ** 2}]
    }
    return $cost
}

proc fit::diode {currents voltages} {
    if {[llength $currents] < 4 || [llength $currents] != [llength $voltages]} {
        error "fit::diode: needs four or more points of equal count"
    }
    lassign [line [lmap c $currents {expr {sqrt(abs($c))}}] $voltages] slope intercept
    if {$slope <= 0} {
        error "fit::diode: the voltage does not rise with the current"
    }
    set start [list [expr {log(1.0 / ($slope * $slope))}] $intercept 1e-6]
    set best [minimise [list fit::diode_cost $currents $voltages] $start {0.3 0.05 0.5e-6}]
    lassign $best log_k vt bias
    return [dict create k [expr {exp($log_k)}] vt $vt bias $bias]
}

# Mean squared error of a response against a record, in units of scale
proc fit::mean_square {response measured scale} {
    set cost 0.0
    foreach model $response value $measured {
        set cost [expr {$cost + (($model - $value) / $scale) ** 2}]
    }
    return [expr {$cost / [llength $measured]}]
}

# Response of a transient path to a sense record, as the model computes it
#
# Direction 1 reads a fall of sense, -1 a rise. The detector memory follows
# sense with tau, the target is the bounded excess over the trip, and the
# output follows the target through four poles at four times the inverse lag.
proc fit::path_response {times sense direction trip gain bound lag tau knee} {
    set memory [lindex $sense 0]
    set first 0.0
    set second 0.0
    set third 0.0
    set output 0.0
    set previous [lindex $times 0]
    set result {}
    foreach time $times value $sense {
        set step [expr {$time - $previous}]
        set previous $time
        set memory [expr {$memory + ($value - $memory) * (1.0 - exp(-$step / $tau))}]
        set movement [expr {$direction * ($memory - $value)}]
        set target [bounded [softplus [expr {$movement - $trip}] $knee] $gain $bound]
        set weight [expr {1.0 - exp(-4.0 * $step / $lag)}]
        set first [expr {$first + ($target - $first) * $weight}]
        set second [expr {$second + ($first - $second) * $weight}]
        set third [expr {$third + ($second - $third) * $weight}]
        set output [expr {$output + ($third - $output) * $weight}]
        lappend result $output
    }
    return $result
}

proc fit::path_cost {records direction bound knee parameters} {
    lassign $parameters trip log_gain log_lag log_tau
    set cost 0.0
    foreach record $records {
        lassign $record times sense currents
        set response [path_response $times $sense $direction $trip [expr {exp($log_gain)}] $bound \
            [expr {exp($log_lag)}] [expr {exp($log_tau)}] $knee]
        set cost [expr {$cost + [mean_square $response $currents $bound]}]
    }
    return $cost
}

# Fit trip, gain, lag and tau of a path to its current on sense records
#
# Each record is a list of times, sense and path current. A slow ramp fixes
# the trip and gain, a fast one the lag.
proc fit::path {records direction {knee 2e-3}} {
    if {[llength $records] == 0} {
        error "fit::path: no record"
    }
    set bound 0.0
    foreach record $records {
        if {[llength $record] != 3} {
            error "fit::path: a record needs times, sense and currents"
        }
        lassign $record times sense currents
        set count [llength $times]
        if {$count < 20 || $count != [llength $sense] || $count != [llength $currents]} {
            error "fit::path: a record needs twenty or more points of equal count"
        }
        set bound [expr {max($bound, [tcl::mathfunc::max {*}$currents])}]
    }
    if {$bound <= 0} {
        error "fit::path: the path never conducts"
    }

    # Start from the movement at a tenth and at half of the bound on the first record
    lassign [lindex $records 0] times sense currents
    set start_value [lindex $sense 0]
    set tenth ""
    set half ""
    foreach value $sense current $currents {
        set movement [expr {$direction * ($start_value - $value)}]
        if {$tenth eq "" && $current >= 0.1 * $bound} {
            set tenth $movement
        }
        if {$half eq "" && $current >= 0.5 * $bound} {
            set half $movement
        }
    }
    if {$half eq ""} {
        error "fit::path: the first record never reaches half of the bound"
    }
    if {$half <= 0} {
        error "fit::path: the path conducts while sense moves the other way"
    }
    set gain [expr {0.449 * $bound / max($half - $tenth, 1e-3)}]
    set trip [expr {$tenth - 0.1 * $bound / $gain}]
    set start [list $trip [expr {log($gain)}] [expr {log(3e-9)}] [expr {log(2e-6)}]]
    set cost [list fit::path_cost $records $direction $bound $knee]
    set best [minimise $cost $start {0.01 0.3 0.5 0.3} 400]
    set best [minimise $cost $best {0.003 0.1 0.5 0.1} 400]
    lassign $best trip log_gain log_lag log_tau
    return [dict create trip $trip gain [expr {exp($log_gain)}] bound $bound \
        lag [expr {exp($log_lag)}] tau [expr {exp($log_tau)}] rms [expr {sqrt([{*}$cost $best])}]]
}

# Pull-up of the class-AB output against the buffer input's swing, as the model computes it
proc fit::coupling_response {times inputs quiescent overdrive tau maximum} {
    set memory [lindex $inputs 0]
    set previous [lindex $times 0]
    set result {}
    foreach time $times input $inputs {
        set step [expr {$time - $previous}]
        set previous $time
        set memory [expr {$memory + ($input - $memory) * (1.0 - exp(-$step / $tau))}]
        set coupled [softplus [expr {1.0 - ($input - $memory) / $overdrive}] 0.02]
        lappend result [expr {$quiescent * [bounded [expr {$coupled * $coupled}] 1.0 [expr {$maximum / $quiescent}]]}]
    }
    return $result
}

proc fit::coupling_cost {times inputs pullups quiescent parameters} {
    lassign $parameters log_overdrive log_tau log_maximum
    set response [coupling_response $times $inputs $quiescent [expr {exp($log_overdrive)}] \
        [expr {exp($log_tau)}] [expr {exp($log_maximum)}]]
    return [mean_square $response $pullups [tcl::mathfunc::max {*}$pullups]]
}

# Fit the coupling overdrive, its time constant and the pull-up's limit
proc fit::coupling {times inputs pullups} {
    set count [llength $times]
    if {$count < 20 || $count != [llength $inputs] || $count != [llength $pullups]} {
        error "fit::coupling: needs twenty or more points of equal count"
    }
    set quiescent [lindex $pullups 0]
    set peak [tcl::mathfunc::max {*}$pullups]
    if {$quiescent <= 0 || $peak <= $quiescent} {
        error "fit::coupling: the pull-up does not rise above its quiescent current"
    }
    set start [list [expr {log(0.3)}] [expr {log(1e-6)}] [expr {log(1.2 * $peak)}]]
    set cost [list fit::coupling_cost $times $inputs $pullups $quiescent]
    set best [minimise $cost $start {0.5 0.5 0.3} 400]
    set best [minimise $cost $best {0.2 0.2 0.1} 400]
    lassign $best log_overdrive log_tau log_maximum
    return [dict create quiescent $quiescent overdrive [expr {exp($log_overdrive)}] \
        tau [expr {exp($log_tau)}] maximum [expr {exp($log_maximum)}] rms [expr {sqrt([{*}$cost $best])}]]
}

# Output current of the amplifier as its adaptive share steps, as the model computes it
proc fit::kick_response {times shares amplitude tau static} {
    set slow [lindex $shares 0]
    set previous [lindex $times 0]
    set result {}
    foreach time $times share $shares {
        set step [expr {$time - $previous}]
        set previous $time
        set slow [expr {$slow + ($share - $slow) * (1.0 - exp(-$step / $tau))}]
        lappend result [expr {$amplitude * ($share - $slow) + $static * $share}]
    }
    return $result
}

proc fit::kick_cost {times shares currents scale parameters} {
    lassign $parameters amplitude log_tau static
    set response [kick_response $times $shares $amplitude [expr {exp($log_tau)}] $static]
    return [mean_square $response $currents $scale]
}

# Fit the transient current that a step of the adaptive share drives out of the amplifier
proc fit::kick {times shares currents} {
    set count [llength $times]
    if {$count < 20 || $count != [llength $shares] || $count != [llength $currents]} {
        error "fit::kick: needs twenty or more points of equal count"
    }
    set peak [tcl::mathfunc::max {*}[lmap current $currents {expr {abs($current)}}]]
    if {$peak <= 0} {
        error "fit::kick: the output current never moves"
    }
    set cost [list fit::kick_cost $times $shares $currents $peak]
    set best [minimise $cost [list $peak [expr {log(1e-6)}] 0.0] [list [expr {0.5 * $peak}] 0.7 [expr {0.2 * $peak}]] 400]
    set best [minimise $cost $best [list [expr {0.1 * $peak}] 0.2 [expr {0.05 * $peak}]] 400]
    lassign $best amplitude log_tau static
    return [dict create amplitude $amplitude tau [expr {exp($log_tau)}] static $static \
        rms [expr {sqrt([{*}$cost $best])}]]
}
