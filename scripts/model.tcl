# Model bench: characterise the blocks, fit the model, compare load steps

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi [file join $root build model ldo.osdi]

    # load step of the load_step bench: 1 to 30 mA, 300 ns edges
    variable step {ilow 1e-3 ihigh 30e-3 rise 60e-6 fall 75e-6 edge 300e-9 stop 90e-6}
}

# Read the run's settings from the environment
proc model::settings {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            measure::fail "$name is not set; run the model bench through signoff"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            measure::fail "$name names $::env($name), which cannot be read"
        }
    }
    variable osdi
    if {![file readable $osdi]} {
        measure::fail "no compiled model $osdi (make model)"
    }
    return [dict create directory $::env(SIGNOFF_DIR) header $::env(SIGNOFF_HEADER) \
        netlist $::env(SIGNOFF_NETLIST) vdd [scan $::env(SIGNOFF_VDD) %g]]
}

# Write a deck and run ngspice on it in the run folder
proc model::simulate {settings name text} {
    set directory [dict get $settings directory]
    set deck [file join $directory $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    measure::progress "model: running $name"
    set log [file join $directory $name.log]
    # Remove the data this deck writes, so that a failed run leaves none to read
    foreach target [regexp -all -inline -line {^wrdata (\S+)} $text] {
        if {![string match wrdata* $target]} {
            file delete [file join $directory $target]
        }
    }

    # Run in the run folder, where the deck writes its data
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $deck << "" > $log 2>@1} message]
    cd $here
    if {$failed} {
        measure::fail "ngspice failed on $name.sp ($message); see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(Error|.*[Ff]atal|.*simulation\(s\) aborted).*$} $output line]} {
        measure::fail "$name.sp: $line"
    }
    return $output
}

# Deck lines that drive one source at 100 kHz and echo a capacitance
proc model::capacitance {source name current} {
    return "alter $source ac = 1
ac lin 1 100k 100k
let $name = imag($current) / (2 * pi * 100k)
echo \"$name = \$&$name\"
alter $source ac = 0"
}

# Take "name = value" lines that a deck echoed
proc model::echoed {output names deck} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
            measure::fail "$deck printed no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Deck header: models, corner and the cells as signoff gives them
proc model::preamble {settings title} {
    return "$title\n.include [dict get $settings header]\n.include [dict get $settings netlist]\n"
}

# Pass device: drain current against gate voltage at two drain voltages, and its capacitances
proc model::characterise_pass {settings} {
    set vdd [dict get $settings vdd]
    set directory [dict get $settings directory]
    set fixture "
vsource vin 0 $vdd
vgate pg 0 dc 0 ac 0
vdrain out 0 dc 1.8 ac 0
xpass vin pg out ldo_pass
"
    set deck [preamble $settings "pass device sweeps for the model"]
    append deck $fixture "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate [expr {$vdd - 0.6}] [expr {$vdd - 2.2}] -0.02
let current = i(vdrain)
wrdata pass_saturated.dat current
alter vdrain dc = 1.5
dc vgate [expr {$vdd - 0.6}] [expr {$vdd - 2.2}] -0.02
let current = i(vdrain)
wrdata pass_lower.dat current
.endc
.end
"
    simulate $settings pass_sweep $deck

    # Fit the square and triode laws between 20 uA and 120 mA
    set points {}
    foreach {file vsd} [list pass_saturated.dat [expr {$vdd - 1.8}] pass_lower.dat [expr {$vdd - 1.5}]] {
        lassign [measure::read_wrdata [file join $directory $file] {v-sweep current}] gates currents
        foreach gate $gates current $currents {
            if {$current > 20e-6 && $current < 120e-3} {
                lappend points [list [expr {$vdd - $gate}] $vsd $current]
            }
        }
    }
    set pass [fit::pass $points]

    # Take the gate capacitances at 5 mA
    set gate [expr {$vdd - [fit::pass_gate $pass 5e-3 [expr {$vdd - 1.8}]]}]
    set deck [preamble $settings "pass device capacitances for the model"]
    append deck $fixture "
.control
set num_threads=1
alter vgate dc = $gate
[model::capacitance vgate cgg -i(vgate)]
[model::capacitance vdrain cgd i(vgate)]
.endc
.end
"
    set caps [echoed [simulate $settings pass_capacitance $deck] {cgg cgd} pass_capacitance.sp]
    dict set pass cgs [expr {[dict get $caps cgg] - [dict get $caps cgd]}]
    dict set pass cgd [dict get $caps cgd]
    return $pass
}

