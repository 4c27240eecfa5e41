package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout string_taps.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build string_taps test_[pid]]
file mkdir $scratch

# the positions of the schematic, so that the cases follow the design
set channel [open [file join $root xschem divider_string.tcl]]
set generator [read $channel]
close $channel
foreach name {units first_tap taps hysteresis_units} {
    regexp -line "^\\s*variable\\s+$name\\s+(\\d+)\\s*$" $generator -> $name
}
set last_tap [expr {$first_tap + $taps - 1}]
set mux "$first_tap..$last_tap"
set mux_up "[expr {$first_tap + 1}]..[expr {$last_tap + 1}]"
set mux_down "[expr {$first_tap - 1}]..[expr {$last_tap - 1}]"

# generated net names, with a few labels as Magic leaves them
proc node {k} {
    if {$k == 0} { return vss }
    if {$k == $::first_tap} { return xdivider_u$k }
    return net_[expr {$k * 37 % 1000}]_6_[expr {$k % 9}]_33
}

# A whole sense_core netlist with its string in shuffled order, each option
# changing one thing: shift moves the mux taps, hysteresis the M2 tap,
# missing leaves a unit out, branch hangs a unit off a node, pd_drain moves
# the drain of the pd switch, extra adds lines.
proc string_netlist {name args} {
    set options [dict merge [list shift 0 hysteresis $::hysteresis_units missing 0 branch -1 \
        pd_drain [node $::units] extra {}] $args]
    set lines [list "* sense_core, extracted by Magic" \
        ".subckt sense_core vdd vss pd ready trim3 trim2 trim1 trim0 vref ib vdd_ok"]
    set device 0

    # string, every other unit turned round
    for {set index 0} {$index < $::units} {incr index} {
        set k [expr {$index * 113 % $::units + 1}]
        if {$k == [dict get $options missing]} { continue }
        set ends [list [node [expr {$k - 1}]] [node $k]]
        if {$k % 2} { set ends [lreverse $ends] }
        lappend lines "X[incr device] $ends vss rhigh l=5.2u w=2u"
    }
    if {[dict get $options branch] >= 0} {
        lappend lines "X[incr device] [node [dict get $options branch]] net_999_1_2_3 vss rhigh l=5.2u w=2u"
    }

    # dummies
    for {set k 0} {$k < 22} {incr k} {
        lappend lines "X[incr device] vss vss vss rhigh l=5.2u w=2u"
    }

    # switches, drain and source in either order as Magic writes them
    set drain [dict get $options pd_drain]
    lappend lines "X[incr device] vdd pd $drain vdd sg13_hv_pmos ad=1.9p pd=10.38u w=10u l=0.45u" \
        "X[incr device] $drain pd vdd vdd sg13_hv_pmos ad=1.9p pd=10.38u w=10u l=0.45u"
    set tap [node [dict get $options hysteresis]]
    lappend lines "X[incr device] $tap xdivider_vdd_ok_n vss vss sg13_hv_nmos w=5u l=0.45u" \
        "X[incr device] vss xdivider_vdd_ok_n $tap vss sg13_hv_nmos w=5u l=0.45u"
    for {set k 0} {$k < $::taps} {incr k} {
        set tap [node [expr {$::first_tap + $k + [dict get $options shift]}]]
        set output xdivider_mux0_[expr {$k / 2}]
        if {$k % 2} {
            lappend lines "X[incr device] $tap xdivider_trim0_n $output vss sg13_hv_nmos w=1u l=0.45u"
        } else {
            lappend lines "X[incr device] $output trim0 $tap vss sg13_hv_nmos w=1u l=0.45u"
        }
    }

    # the rest of the core, off the string
    lappend lines "X[incr device] xdivider_mux0_0 trim1 xdivider_mux1_0 vss sg13_hv_nmos w=1u l=0.45u" \
        "X[incr device] vtap xdivider_mux vss rppd l=48u w=0.5u b=9 ps=0.18u" \
        "X[incr device] vtap vss cap_cmim l=37.5u w=37.5u" \
        "X[incr device] vtap pd vss vss sg13_hv_nmos w=1u l=0.45u" \
        "X[incr device] vdd xdivider_vdd_ok_n xdivider_vdd_ok vdd sg13_hv_pmos w=0.9u l=0.45u" \
        "Cw0 ib pd 8.10281e-15" \
        "Cw1 [node $::first_tap] [node [expr {$::first_tap + 1}]] 6.1901e-16" \
        {*}[dict get $options extra] \
        ".ends sense_core"
    return [write_text $name [join $lines \n]\n]
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# exit status and output
proc run_taps {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "string_taps.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# status, lines matching a pattern, and the last line
proc outcome {path pattern} {
    lassign [run_taps $path] status output
    set lines [split $output \n]
    list $status [lsearch -all -inline -glob $lines $pattern] [lindex $lines end]
}

# whole strings

test taps-correct {the schematic's string, shuffled, with dummies and generated names} -body {
    run_taps [string_netlist correct.spice]
} -result [list 0 [join [list \
    "string: $units units from vss, 0 off it, 22 dummy units on vss skipped" \
    "hysteresis switch at $hysteresis_units" \
    "mux taps at $mux" \
    "pd switch at $units" \
    "string taps: pass"] \n]]

test taps-continuation {parameters on continuation lines} -body {
    set text [string map {" l=" "\n+ l="} [read_text [string_netlist continued_source.spice]]]
    lindex [run_taps [write_text continued.spice $text]] 0
} -result 0

test taps-shifted-up {every mux tap one unit up} -body {
    outcome [string_netlist up.spice shift 1] "mux taps*"
} -result [list 1 [list "mux taps at $mux_up" "mux taps at $mux_up, expected $mux"] "string taps: fail"]

test taps-shifted-down {every mux tap one unit down} -body {
    outcome [string_netlist down.spice shift -1] "mux taps*"
} -result [list 1 [list "mux taps at $mux_down" "mux taps at $mux_down, expected $mux"] "string taps: fail"]

test taps-hysteresis {the hysteresis switch one unit up} -body {
    outcome [string_netlist hysteresis.spice hysteresis [expr {$hysteresis_units + 1}]] "hysteresis*"
} -result [list 1 [list "hysteresis switch at [expr {$hysteresis_units + 1}]" \
    "hysteresis switch at [expr {$hysteresis_units + 1}], expected $hysteresis_units"] "string taps: fail"]

test taps-pd-elsewhere {the pd switch drains to a net off the string} -body {
    outcome [string_netlist pd.spice pd_drain net_5_1_7_33] "pd switch*"
} -result [list 1 [list "pd switch at none" "pd switch at none, expected $units"] "string taps: fail"]

test taps-other-mos {a low-voltage NMOS on the string} -body {
    outcome [string_netlist other.spice extra [list "X9000 [node 200] ready vss vss sg13_lv_nmos w=1u l=0.13u"]] "other*"
} -result {1 {{other MOS at 200} {other MOS at 200, expected none}} {string taps: fail}}

# broken strings

test taps-missing-unit {unit 150 left out} -body {
    outcome [string_netlist missing.spice missing 150] "*string*"
} -result [list 1 [list \
    "string: 149 units from vss, [expr {$units - 150}] off it, 22 dummy units on vss skipped" \
    "a string of 149 units from vss with [expr {$units - 150}] off it, expected $units and none" \
    "string taps: fail"] "string taps: fail"]

test taps-branch {a unit hung off position 200} -body {
    outcome [string_netlist branch.spice branch 200] "*string*"
} -result [list 1 [list \
    "string: 200 units from vss, [expr {$units - 199}] off it, 22 dummy units on vss skipped" \
    "the string branches into 2 units at position 200" \
    "a string of 200 units from vss with [expr {$units - 199}] off it, expected $units and none" \
    "string taps: fail"] "string taps: fail"]

test taps-branch-vss {a dummy joined to a net beside vss} -body {
    outcome [string_netlist branch_vss.spice branch 0] "*string*"
} -result [list 1 [list \
    "string: 0 units from vss, [expr {$units + 1}] off it, 22 dummy units on vss skipped" \
    "the string branches into 2 units at position 0" \
    "a string of 0 units from vss with [expr {$units + 1}] off it, expected $units and none" \
    "string taps: fail"] "string taps: fail"]

test taps-shorted {a unit with both ends on one net off vss} -body {
    run_taps [string_netlist shorted.spice extra [list "X9000 [node 7] [node 7] vss rhigh l=5.2u w=2u"]]
} -result {1 {string_taps.tcl: rhigh X9000 is shorted on net_259_6_7_33}}

# files that cannot be read

test taps-missing-file {no such netlist} -body {
    run_taps [file join $scratch absent.spice]
} -match glob -result {1 {string_taps.tcl: cannot read */absent.spice}}

test taps-empty {an empty netlist} -body {
    run_taps [write_text empty.spice "\n \n"]
} -match glob -result {1 {string_taps.tcl: */empty.spice is empty}}

test taps-garbled {a capacitor without its value} -body {
    run_taps [file join $cases string_taps_garbled.spice]
} -result {1 {string_taps.tcl: garbled line: Cw0 net_1_6_1_33 net_2_6_2_33}}

test taps-binary {bytes that are no netlist} -body {
    run_taps [write_text binary.spice [binary format H* 1f8b0800000000000003cb48cdc9c95728cf2fca4901002d3b08af0c000000]]
} -match glob -result {1 {string_taps.tcl: 0 subcircuits in */binary.spice, expected one}}

test taps-cut-short {the correct netlist cut in half} -body {
    set text [read_text [string_netlist whole.spice]]
    run_taps [write_text half.spice [string range $text 0 [expr {[string length $text] / 2}]]]
} -match glob -result {1 {string_taps.tcl: no .ends in */half.spice, it is cut short}}

test taps-no-subckt {devices without a subcircuit} -body {
    run_taps [file join $cases string_taps_no_subckt.spice]
} -match glob -result {1 {string_taps.tcl: 0 subcircuits in */string_taps_no_subckt.spice, expected one}}

test taps-two-subckts {two subcircuits} -body {
    run_taps [file join $cases string_taps_two_subckts.spice]
} -match glob -result {1 {string_taps.tcl: 2 subcircuits in */string_taps_two_subckts.spice, expected one}}

test taps-no-rhigh {a core without rhigh} -body {
    run_taps [file join $cases string_taps_no_rhigh.spice]
} -match glob -result {1 {string_taps.tcl: no rhigh in */string_taps_no_rhigh.spice}}

test taps-no-argument {no netlist named} -body {
    run_taps
} -result {1 {string_taps.tcl: usage: tclsh layout/string_taps.tcl NETLIST}}

file delete -force $scratch
cleanupTests
