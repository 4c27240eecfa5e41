#!/usr/bin/env tclsh
# usage: tclsh tests/cases/model_raw.tcl FOLDER
# writes the synthetic raw files of tests/model.test in ngspice's layout
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] make_raw.tcl]

namespace eval model_case {}

# piecewise-linear waveforms sampled at the union of their corners, so that
# linear interpolation between samples is exact
proc model_case::plot {waves} {
    set times {}
    dict for {name points} $waves {
        foreach {time value} $points { lappend times $time }
    }
    set times [lsort -real -unique $times]
    set names [list time]
    set columns [list $times]
    dict for {name points} $waves {
        lappend names $name
        lappend columns [lmap time $times {at $points $time}]
    }
    dict create plotname "Transient Analysis" names $names columns $columns
}

proc model_case::at {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    foreach {corner value} $points {
        if {$time <= $corner} {
            if {$corner == $previous_time} { return $value }
            return [expr {$previous_value + ($time - $previous_time) * ($value - $previous_value) / ($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous_value $value
    }
    return $previous_value
}

# comparator on a slow ramp: vref rises 1.195 to 1.205 V over 100 us
# (0.1 mV/us), the tap sits at 1.2 V and steps down to 1.18 V from 60 to 62 us
# after vdd_ok falls in 10 ns at 48 us; vdd_ok rises again in 10 ns at 80 us.
# Supply 2.9 to 3.1 V over the first 10 us, then 3.0 V; 10 uA from vsupply.
proc model_case::falling_first {} {
    plot [dict create \
        v(vdd) {0 2.9 10e-6 3.1 10.001e-6 3.0 100e-6 3.0} \
        v(vref) {0 1.195 100e-6 1.205} \
        v(xcore.vtap) {0 1.2 60e-6 1.2 62e-6 1.18 100e-6 1.18} \
        v(vdd_ok) {0 3.0 48e-6 3.0 48.01e-6 0.0 80e-6 0.0 80.01e-6 3.0 100e-6 3.0} \
        i(vsupply) {0 -10e-6 100e-6 -10e-6}]
}

# the same with the edges the other way round: vdd_ok rises in 10 ns at 48 us,
# the tap steps up from 1.18 to 1.2 V between 60 and 62 us, and vdd_ok falls
# in 10 ns at 80 us
proc model_case::rising_first {} {
    plot [dict create \
        v(vdd) {0 3.0 100e-6 3.0} \
        v(vref) {0 1.195 100e-6 1.205} \
        v(xcore.vtap) {0 1.18 60e-6 1.18 62e-6 1.2 100e-6 1.2} \
        v(vdd_ok) {0 0.0 48e-6 0.0 48.01e-6 3.0 80e-6 3.0 80.01e-6 0.0 100e-6 0.0} \
        i(vsupply) {0 -10e-6 100e-6 -10e-6}]
}

# output edges of 0 to 1.2 V, one over 1 ns and one over 2 ns, the fall at
# 10 us and the rise at 20 us; fast names which edge takes 1 ns
proc model_case::edges {fast} {
    set fall [expr {$fast eq "fall" ? 1e-9 : 2e-9}]
    set rise [expr {$fast eq "rise" ? 1e-9 : 2e-9}]
    plot [dict create \
        v(rst_n) [list 0 1.2 10e-6 1.2 [expr {10e-6 + $fall}] 0.0 20e-6 0.0 [expr {20e-6 + $rise}] 1.2 30e-6 1.2]]
}

# comparator steps at 10 us (fall) and 20 us (rise), 1 ns each, with the
# output crossing 1.5 V after 200 ns on one edge and 300 ns on the other;
# slow names the edge that takes 300 ns
proc model_case::steps {slow} {
    set fall [expr {$slow eq "fall" ? 300e-9 : 200e-9}]
    set rise [expr {$slow eq "rise" ? 300e-9 : 200e-9}]
    set fall_cross [expr {10e-6 + 0.5e-9 + $fall}]
    set rise_cross [expr {20e-6 + 0.5e-9 + $rise}]
    plot [dict create \
        v(vdd_ok) [list 0 3.0 [expr {$fall_cross - 1e-9}] 3.0 [expr {$fall_cross + 1e-9}] 0.0 \
            [expr {$rise_cross - 1e-9}] 0.0 [expr {$rise_cross + 1e-9}] 3.0 30e-6 3.0]]
}

# whole bench files on the benches' own schedules (dicts as characterise
# makes them)

# reference: pd falls at the release in 10 ns, ready rises in 10 ns 10 us
# later, vref is 1.2 V at the corner's supply and 1.199 V at the trip point;
# 10 pA in power-down, 10 uA after the release
proc model_case::reference {schedule} {
    dict with schedule {}
    set last [expr {$end + 1e-6}]
    set ready_at [expr {$release + 0.005e-6 + 10e-6}]
    plot [dict create \
        v(vdd) [list 0 0.0 10e-6 $vdd 70e-6 $vdd $fall $hold $last $hold] \
        v(pd) [list 0 0.0 10e-6 $vdd $release $vdd [expr {$release + 10e-9}] 0.0 $last 0.0] \
        v(ready) [list 0 0.0 [expr {$ready_at - 5e-9}] 0.0 [expr {$ready_at + 5e-9}] $vdd \
            70e-6 $vdd $fall $hold $last $hold] \
        v(vref) [list 0 1.2 70e-6 1.2 $fall 1.199 $last 1.199] \
        i(vsupply) [list 0 -10e-12 $release -10e-12 [expr {$release + 10e-9}] -10e-6 $last -10e-6]]
}

# core: vref as the bench drives it, the tap at 1.2 V with vdd_ok high and
# 1.18 V with it low, each change a 2 us line from the middle of vdd_ok's
# 10 ns edge; vdd_ok falls at 86 us and rises at 211 us on the ramps, and
# crosses its middle 250 ns after the falling step and 350 ns after the
# rising one; 6 uA, then 0.4 nA from 1 us after pd
proc model_case::core {schedule reference} {
    dict with schedule {}
    set last [expr {$end + 1e-6}]
    set ok [list 0 $hold]
    set tap [list 0 1.2]
    foreach {edge direction} [list 86e-6 fall 211e-6 rise \
            [expr {$fall_step + 0.5e-9 + 250e-9 - 5e-9}] fall [expr {$rise_step + 0.5e-9 + 350e-9 - 5e-9}] rise] {
        set from [expr {$direction eq "fall" ? $hold : 0.0}]
        set to [expr {$direction eq "fall" ? 0.0 : $hold}]
        lappend ok $edge $from [expr {$edge + 10e-9}] $to
        set middle [expr {$edge + 5e-9}]
        lappend tap $middle [expr {$direction eq "fall" ? 1.2 : 1.18}] \
            [expr {$middle + 2e-6}] [expr {$direction eq "fall" ? 1.18 : 1.2}]
    }
    lappend ok $last $hold
    lappend tap $last 1.2
    plot [dict create \
        v(vdd) [list 0 $hold $last $hold] \
        v(vref) [concat $reference [list $last [lindex $reference end]]] \
        v(xcore.vtap) $tap \
        v(vdd_ok) $ok \
        i(vmeter_core) [list 0 -6e-6 [expr {$pd + 1e-6}] -6e-6 [expr {$pd + 1.001e-6}] -0.4e-9 $last -0.4e-9]]
}

# level shifter: vdd_ok edges of 1 ns as the bench drives them, rst_n falls
# over 2 ns from 80 ns after vdd_ok's fall and rises over 0.5 ns from 0.5 ns
# after its rise; 2 uA, and 4 pA from the start of pd
proc model_case::shifter {schedule} {
    dict with schedule {}
    set last [expr {$end + 1e-6}]
    plot [dict create \
        v(vdd_ok) [list 0 0.0 15e-6 0.0 15.001e-6 $vdd $fall $vdd [expr {$fall + 1e-9}] 0.0 \
            $rise 0.0 [expr {$rise + 1e-9}] $vdd 45e-6 $vdd 45.001e-6 0.0 $last 0.0] \
        v(rst_n) [list 0 0.0 15.1e-6 0.0 15.101e-6 $vcore [expr {$fall + 80e-9}] $vcore [expr {$fall + 82e-9}] 0.0 \
            [expr {$rise + 1e-9}] 0.0 [expr {$rise + 1.5e-9}] $vcore 45.08e-6 $vcore 45.081e-6 0.0 $last 0.0] \
        i(vsupply) [list 0 -2e-6 $pd -2e-6 [expr {$pd + 1e-9}] -4e-12 $last -4e-12]]
}

proc model_case::write_all {folder} {
    file mkdir $folder
    raw_case::write [file join $folder model_falling_first.raw] binary [list [falling_first]]
    raw_case::write [file join $folder model_rising_first.raw] ascii [list [rising_first]]
    foreach edge {rise fall} {
        raw_case::write [file join $folder model_edges_fast_$edge.raw] binary [list [edges $edge]]
        raw_case::write [file join $folder model_steps_slow_$edge.raw] binary [list [steps $edge]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tests/cases/model_raw.tcl FOLDER"
        exit 1
    }
    model_case::write_all [lindex $argv 0]
}