# Divider ratio and resistance
proc model::characterise_divider {settings} {
    set deck [preamble $settings "divider for the model"]
    append deck "
vtop top 0 1.8
xdivider top fb 0 ldo_divider
.control
set num_threads=1
op
let ratio = v(fb) / v(top)
let resistance = -1.8 / i(vtop)
echo \"ratio = \$&ratio\"
echo \"resistance = \$&resistance\"
.endc
.end
"
    return [echoed [simulate $settings divider $deck] {ratio resistance} divider.sp]
}

# Amplifier fixture: a 2 uA bias sink as the bias cell gives it, the
# buffer's adaptive diode fed by ireplica, and the amplifier
proc model::amplifier_fixture {} {
    return "ireference 0 nbias 2u
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0
xbias_out ibias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0
xadapt_diode iadapt iadapt 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xea vin 0 inp inn out ready over_enable under_enable ibias iadapt ldo_ea"
}

# Buffer fixture: supply, bias sink, replica copy, output and sense held
proc model::buffer_fixture {vdd} {
    return "
vsup vin 0 $vdd
vout out 0 dc 1.8 ac 0
vsense sense 0 1.8
ibias ib 0 2u
iin 0 in dc 0 ac 0
vpg pg 0 dc 1.0 ac 0
xbuffer vin 0 in pg out sense vin vin ib ia ldo_buffer
xcopy copy_d ia 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
vcopy vin copy_d 0
"
}

