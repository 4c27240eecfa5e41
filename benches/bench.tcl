# shared pieces of the command benches: corner, deck text, one ngspice run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl extract.tcl]
source [file join $root tcl trim.tcl]

namespace eval bench {
    variable root $::root
    variable stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

proc bench::need {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::corner {} {
    dict create \
        name [need CORNER] vdd [need VDD] temp [need TEMP] vcore [need VCORE] \
        dir [need DIR] header [need HEADER] netlist [need NETLIST]
}

# the corner's header with its temperature replaced; the seed line stays, so
# every run of one sample draws the same mismatch
proc bench::header {corner temp} {
    set text [read [set file [open [dict get $corner header]]]]
    close $file
    if {![regsub -line {^\.temp .*$} $text ".temp $temp" text]} {
        error "no .temp line in [dict get $corner header]"
    }
    return $text
}

# the cells, the macro, and either the sequencer in Icarus (with the kit
# cell on its output) or the stand-in that only loads its pins
proc bench::includes {corner {with_sequencer 1}} {
    variable root
    variable stdcells
    set lines [list ".include \"[dict get $corner netlist]\""]
    lappend lines ".include \"$root/spice/taut_rail.spice\""
    if {$with_sequencer} {
        set file [open [file join $root spice sequencer_cosim.spice]]
        lappend lines [string map [list {$ROOT} $root] [read $file]]
        close $file
        lappend lines ".include \"$stdcells\""
    } else {
        lappend lines ".include \"$root/benches/sequencer_load.spice\""
    }
    join $lines \n
}

# trim pins tied to vdd or vss through 10 kOhm, code in two's complement
proc bench::trim_ties {code} {
    if {$code < -8 || $code > 7} { error "trim code $code is outside -8 to 7" }
    set bits [split [format %04b [expr {$code & 15}]] ""]
    set lines {}
    foreach pin {trim3 trim2 trim1 trim0} bit $bits {
        lappend lines "rtie_$pin $pin [expr {$bit ? "vdd" : "vss"}] 10k"
    }
    join $lines \n
}

# the macro with its supply (source vsupply on node supply) through 2 Ohm; a
# series inductance with no decoupling on vdd rings at several GHz and stalls
# the transient
proc bench::macro {} {
    return [join {
        "rsupply supply vdd 2"
        "vground vss 0 0"
        "xdut vdd vss vcore pd trim3 trim2 trim1 trim0 clk rst_n valid taut_rail"
        "* core reset load beyond the sequencer"
        "xload_rst_n rst_n vss cparasitic C=10f"
        "xload_valid valid vss cparasitic C=10f"
    } \n]
}

proc bench::run {corner name temp body {analyses ""}} {
    set dir [dict get $corner dir]
    set deck [file join $dir $name.sp]
    set raw [file join $dir $name.raw]
    set log [file join $dir $name.log]
    file delete -force $raw
    set file [open $deck w]
    puts $file "* taut_rail $name at [dict get $corner name], $temp C"
    puts $file [header $corner $temp]
    puts $file $body
    puts $file ".control"
    puts $file "set filetype=binary"
    puts $file $analyses
    puts $file ".endc"
    puts $file ".end"
    close $file

    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $name: [tail $log]"
    }
    set text [read [set file [open $log]]]
    close $file
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted} {(?i)no such vector}} {
        if {[regexp $pattern $text]} {
            error "ngspice reported a failure on $name: [tail $log]"
        }
    }
    return $raw
}

proc bench::tail {log} {
    if {[catch {set file [open $log]}]} { return "no log" }
    set lines [split [string trim [read $file]] \n]
    close $file
    join [lrange $lines end-5 end] " | "
}

