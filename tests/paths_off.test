# Paths-off bench against the top level

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Read the element lines of one subcircuit, comments and blank lines left out
proc subckt_lines {path name} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} continue
        if {[string match -nocase .ends* $line]} {
            return $body
        }
        lappend body $line
    }
    error "$path: no complete subcircuit $name"
}

test copy-matches {the bench's top level is the product's with the path enables at ground} -body {
    set product [subckt_lines [file join $root spice ldo.spice] ldo]
    set copy [subckt_lines [file join $root benches load_step_off.sp] ldo_paths_off]
    set expected [lmap line $product {
        string map {"vsense over_enable under_enable ib_buf" "vsense gnd gnd ib_buf"} $line
    }]
    expr {$expected eq $copy ? "same" : "differs:\n[join $copy \n]"}
} -result same

test enables-grounded {the copy ties both enables of the buffer to ground} -body {
    set copy [subckt_lines [file join $root benches load_step_off.sp] ldo_paths_off]
    lsearch -inline -glob $copy {xbuf *}
} -result {xbuf vin gnd iea pg vout vsense gnd gnd ib_buf iadapt ldo_buffer}

test missing-subckt {a missing subcircuit fails} -body {
    subckt_lines [file join $root spice ldo.spice] absent_cell
} -returnCodes error -match glob -result {*no complete subcircuit absent_cell}

cleanupTests