# Buffer: input diode, gain and pull-up at the light and heavy gate voltages, and its capacitances
proc model::characterise_buffer {settings gates} {
    set vdd [dict get $settings vdd]
    set result [dict create]
    foreach load {light heavy} gate [dict get $gates list] {
        set deck [preamble $settings "buffer for the model, $load load"]
        append deck [buffer_fixture $vdd]
        append deck "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vpg dc = $gate
dc iin -2u 12u 0.25u
let vinput = v(in)
let ipg = i(vpg)
let icopy = i(vcopy)
wrdata buffer_$load.dat vinput ipg icopy

* conductance of pg, 10 mV up at 1 uA in
alter iin dc = 1u
op
let ipg = i(vpg)
echo \"pg_current = \$&ipg\"
alter vpg dc = [expr {$gate + 0.01}]
op
let ipg = i(vpg)
echo \"pg_current_up = \$&ipg\"

* capacitances: Cm from out, all of pg, and the input node
alter vpg dc = $gate
[model::capacitance vout miller i(vpg)]
[model::capacitance vpg pg_total -i(vpg)]
[model::capacitance iin in_c {1 / v(in)}]
.endc
.end
"
        set output [simulate $settings buffer_$load $deck]
        set figures [echoed $output {pg_current pg_current_up miller pg_total in_c} buffer_$load.sp]
        dict with figures {
            dict set figures pg_g [expr {($pg_current - $pg_current_up) / 0.01}]
            dict set figures pg_c [expr {$pg_total - $miller}]
        }
        lassign [measure::read_wrdata [file join [dict get $settings directory] buffer_$load.dat] \
            {i-sweep vinput ipg icopy}] currents voltages pg_currents copies

        # Diode above 1 uA of input; gain and pull-up from the net pg current
        set diode_currents {}
        set diode_voltages {}
        foreach current $currents voltage $voltages {
            if {$current >= 1e-6} {
                lappend diode_currents $current
                lappend diode_voltages $voltage
            }
        }
        set diode [fit::diode $diode_currents $diode_voltages]
        # Find the input current at which pg rests, and the gain within 2 uA of it
        set balance [fit::interpolate [lreverse $pg_currents] [lreverse $currents] 0.0]
        set near_currents {}
        set near_pg {}
        foreach current $currents pg_current $pg_currents {
            if {abs($current - $balance) <= 2e-6} {
                lappend near_currents $current
                lappend near_pg $pg_current
            }
        }
        set gain [expr {-[lindex [fit::line $near_currents $near_pg] 0]}]
        if {$gain <= 0} {
            measure::fail "buffer, $load load: the pull-down does not rise with the input current"
        }

        # Set the pull-up so that the model rests at the same input current
        dict set figures k $gain
        dict set figures gate $gate
        dict set figures balance $balance
        dict set figures input [fit::interpolate $currents $voltages $balance]
        dict set figures pullup [expr {$gain * ($balance + [dict get $diode bias])}]
        if {$load eq "heavy"} {
            set light_figures [dict get $result light]
            dict set figures pullup [expr {[dict get $light_figures k] * ($balance + [dict get $light_figures diode bias])}]
        }
        dict set figures diode $diode
        dict set figures replica [fit::interpolate $currents $copies 1e-6]
        dict set result $load $figures
    }

    # Class-AB pull-up: sink 1.5 uA from the input, release it, then source 6 uA more
    set gate [lindex [dict get $gates list] 0]
    set balance [dict get $result light balance]
    set deck [preamble $settings "buffer class-AB pull-up for the model"]
    append deck [string map [list "iin 0 in dc 0 ac 0" "iin 0 in pwl 0 $balance 7u $balance 7.05u [expr {$balance + 6e-6}]"] \
        [buffer_fixture $vdd]]
    append deck "
isink 0 sink_d pwl 0 0 1u 0 1.05u 1.5u 4u 1.5u 4.05u 0
xsinkd sink_d sink_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xsink in sink_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vpg dc = $gate
save v(in) i(vpg)
tran 2n 10u 0 2n
linearize
let vinput = v(in)
let ipg = i(vpg)
wrdata buffer_coupling.dat vinput ipg
.endc
.end
"
    simulate $settings buffer_coupling $deck
    lassign [measure::read_wrdata [file join [dict get $settings directory] buffer_coupling.dat] \
        {time vinput ipg}] times inputs pg_currents

    # The pull-up is the net pg current plus the pull-down that the input diode sets
    set light [dict get $result light]
    set diode [dict get $light diode]
    set pullups {}
    foreach input $inputs pg_current $pg_currents {
        set overdrive [fit::softplus [expr {$input - [dict get $diode vt]}] 0.05]
        lappend pullups [expr {$pg_current + [dict get $light k] * [dict get $diode k] * $overdrive * $overdrive}]
    }
    set start [lsearch -bisect -real $times 0.5e-6]
    dict set result coupling [fit::coupling [lrange $times $start end] [lrange $inputs $start end] [lrange $pullups $start end]]
    measure::progress [format "model: class-AB overdrive %.3g V, tau %.3g us, pull-up limit %.3g uA, rms %.3f" \
        [dict get $result coupling overdrive] [expr {1e6 * [dict get $result coupling tau]}] \
        [expr {1e6 * [dict get $result coupling maximum]}] [dict get $result coupling rms]]
    return $result
}

