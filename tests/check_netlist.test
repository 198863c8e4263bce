# Netlist port check tests

package require tcltest 2.5
namespace import tcltest::*

# Keep scratch files out of the work tree
close [file tempfile scratch_directory]
file delete $scratch_directory
file mkdir $scratch_directory
configure -verbose {pass body error} -tmpdir $scratch_directory {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts check_netlist.tcl]
set symbol [file join $cases netlist_cell.sym]

# Write a scratch file and return its path
proc scratch {name text} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test symbol-order {pins come back in symbol order} -body {
    symbol_ports $symbol
} -result {vin pg out}

test netlist-continuation {a continued .subckt line is joined} -body {
    netlist_ports [file join $cases netlist_cell.spice]
} -result {netlist_cell vin pg out}

test match {a netlist in symbol order passes} -body {
    check_netlist [file join $cases netlist_cell.spice] $symbol
} -result {vin pg out}

test swapped {two swapped ports fail} -body {
    check_netlist [file join $cases netlist_swapped.spice] $symbol
} -returnCodes error -match glob -result {*ports are {vin out pg}, symbol has {vin pg out}}

test unended {a netlist without .ends fails} -body {
    check_netlist [file join $cases netlist_unended.spice] $symbol
} -returnCodes error -match glob -result {*no .ends line}

test other-cell {a netlist of another cell fails} -body {
    set path [scratch other_cell.sym [read [open $symbol]]]
    check_netlist [file join $cases netlist_cell.spice] $path
} -returnCodes error -match glob -result {*subcircuit is netlist_cell, expected other_cell}

test no-pins {a symbol without pins fails} -setup {
    set directory [makeDirectory nopins]
    set path [file join $directory netlist_cell.sym]
    set handle [open $path w]
    puts $handle "v {xschem version=3.4.5 file_version=1.2}\nK {type=subcircuit}"
    close $handle
} -body {
    check_netlist [file join $cases netlist_cell.spice] $path
} -returnCodes error -match glob -result {*no pins}

test no-subckt {a file without .subckt fails} -body {
    check_netlist [scratch garbled.spice "* nothing here\n.end\n"] $symbol
} -returnCodes error -match glob -result {*no .subckt line}

test missing-file {a missing netlist fails} -body {
    check_netlist [file join $cases no_such_netlist.spice] $symbol
} -returnCodes error -match glob -result {*no_such_netlist.spice*}

cleanupTests
