# Redrawn schematics against their earlier netlists

package require tcltest 2.5
namespace import tcltest::*

# Keep scratch files out of the work tree
close [file tempfile scratch_directory]
file delete $scratch_directory
file mkdir $scratch_directory
configure -verbose {pass body error} -tmpdir $scratch_directory {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts same_circuit.tcl]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir [file join $::env(HOME) .xschem]

# Compare a case with the base mirror
proc against_base {name} {
    global cases
    same_circuit::compare [file join $cases same_base.spice] [file join $cases $name.spice]
}

test renamed-nets {renamed internal nets are the same circuit} -body {
    against_base same_renamed
} -result {}

test crossed-pins {a cascode with gate and source crossed differs} -body {
    llength [against_base same_crossed]
} -result 2

test joined-net {a gate moved onto another net differs} -body {
    against_base same_joined
} -result {{xm3 pin 2: net in joins bias and in}}

test halved-width {a halved width differs and is named} -body {
    against_base same_halved
} -result {{xm2: w=16 became w=8}}

test dropped-load {a wire load left out differs both ways round} -body {
    list [against_base same_unloaded] \
        [same_circuit::compare [file join $cases same_unloaded.spice] [file join $cases same_base.spice]]
} -result {{{cw1 is missing}} {{cw1 is new}}}

test cut-netlist {a netlist with no .ends fails} -body {
    against_base same_cut
} -returnCodes error -match glob -result {*holds no complete subcircuit}

test open-quote {a parameter with an open quote fails} -body {
    against_base same_quote
} -returnCodes error -match glob -result {unbalanced quote*}

test missing-netlist {a netlist that is not there fails} -body {
    against_base same_absent
} -returnCodes error -match glob -result {no netlist *}

test listed-change {a listed size change is applied to the earlier netlist} -body {
    same_circuit::compare [file join $cases same_base.spice] [file join $cases same_doubled.spice] \
        [same_circuit::changes [file join $cases same_changes.txt]]
} -result {}

test unlisted-change {the same size change without its listing differs} -body {
    against_base same_doubled
} -result {{xm2: w=16 became w=32}}

test stale-change {a change whose old value is not in the earlier netlist fails} -body {
    same_circuit::compare [file join $cases same_base.spice] [file join $cases same_doubled.spice] \
        [same_circuit::changes [file join $cases same_changes_stale.txt]]
} -returnCodes error -match glob -result {*has 16, not 8}

test garbled-change {a change line without its reason fails} -body {
    set path [makeFile "mirror xm2 w 16 32" garbled_changes.txt]
    same_circuit::changes $path
} -returnCodes error -match glob -result {*expected cell, instance*}

# Netlist each leaf as the Makefile does and hold it to its earlier netlist
# with the deliberate changes made since applied
set netlists [makeDirectory netlists]
foreach cell {ldo_bias ldo_ea ldo_buffer ldo_pass ldo_divider} {
    puts "netlisting $cell"
    set settings "set top_is_subckt 1; set undo_type memory"
    exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings \
        -o $netlists -N $cell.spice [file join $root cells $cell.sch] 2>@1

    test $cell-same-circuit "$cell as drawn is the circuit of its earlier netlist" -body {
        same_circuit::compare [file join $cases netlist_before_$cell.spice] \
            [file join $netlists $cell.spice] [same_circuit::changes [file join $cases netlist_changes.txt]]
    } -result {}
}

cleanupTests