# Amplifier: output current against error at the light and heavy replica currents, and its output capacitance
proc model::characterise_amplifier {settings replicas input} {
    set vdd [dict get $settings vdd]
    set result [dict create]
    foreach load {light heavy} replica $replicas {
        set deck [preamble $settings "amplifier for the model, $load load"]
        append deck "
vsupply vin 0 $vdd
vinp inp 0 1.2
vinn inn 0 1.2
vout out 0 dc $input ac 0
ireplica 0 iadapt $replica
[model::amplifier_fixture]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vinn 1.5 0.9 -2m
let current = i(vout)
wrdata amplifier_$load.dat current
alter vinn dc = 1.2
[model::capacitance vout out_c i(vout)]
.endc
.end
"
        set output [simulate $settings amplifier_$load $deck]
        set figures [echoed $output {out_c} amplifier_$load.sp]
        lassign [measure::read_wrdata [file join [dict get $settings directory] amplifier_$load.dat] \
            {v-sweep current}] feedback currents

        # Error is vref - fb; the sweep runs fb down, so the error rises
        set errors [lmap value $feedback {expr {1.2 - $value}}]
        dict set result $load [dict merge $figures [fit::transconductor $errors $currents]]
    }

    # Adaptive kick: step the replica current from light to heavy in 300 ns and back, no error
    lassign $replicas light heavy
    set deck [preamble $settings "amplifier adaptive kick for the model"]
    append deck "
vsupply vin 0 $vdd
vinp inp 0 1.2
vinn inn 0 1.2
vout out 0 $input
ireplica 0 iadapt pwl 0 $light 2u $light 2.3u $heavy 8u $heavy 8.3u $light
[model::amplifier_fixture]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout)
tran 2n 14u 0 2n
linearize
let current = i(vout)
wrdata amplifier_kick.dat current
.endc
.end
"
    simulate $settings amplifier_kick $deck
    lassign [measure::read_wrdata [file join [dict get $settings directory] amplifier_kick.dat] \
        {time current}] times currents

    # Read the step as the share of the way from the light to the heavy load
    set start [lsearch -bisect -real $times 1.5e-6]
    set times [lrange $times $start end]
    set rest [lindex $currents $start]
    set currents [lmap current [lrange $currents $start end] {expr {$current - $rest}}]
    set shares {}
    foreach time $times {
        if {$time < 2e-6} {
            lappend shares 0.0
        } elseif {$time < 2.3e-6} {
            lappend shares [expr {($time - 2e-6) / 0.3e-6}]
        } elseif {$time < 8e-6} {
            lappend shares 1.0
        } elseif {$time < 8.3e-6} {
            lappend shares [expr {1.0 - ($time - 8e-6) / 0.3e-6}]
        } else {
            lappend shares 0.0
        }
    }
    dict set result kick [fit::kick $times $shares $currents]
    measure::progress [format "model: adaptive kick %.3g uA, tau %.3g us, static %.3g uA, rms %.3f" \
        [expr {1e6 * [dict get $result kick amplitude]}] [expr {1e6 * [dict get $result kick tau]}] \
        [expr {1e6 * [dict get $result kick static]}] [dict get $result kick rms]]
    return $result
}

# Transient paths: current of each path on slow and fast ramps of sense, output and gate held
proc model::characterise_paths {settings gate input} {
    set vdd [dict get $settings vdd]
    set directory [dict get $settings directory]
    set result [dict create]
    foreach side {under over} direction {1 -1} {
        set records {{} {}}
        foreach speed {slow fast} rate {0.45e6 4.5e6} stop {6u 4u} {
            set end [expr {1.8 - $direction * 0.4}]
            set deck [preamble $settings "transient paths for the model, $side side, $speed ramp"]
            append deck "
vsup vin 0 $vdd
vout out 0 1.8
vsense sense 0 pwl 0 1.8 2u 1.8 [expr {2e-6 + 0.4 / $rate}] $end
ibias ib 0 2u
iin 0 in $input
vpg pg 0 $gate
xbuffer vin 0 in pg out sense vin vin ib ia ldo_buffer
xcopy copy_d ia 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
vcopy vin copy_d 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sense) i(vout) i(vpg)
tran 1n $stop 0 1n
linearize
let output = i(vout)
let gate = i(vpg)
let sensed = v(sense)
wrdata paths_${side}_$speed.dat sensed output gate
.endc
.end
"
            simulate $settings paths_${side}_$speed $deck
            lassign [measure::read_wrdata [file join $directory paths_${side}_$speed.dat] \
                {time sensed output gate}] times sensed outputs gates

            # Take the currents from their level before the ramp, from 1.5 us on
            set start [lsearch -bisect -real $times 1.5e-6]
            set times [lrange $times $start end]
            set sensed [lrange $sensed $start end]
            set output_rest [lindex $outputs $start]
            set gate_rest [lindex $gates $start]

            # Feed raises the current into the held output, the sink lowers it; the
            # pull-down lowers the current into the held gate, the pull-up raises it
            set outputs [lmap value [lrange $outputs $start end] {expr {$direction * ($value - $output_rest)}}]
            set gates [lmap value [lrange $gates $start end] {expr {-$direction * ($value - $gate_rest)}}]
            foreach index {0 1} currents [list $outputs $gates] {
                lset records $index end+1 [list $times $sensed $currents]
            }
        }
        set names [expr {$direction > 0 ? {feed down} : {sink up}}]
        foreach name $names index {0 1} {
            measure::progress "model: fitting the $name path"
            dict set result $name [fit::path [lindex $records $index] $direction]
            measure::progress [format "model: %s trip %.1f mV, gain %.3g S, bound %.3g A, lag %.3g ns, tau %.3g us, rms %.3f" \
                $name [expr {1e3 * [dict get $result $name trip]}] [dict get $result $name gain] \
                [dict get $result $name bound] [expr {1e9 * [dict get $result $name lag]}] \
                [expr {1e6 * [dict get $result $name tau]}] [dict get $result $name rms]]
        }
    }
    return $result
}

