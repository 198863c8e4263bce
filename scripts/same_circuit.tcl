# Netlist comparison by instance name
#
# Two netlists of one subcircuit are the same circuit when they hold the same
# instances, each with the same model and parameters, and their nets map one to
# one with the ports fixed. Internal net names may differ, as after a redraw.

namespace eval same_circuit {}

# Split a line into tokens, keeping quoted parameter values whole
proc same_circuit::tokens {line} {
    set tokens {}
    set current ""
    set quoted 0
    foreach character [split $line ""] {
        if {$character eq "'"} {
            set quoted [expr {!$quoted}]
            append current $character
        } elseif {!$quoted && [string is space $character]} {
            if {$current ne ""} {
                lappend tokens $current
                set current ""
            }
        } elseif {!$quoted || ![string is space $character]} {
            append current $character
        }
    }
    if {$quoted} {
        error "unbalanced quote in: $line"
    }
    if {$current ne ""} {
        lappend tokens $current
    }
    return $tokens
}

# Number of nodes that an element of each letter has, X apart
proc same_circuit::node_count {letter} {
    switch -- $letter {
        m {return 4}
        q {return 3}
        c - r - l - d - v - i {return 2}
        default {error "unknown element letter '$letter'"}
    }
}

# Read one subcircuit: its name, ports and instances
proc same_circuit::read {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set name ""
    set ports {}
    set instances [dict create]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set lower [string tolower $line]
        if {[string match .subckt* $lower]} {
            if {$name ne ""} {
                error "$path holds more than one subcircuit"
            }
            set words [tokens $lower]
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {[string match .ends* $lower]} {
            set ended 1
            continue
        }
        if {[string match .* $lower]} {
            continue
        }
        if {$name eq "" || $ended} {
            error "$path: element outside a subcircuit: $line"
        }

        # Nodes first, then the model or value, then key=value parameters
        set words [tokens $lower]
        set instance [lindex $words 0]
        set positional {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set parameters $key [string map {" " ""} $value]
            } else {
                lappend positional $word
            }
        }
        set letter [string index $instance 0]
        if {$letter eq "x"} {
            set nodes [lrange $positional 0 end-1]
            set model [lindex $positional end]
        } else {
            set count [node_count $letter]
            set nodes [lrange $positional 0 [expr {$count - 1}]]
            set model [join [lrange $positional $count end]]
        }
        if {[llength $positional] < 2 || $model eq ""} {
            error "$path: element without nodes or model: $line"
        }
        if {[dict exists $instances $instance]} {
            error "$path: instance $instance appears twice"
        }
        dict set instances $instance [dict create nodes $nodes model $model parameters $parameters]
    }
    if {$name eq "" || !$ended} {
        error "$path holds no complete subcircuit"
    }
    if {[dict size $instances] == 0} {
        error "$path: subcircuit $name is empty"
    }
    return [dict create name $name ports $ports instances $instances]
}

# Read deliberate size changes: cell, instance, parameter, old and new value, reason
proc same_circuit::changes {path} {
    if {![file readable $path]} {
        error "no change list $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[llength $line] != 6} {
            error "$path line $number: expected cell, instance, parameter, old, new and a quoted reason"
        }
        lappend result [lmap word $line {string tolower $word}]
    }
    return $result
}

# Apply the changes of one subcircuit to its earlier netlist, each exactly once
proc same_circuit::apply {netlist changes} {
    set name [dict get $netlist name]
    foreach change $changes {
        lassign $change cell instance key was is
        if {$cell ne $name} {
            continue
        }
        if {![dict exists $netlist instances $instance parameters $key]} {
            error "change of $cell $instance $key: no such instance parameter"
        }
        set present [dict get $netlist instances $instance parameters $key]
        if {$present ne $was} {
            error "change of $cell $instance $key: the earlier netlist has $present, not $was"
        }
        dict set netlist instances $instance parameters $key $is
    }
    return $netlist
}

# List every difference between two netlists; an empty list means the same circuit
#
# Deliberate changes made after the earlier netlist are applied to it first.
proc same_circuit::compare {before_path after_path {changes {}}} {
    set before [apply [read $before_path] $changes]
    set after [read $after_path]
    set differences {}

    if {[dict get $before name] ne [dict get $after name]} {
        lappend differences "subcircuit [dict get $before name] became [dict get $after name]"
    }
    if {[dict get $before ports] ne [dict get $after ports]} {
        lappend differences "ports [dict get $before ports] became [dict get $after ports]"
    }

    # Ports map to themselves
    set forward [dict create]
    set backward [dict create]
    foreach port [dict get $before ports] {
        dict set forward $port $port
        dict set backward $port $port
    }

    set old_instances [dict get $before instances]
    set new_instances [dict get $after instances]
    foreach instance [lsort [dict keys $old_instances]] {
        if {![dict exists $new_instances $instance]} {
            lappend differences "$instance is missing"
            continue
        }
        set old [dict get $old_instances $instance]
        set new [dict get $new_instances $instance]
        if {[dict get $old model] ne [dict get $new model]} {
            lappend differences "$instance: model [dict get $old model] became [dict get $new model]"
        }
        set old_parameters [dict get $old parameters]
        set new_parameters [dict get $new parameters]
        foreach key [lsort -unique [concat [dict keys $old_parameters] [dict keys $new_parameters]]] {
            set was [expr {[dict exists $old_parameters $key] ? [dict get $old_parameters $key] : "(none)"}]
            set is [expr {[dict exists $new_parameters $key] ? [dict get $new_parameters $key] : "(none)"}]
            if {$was ne $is} {
                lappend differences "$instance: $key=$was became $key=$is"
            }
        }

        # Each pin's net must map one to one
        set old_nodes [dict get $old nodes]
        set new_nodes [dict get $new nodes]
        if {[llength $old_nodes] != [llength $new_nodes]} {
            lappend differences "$instance: [llength $old_nodes] pins became [llength $new_nodes]"
            continue
        }
        set pin 0
        foreach old_net $old_nodes new_net $new_nodes {
            incr pin
            if {[dict exists $forward $old_net] && [dict get $forward $old_net] ne $new_net} {
                lappend differences "$instance pin $pin: net $old_net now on $new_net, elsewhere on [dict get $forward $old_net]"
            } elseif {[dict exists $backward $new_net] && [dict get $backward $new_net] ne $old_net} {
                lappend differences "$instance pin $pin: net $new_net joins $old_net and [dict get $backward $new_net]"
            } else {
                dict set forward $old_net $new_net
                dict set backward $new_net $old_net
            }
        }
    }
    foreach instance [lsort [dict keys $new_instances]] {
        if {![dict exists $old_instances $instance]} {
            lappend differences "$instance is new"
        }
    }
    return $differences
}

# Command line: compare BEFORE AFTER, exit 1 on any difference
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh same_circuit.tcl BEFORE.spice AFTER.spice ?CHANGES?"
        exit 2
    }
    lassign $argv before_path after_path changes_path
    set failed [catch {
        set changes [expr {$changes_path eq "" ? {} : [same_circuit::changes $changes_path]}]
        same_circuit::compare $before_path $after_path $changes
    } differences]
    if {$failed} {
        puts stderr "same_circuit: $differences"
        exit 2
    }
    foreach difference $differences {
        puts $difference
    }
    if {[llength $differences]} {
        puts "[llength $differences] differences"
        exit 1
    }
    puts "same circuit: $after_path"
}
