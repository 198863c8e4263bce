# Netlist port check

# Read the symbol's pins in order
proc symbol_ports {path} {
    set handle [open $path]
    set ports {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=} $line -> name]} {
            lappend ports $name
        }
    }
    close $handle
    return $ports
}

# Read the subcircuit's name and ports, joining continuation lines
proc netlist_ports {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt *" $line]} {
            return [lrange $line 1 end]
        }
    }
    error "$path: no .subckt line"
}

# Compare the two and fail on any difference
proc check_netlist {netlist symbol} {
    set cell [file rootname [file tail $symbol]]
    set found [netlist_ports $netlist]
    set name [lindex $found 0]
    set ports [lrange $found 1 end]
    if {$name ne $cell} {
        error "$netlist: subcircuit is $name, expected $cell"
    }
    set expected [symbol_ports $symbol]
    if {[llength $expected] == 0} {
        error "$symbol: no pins"
    }
    if {$ports ne $expected} {
        error "$netlist: ports are {$ports}, symbol has {$expected}"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.ends} $text]} {
        error "$netlist: no .ends line"
    }
    return $ports
}

if {[info exists argv0] && [file tail $argv0] eq "check_netlist.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/check_netlist.tcl NETLIST SYMBOL"
        exit 1
    }
    if {[catch {check_netlist {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "[lindex $argv 0]: ports match [lindex $argv 1]"
}
