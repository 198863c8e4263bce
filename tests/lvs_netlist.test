# LVS netlist tests

package require tcltest 2.5
namespace import tcltest::*

# Keep scratch files out of the work tree
close [file tempfile scratch_directory]
file delete $scratch_directory
file mkdir $scratch_directory
configure -verbose {pass body error} -tmpdir $scratch_directory {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir [file join $::env(HOME) .xschem]

# Netlist a leaf as the Makefile does, for simulation or for LVS
proc netlist {cell lvs} {
    global root rcfile scratch_directory
    set directory [file join $scratch_directory [expr {$lvs ? "lvs" : "sim"}]]
    file mkdir $directory
    set settings "set top_is_subckt 1; set undo_type memory; set lvs_ignore $lvs"
    exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings \
        -o $directory -N $cell.spice [file join $root cells $cell.sch] 2>@1
    set handle [open [file join $directory $cell.spice]]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return $text
}

# Element lines, with the wire loads apart
proc elements {text} {
    set loads {}
    set others {}
    foreach line [split $text \n] {
        if {[regexp {^CW\S*\s} $line]} {
            lappend loads $line
        } elseif {[regexp {^[A-Za-z]} $line] && ![string match .* $line]} {
            lappend others $line
        }
    }
    return [list $loads $others]
}

foreach cell {ldo_bias ldo_ea ldo_buffer ldo_pass ldo_divider} {
    puts "netlisting $cell both ways"
    set plain($cell) [elements [netlist $cell 0]]
    set lvs($cell) [elements [netlist $cell 1]]
}

test bias-loads {the simulation netlist keeps the eight wire loads of the bias cell} -body {
    llength [lindex $plain(ldo_bias) 0]
} -result 8

foreach cell {ldo_bias ldo_ea ldo_buffer ldo_pass ldo_divider} {
    test $cell-loads-dropped "the LVS netlist of $cell has no wire load" -body {
        llength [lindex $lvs($cell) 0]
    } -result 0

    test $cell-devices-kept "$cell keeps every other element and net for LVS" -body {
        expr {[lindex $lvs($cell) 1] eq [lindex $plain($cell) 1]}
    } -result 1

    test $cell-had-loads "the simulation netlist of $cell has wire loads" -body {
        expr {[llength [lindex $plain($cell) 0]] > 0}
    } -result 1
}

test shorted-load {a wire load marked short stops the LVS netlist with a net short} -setup {
    set directory [makeDirectory shorted]
    set source [open [file join $root cells ldo_bias.sch]]
    set text [read $source]
    close $source
    regsub {lvs_ignore=open} $text {lvs_ignore=short} text
    set handle [open [file join $directory ldo_bias.sch] w]
    puts -nonewline $handle $text
    close $handle
} -body {
    set settings "set top_is_subckt 1; set undo_type memory; set lvs_ignore 1"
    exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings -o $directory \
        -N ldo_bias.spice [file join $directory ldo_bias.sch] 2>@1
} -returnCodes error -result {child process exited abnormally}

cleanupTests
