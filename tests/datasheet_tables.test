# Datasheet table tests

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases datasheet]
set script [file join $root scripts datasheet_tables.tcl]

# Keep generated files out of the work tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -verbose {pass body error} -tmpdir $scratch {*}$argv

# Run the script on a spec folder and return its table, or its error
proc tables {spec} {
    global script scratch
    set output [file join $scratch tables.rst]
    file delete $output
    if {[catch {exec tclsh $script $spec "the test run" $output 2>@1} message]} {
        return -code error $message
    }
    set handle [open $output]
    set text [read $handle]
    close $handle
    return $text
}

# One row of the first table as its six cells
proc row {text parameter} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $parameter"]
    if {$start < 0} {
        return {}
    }
    return [lmap line [lrange $lines $start [expr {$start + 5}]] {regsub {^\s*\*?\s*- } $line {}}]
}

# Copy the case folder with values.csv replaced
proc spec_with {name text} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy $cases $folder
    set handle [open [file join $folder values.csv] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

puts "datasheet tables: known runs"

test spread-undershoot {least, typical and greatest come from unordered corners} -body {
    row [tables $cases] Undershoot
} -result {Undershoot {1 to 30 mA in 300 ns, 2.3 and 5.0 V} 60.9 97.2 132.1 mV}

test spread-low-first {the least value is found when it comes last} -body {
    lrange [row [tables $cases] "Lowest output"] 2 4
} -result {1.7950 1.7980 1.7990}

test sigma-typical {a statistic at tt, with a comma in its place, is typical} -body {
    lrange [row [tables $cases] "Output sigma, mismatch"] 2 4
} -result {0.0104 0.0104 0.0126}

test typical-range {more than two typical values read as their range} -body {
    lindex [row [tables $cases] "Phase margin"] 3
} -result {55.2 to 70.3}

test mismatch-no-typical {single mismatch samples give no typical value} -body {
    lindex [row [tables $cases] "Lowest output, mismatch"] 3
} -result -

test model-corners {each corner's model line carries its figures} -body {
    set text [tables $cases]
    expr {[string first "   * - ss_hot\n     - 88.5\n     - 78.4\n     - 11.4" $text] >= 0}
} -result 1

puts "datasheet tables: broken runs"

test missing-values {a run without values.csv fails} -body {
    tables [file join $scratch nowhere]
} -returnCodes error -match glob -result {*no values file*}

test bad-header {a values file with another header fails} -body {
    tables [spec_with header "name,value\nundershoot,1\n"]
} -returnCodes error -match glob -result {*does not begin with the header*}

test bad-number {a value that is not a number fails} -body {
    set handle [open [file join $cases values.csv]]
    set text [read $handle]
    close $handle
    tables [spec_with number [string map {97.2,mV 9x7,mV} $text]]
} -returnCodes error -match glob -result {*is not a number*}

test wrong-unit {a row in another unit than the table's fails} -body {
    set handle [open [file join $cases values.csv]]
    set text [read $handle]
    close $handle
    tables [spec_with unit [string map {97.2,mV 0.0972,V} $text]]
} -returnCodes error -match glob -result {*row undershoot is in*}

test missing-row {a run that lacks a row of the table fails} -body {
    set handle [open [file join $cases values.csv]]
    set text [read $handle]
    close $handle
    regsub -all -line {^dropout,.*\n} $text {} text
    tables [spec_with row $text]
} -returnCodes error -match glob -result {*no value for row dropout*}

test missing-model-log {a corner without a model bench log fails} -body {
    set folder [spec_with model [read [open [file join $cases values.csv]]]]
    file delete [file join $folder model ff_hot command.log]
    tables $folder
} -returnCodes error -match glob -result {*no model bench log*}

test garbled-model-log {a model log without a figure fails} -body {
    set folder [spec_with garbled [read [open [file join $cases values.csv]]]]
    set handle [open [file join $folder model tt command.log] w]
    puts $handle "model_undershoot_mv = many"
    close $handle
    tables $folder
} -returnCodes error -match glob -result {*prints no number for transistor_undershoot_mv*}

# Remove the copied runs
foreach name {header number unit row model garbled} {
    file delete -force [file join $scratch $name]
}
file delete [file join $scratch tables.rst]

cleanupTests