# The model card from the fits
proc model::card {pass divider buffer amplifier paths light heavy} {
    set p [dict create]
    dict set p divider_ratio [dict get $divider ratio]
    dict set p divider_r [dict get $divider resistance]
    foreach {key name} {beta beta vt vt knee knee lambda lambda cgs cgs cgd cgd} {
        dict set p pass_$name [dict get $pass $key]
    }
    foreach load {light heavy} {
        set a [dict get $amplifier $load]
        dict set p ea_gm_$load [dict get $a gm]
        dict set p ea_source_$load [dict get $a source]
        dict set p ea_sink_$load [dict get $a sink]
        dict set p ea_rest_$load [dict get $a rest]
        dict set p pullup_$load [dict get $buffer $load pullup]
    }
    set a [dict get $amplifier light]
    set b [dict get $buffer light]
    dict set p in_bias [dict get $b diode bias]
    dict set p in_k [dict get $b diode k]
    dict set p in_vt [dict get $b diode vt]
    dict set p in_c [expr {[dict get $b in_c] + [dict get $a out_c]}]
    dict set p buffer_k [dict get $b k]
    dict set p pg_g [expr {max([dict get $b pg_g], 0.0)}]
    dict set p pg_c [expr {max([dict get $b pg_c], 0.0)}]
    dict set p pg_rest [dict get $b gate]
    dict set p miller_c [dict get $b miller]
    dict set p coupling_overdrive [dict get $buffer coupling overdrive]
    dict set p coupling_tau [dict get $buffer coupling tau]
    dict set p pullup_ratio [expr {[dict get $buffer coupling maximum] / [dict get $buffer coupling quiescent]}]
    dict set p kick_amplitude [dict get $amplifier kick amplitude]
    dict set p kick_tau [dict get $amplifier kick tau]
    dict set p adapt_light $light
    dict set p adapt_heavy $heavy
    dict set p under_tau [dict get $paths feed tau]
    dict set p over_tau [dict get $paths sink tau]
    foreach name {feed down sink up} {
        foreach key {trip gain bound lag} {
            dict set p ${name}_$key [dict get $paths $name $key]
        }
    }
    set lines {}
    dict for {name value} $p {
        lappend lines "+ $name=[format %.6g $value]"
    }
    return ".model ldomodel ldo\n[join $lines \n]\n"
}

# Load-step deck around the transistors or the model
proc model::load_step_deck {settings title regulator extra} {
    variable step
    dict with step {}
    set vdd [dict get $settings vdd]
    return "$title
.include [dict get $settings header]
$extra
vsupply supply 0 pwl 0 0 10u $vdd
rsupply supply supply_r 0.1
lsupply supply_r vin 1n
vreference reference 0 pwl 0 0 3u 1.2
rreference reference vref 10k
$regulator
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
iload vout 0 pwl 0 0 10u $ilow $rise $ilow [expr {$rise + $edge}] $ihigh $fall $ihigh [expr {$fall + $edge}] $ilow
.control
set num_threads=1
OSDI
save v(vout)
tran 1n $stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata DATA v(vout)
.endc
.end
"
}

# Run a load step and measure it as the load_step bench does
proc model::load_step {settings name deck} {
    variable root
    variable step
    set data [file join [dict get $settings directory] $name.dat]
    simulate $settings $name [string map [list DATA $data] $deck]
    set script [file join $root scripts load_step.tcl]
    if {[catch {exec tclsh $script $data -rise [dict get $step rise] -fall [dict get $step fall] \
            -edge [dict get $step edge] 2>@1} output]} {
        measure::fail "load step of $name: $output"
    }
    return [echoed $output {vout_v undershoot_mv overshoot_mv} $name]
}