proc bench::say {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# trip points from slow supply ramps of 1 mV/us in a transient that starts
# from 0 V, so the circuit powers up as in use and keeps its state; the
# filter lag (about 1.3 us) moves each trip point outward by about 1.3 mV.
# The maximum step of 50 ns resolves the comparator's snap through the
# hysteresis loop and its first rise after ready (time constant of a few
# hundred ns at the fast corners); with 500 ns steps ngspice stepped across
# the snap and stopped, and with 100 ns it stopped on the extracted core as
# vdd_ok first rose at ff_cold and ff_hot.
# A dc sweep can't serve: at the switching point the hysteresis loop leaves
# Newton no nearby solution, and ngspice's fallback restarts from zero.
proc bench::static_circuit {corner code} {
    join [list [includes $corner 0] [macro] [trim_ties $code] \
        "vpd pd_source 0 0" "rpd pd_source pd 1k" "vvcore vcore 0 {vcore}" "vclk clk 0 0"] \n
}

# coarse falling trip point from a 10 mV/us ramp, which reads about 15 mV low
proc bench::coarse_trip {corner name temp code} {
    set dir [dict get $corner dir]
    set ramp [list 0 0.0 10e-6 3.3 40e-6 3.3 115e-6 2.55]
    run $corner $name $temp [join [list [static_circuit $corner $code] [pwl vsupply supply 0 $ramp]] \n] \
        [join [list "cd $dir" "save v(vdd) v(xdut.vdd_ok)" "tran 20n 115u 0 100n" "write $name.raw"] \n]
    set raw [extract::read_raw [file join $dir $name.raw]]
    if {[extract::value_at [extract::vector $raw time] [extract::vector $raw v(xdut.vdd_ok)] 40e-6] < 1.0} {
        error "vdd_ok is not high 30 us after power-up in $name"
    }
    expr {[extract::trip $raw v(vdd) v(xdut.vdd_ok) 1.0 fall 40e-6] + 0.015}
}

# coarse search, then the slow ramps
proc bench::static_trips {corner name temp code {directions fall}} {
    trips $corner $name $temp $code [coarse_trip $corner $name.coarse $temp $code] $directions
}

# falling and, where asked, rising trip point in a window of half a given
# width around an expected falling one.
# The supply comes down at 5 mV/us to 100 mV above the expected trip point,
# above the rising one, and rests there, so that the comparator is armed
# even if a faster edge made the bandgap drop ready on the way.
proc bench::trips {corner name temp code expected {directions fall} {half 0.025}} {
    set dir [dict get $corner dir]
    set slope 1e3
    set top [expr {$expected + $half}]
    set bottom [expr {$expected - $half}]
    set rest [expr {$top + 0.075}]
    set ramp [list 0 0.0 10e-6 3.3 40e-6 3.3]
    set at [expr {40e-6 + max(1e-6, (3.3 - $rest) / 5e3)}]
    lappend ramp $at $rest [set at [expr {$at + 10e-6}]] $rest
    lappend ramp [set at [expr {$at + 10e-6}]] $top
    set start $at
    lappend ramp [set at [expr {$at + ($top - $bottom) / $slope}]] $bottom
    set fall_end $at
    if {"rise" in $directions} {
        set low [expr {$expected + 0.02}]
        set high [expr {$expected + 0.10}]
        lappend ramp [set at [expr {$at + 5e-6}]] $low
        lappend ramp [set at [expr {$at + ($high - $low) / $slope}]] $high
    }
    run $corner $name $temp [join [list [static_circuit $corner $code] [pwl vsupply supply 0 $ramp]] \n] \
        [join [list "cd $dir" "save [probes]" "tran 50n [format %.4g $at] 0 50n" "write $name.raw"] \n]
    set raw [extract::read_raw [file join $dir $name.raw]]
    set trips [at_trip $raw fall $start]
    if {"rise" in $directions} {
        dict set trips rise [extract::trip $raw v(vdd) v(xdut.vdd_ok) 1.0 rise $fall_end]
    }
    return $trips
}

# untrimmed and trimmed trip points at one temperature in one run: the
# untrimmed falling one with code 0000, then, resting above both rising trip
# points, the trim pins switch to the code and the trimmed falling and rising
# ones follow. Each window is 50 mV wide around its expected trip point.
proc bench::trim_trips {corner name temp untrimmed code trimmed} {
    set dir [dict get $corner dir]
    set slope 1e3
    set ramp [list 0 0.0 10e-6 3.3 40e-6 3.3]
    set rest [expr {$untrimmed + 0.10}]
    set at [expr {40e-6 + max(1e-6, (3.3 - $rest) / 5e3)}]
    lappend ramp $at $rest [set at [expr {$at + 10e-6}]] $rest
    lappend ramp [set at [expr {$at + 10e-6}]] [expr {$untrimmed + 0.025}]
    set first $at
    lappend ramp [set at [expr {$at + 0.05 / $slope}]] [expr {$untrimmed - 0.025}]
    lappend ramp [set at [expr {$at + 10e-6}]] [expr {$trimmed + 0.10}]
    set switch $at
    lappend ramp [set at [expr {$at + 20e-6}]] [expr {$trimmed + 0.10}]
    lappend ramp [set at [expr {$at + 10e-6}]] [expr {$trimmed + 0.025}]
    set second $at
    lappend ramp [set at [expr {$at + 0.05 / $slope}]] [expr {$trimmed - 0.025}]
    set second_end $at
    lappend ramp [set at [expr {$at + 5e-6}]] [expr {$trimmed + 0.02}]
    lappend ramp [set at [expr {$at + 0.08 / $slope}]] [expr {$trimmed + 0.10}]

    # pins of the code follow vdd from the switch on, the others stay at vss;
    # they are held 1 us past the end, since a code that fell with the last
    # points switched the whole mux at once and stopped ngspice there
    if {$code < -8 || $code > 7} { error "trim code $code is outside -8 to 7" }
    set bits [split [format %04b [expr {$code & 15}]] ""]
    set pins {}
    foreach pin {trim3 trim2 trim1 trim0} bit $bits {
        if {$bit} {
            lappend pins [pwl v$pin ${pin}_source 0 [pd_points $ramp [list $switch [expr {$at + 1e-6}]]]] "r$pin ${pin}_source $pin 10k"
        } else {
            lappend pins "r$pin $pin vss 10k"
        }
    }
    set body [join [list [includes $corner 0] [macro] {*}$pins \
        "vpd pd_source 0 0" "rpd pd_source pd 1k" "vvcore vcore 0 {vcore}" "vclk clk 0 0" \
        [pwl vsupply supply 0 $ramp]] \n]
    # 50 ns steps, so that the comparator's output edge is not taken in one
    # step: at 100 ns ngspice stopped there in 2 of 16 ramps at ff_cold
    run $corner $name $temp $body \
        [join [list "cd $dir" "save [probes]" "tran 50n [format %.4g $at] 0 50n" "write $name.raw"] \n]
    set raw [extract::read_raw [file join $dir $name.raw]]
    set trips [at_trip $raw fall $second]
    dict set trips rise [extract::trip $raw v(vdd) v(xdut.vdd_ok) 1.0 rise $second_end]
    dict set trips untrimmed [extract::trip $raw v(vdd) v(xdut.vdd_ok) 1.0 fall $first]
    return $trips
}

# vref and the comparator's filtered input are saved beside the supply, for
# the error budget of the trimmed trip point
proc bench::probes {} {
    return "v(vdd) v(xdut.vdd_ok) v(xdut.vref) v(xdut.xsense.vtap)"
}

# the supply, vref and tap where vdd_ok crosses 1 V after a given time
proc bench::at_trip {raw direction start} {
    set found {}
    foreach {key vector} {{} v(vdd) _vref v(xdut.vref) _tap v(xdut.xsense.vtap)} {
        dict set found $direction$key [extract::trip $raw $vector v(xdut.vdd_ok) 1.0 $direction $start]
    }
    return $found
}

# piecewise-linear source text from a list of time and value pairs
proc bench::pwl {name plus minus points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %.9g $time] [format %.6g $value]
    }
    return "$name $plus $minus pwl($words)"
}

