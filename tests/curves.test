# Datasheet curve tests

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] scripts curves.tcl]

# Keep generated files out of the work tree
close [file tempfile scratch]
file delete $scratch
file mkdir [file join $scratch runs]
configure -verbose {pass body error} -tmpdir $scratch {*}$argv
set data [file join $scratch runs]

# Lay out a load-step run holding one case file, or none
proc runs {name {data {}}} {
    set folder [file join $::data $name curves_load_step spec load_step tt_vdd_3.3]
    file mkdir $folder
    if {$data ne ""} {
        file copy [file join $::cases $data] [file join $folder load_step.dat]
    }
    file join $::data $name
}

# Run the script as a child process
proc curves {runs} {
    set doc [file join $runs doc]
    set out [file join $::data curves.out]
    set err [file join $::data curves.err]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script -runs $runs -doc $doc >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    list $status [file exists $doc] [string trim [viewFile curves.err $::data]]
}

test curves-no-run {fails when a bench has no run} -body {
    set empty [file join $data empty]
    file mkdir $empty
    curves $empty
} -match glob -result {1 0 {*curves_load_step*holds 0 runs*}}

test curves-missing {fails on a missing data file} -body {
    curves [runs missing]
} -match glob -result {1 0 {*load_step.dat does not exist}}

test curves-no-header {fails on a data file without its header line} -body {
    curves [runs no_header curves_no_header.dat]
} -match glob -result {1 0 {*load_step.dat has no header line*}}

test curves-columns {fails on a data file with other columns} -body {
    curves [runs columns loop_example.dat]
} -match glob -result {1 0 {*load_step.dat has 5 columns*}}

cleanupTests
file delete -force $scratch
