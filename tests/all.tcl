# Test runner

set directory [file dirname [file normalize [info script]]]
set totals {passed 0 failed 0 skipped 0}

# Run each test file in its own interpreter
foreach file [lsort [glob -directory $directory *.test]] {
    puts "==== [file tail $file]"
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped failed]} {
            set summary [list $passed $failed $skipped]
        }
    }
    set crashed [catch {close $channel} message]

    # Count a file that stops before its summary as one failure
    if {$summary eq ""} {
        puts "[file tail $file] stopped without a summary: $message"
        dict incr totals failed
        continue
    }
    lassign $summary passed failed skipped
    dict incr totals passed $passed
    dict incr totals failed $failed
    dict incr totals skipped $skipped
    if {$crashed && $failed == 0} {
        puts "[file tail $file] exited abnormally: $message"
        dict incr totals failed
    }
}

dict with totals {
    puts "$passed passed, $failed failed, $skipped skipped"
    exit [expr {$failed > 0 || $skipped > 0}]
}