proc bench::slice {x y from to} {
    set times {}
    set values {}
    foreach time $x value $y {
        if {$time >= $from && $time <= $to} {
            lappend times $time
            lappend values $value
        }
    }
    if {[llength $times] < 2} { error "fewer than two points between $from and $to" }
    list $times $values
}

proc bench::average {x y from to} {
    lassign [slice $x $y $from $to] times values
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set width [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set area [expr {$area + 0.5 * $width * ([lindex $values $i] + [lindex $values $i-1])}]
    }
    expr {$area / ([lindex $times end] - [lindex $times 0])}
}

# value of a piecewise-linear list of time and value pairs at a time
proc bench::pwl_at {points at} {
    set previous_time 0.0
    set previous_value [lindex $points 1]
    foreach {time value} $points {
        if {$at <= $time} {
            if {$time == $previous_time} { return $value }
            return [expr {$previous_value + ($at - $previous_time) * ($value - $previous_value) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

# pd follows vdd while high: edges of 10 ns at the listed times, high between
# each pair of times, and high from the start where the first time is 0
proc bench::pd_points {vdd_points edges} {
    set times {}
    foreach {time value} $vdd_points { lappend times $time }
    foreach edge $edges { lappend times $edge [expr {$edge + 10e-9}] }
    set times [lsort -real -unique $times]
    set points {}
    foreach time $times {
        set high 0
        foreach {rise fall} $edges {
            set start [expr {$rise == 0 ? 0 : $rise + 10e-9}]
            if {$time >= $start && $time <= $fall} { set high 1 }
        }
        lappend points $time [expr {$high * [pwl_at $vdd_points $time]}]
    }
    return $points
}

# 1 MHz clock with 5 ns edges through 1 kOhm, running only inside the listed
# windows (start and end pairs, in s) and low elsewhere
proc bench::clock {windows} {
    set points [list 0 0]
    foreach {start end} $windows {
        for {set edge [expr {$start + 0.5e-6}]} {$edge + 1e-6 <= $end} {set edge [expr {$edge + 1e-6}]} {
            lappend points $edge 0 [expr {$edge + 5e-9}] {{vcore}} \
                [expr {$edge + 0.5e-6}] {{vcore}} [expr {$edge + 0.505e-6}] 0
        }
    }
    set words {}
    foreach {time value} $points { lappend words [format %.9g $time] $value }
    return "vclock clock_source 0 pwl([join $words " "])\nrclock clock_source clk 1k"
}