# Loop gain of the model at one load
proc model::loop {settings card iload name} {
    variable root
    variable osdi
    set vdd [dict get $settings vdd]
    set deck "model loop gain
.include [dict get $settings header]
vsupply supply 0 $vdd
rsupply supply supply_r 0.1
lsupply supply_r vin 1n
vreference reference 0 1.2
rreference reference vref 10k
nregulator vin vout vsense vref 0 ldomodel
$card
vinject vout vsense dc 0 ac 1
iinject 0 vout dc 0 ac 0
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=10 m=10
iload vout 0 $iload
.control
pre_osdi $osdi
set num_threads=1
ac dec 20 10 1g
let tv = -v(vout)/v(vsense)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 10 1g
let tv = ac1.tv
let ti = (1 - i(vinject))/i(vinject)
set wr_singlescale
set wr_vecnames
wrdata [file join [dict get $settings directory] $name.dat] tv ti
.endc
.end
"
    simulate $settings $name $deck
    if {[catch {exec tclsh [file join $root scripts loop.tcl] [file join [dict get $settings directory] $name.dat] 2>@1} output]} {
        measure::fail "loop gain of $name: $output"
    }
    return [echoed $output {phase_margin_deg ugf_hz} $name]
}

# Run as the model bench unless another script sources these procedures
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

measure::run {
    set settings [model::settings]
    set vdd [dict get $settings vdd]
    set light [dict get $model::step ilow]
    set heavy [dict get $model::step ihigh]

    # Characterise the blocks at this corner
    set pass [model::characterise_pass $settings]
    measure::progress [format "model: pass beta %.4g A/V2, vt %.4g V, knee %.3g V, lambda %.3g /V, log error %.3g" \
        [dict get $pass beta] [dict get $pass vt] [dict get $pass knee] [dict get $pass lambda] [dict get $pass log_error]]
    set divider [model::characterise_divider $settings]
    set gates {}
    foreach current [list $light $heavy] {
        lappend gates [expr {$vdd - [fit::pass_gate $pass $current [expr {$vdd - 1.8}]]}]
    }
    set buffer [model::characterise_buffer $settings [dict create list $gates]]
    set replicas [list [dict get $buffer light replica] [dict get $buffer heavy replica]]
    set balance [dict get $buffer light balance]
    set amplifier [model::characterise_amplifier $settings $replicas [dict get $buffer light input]]
    set paths [model::characterise_paths $settings [lindex $gates 0] $balance]

    # Write the model card
    set card [model::card $pass $divider $buffer $amplifier $paths $light $heavy]
    set handle [open [file join [dict get $settings directory] model.card] w]
    puts $handle $card
    close $handle
    measure::progress "model: card in [file join [dict get $settings directory] model.card]"

    # Load steps of the transistors and of the model
    set transistors [model::load_step $settings transistor_step [string map {OSDI ""} \
        [model::load_step_deck $settings "transistor load step" "xdut vin vout vout vref 0 ldo" \
        ".include [dict get $settings netlist]\n.include [file join $model::root spice ldo.spice]"]]]
    set modelled [model::load_step $settings model_step [string map [list OSDI "pre_osdi $model::osdi"] \
        [model::load_step_deck $settings "model load step" "nregulator vin vout vout vref 0 ldomodel" $card]]]
    set light_loop [model::loop $settings $card 1e-4 model_loop_light]
    set heavy_loop [model::loop $settings $card 5e-2 model_loop_full]

    set under_t [dict get $transistors undershoot_mv]
    set under_m [dict get $modelled undershoot_mv]
    set over_t [dict get $transistors overshoot_mv]
    set over_m [dict get $modelled overshoot_mv]
    if {$under_t <= 0 || $over_t <= 0} {
        measure::fail "the transistors' load step shows no undershoot or overshoot"
    }
    measure::report [list \
        undershoot_error_pct [expr {100.0 * abs($under_m - $under_t) / $under_t}] \
        overshoot_error_pct [expr {100.0 * abs($over_m - $over_t) / $over_t}] \
        transistor_undershoot_mv $under_t \
        model_undershoot_mv $under_m \
        transistor_overshoot_mv $over_t \
        model_overshoot_mv $over_m \
        transistor_vout_v [dict get $transistors vout_v] \
        model_vout_v [dict get $modelled vout_v] \
        model_phase_margin_light_deg [dict get $light_loop phase_margin_deg] \
        model_ugf_light_hz [dict get $light_loop ugf_hz] \
        model_phase_margin_full_deg [dict get $heavy_loop phase_margin_deg] \
        model_ugf_full_hz [dict get $heavy_loop ugf_hz]]
}
