#!/usr/bin/env tclsh
# usage: tclsh layout/string_taps.tcl NETLIST
#
# LVS merges the series rhigh units of the trim string and does not compare
# resistor bodies, so a tap drawn on the wrong unit passes it. This script
# walks the extracted string from vss, numbers its nodes by units, and
# compares the nodes that MOS devices touch with the positions that
# xschem/divider_string.tcl gives the schematic.
package require Tcl 8.6

proc fail {message} {
    puts stderr "string_taps.tcl: $message"
    exit 1
}

# 4 118 119 ... 133 as 4, 118..133
proc runs {positions} {
    set spans {}
    foreach position [lsort -integer -unique $positions] {
        if {$spans ne {} && $position == [lindex $spans end end] + 1} {
            lset spans end 1 $position
        } else {
            lappend spans [list $position $position]
        }
    }
    if {$spans eq {}} { return none }
    join [lmap span $spans {expr {[lindex $span 0] == [lindex $span 1] ? [lindex $span 0] : [join $span ..]}}] ", "
}

if {[llength $argv] != 1} { fail "usage: tclsh layout/string_taps.tcl NETLIST" }
set netlist [lindex $argv 0]

# expected positions
set generator [file join [file dirname [file dirname [file normalize [info script]]]] xschem divider_string.tcl]
if {[catch {open $generator} channel]} { fail "cannot read $generator" }
set text [read $channel]
close $channel
foreach name {units first_tap taps hysteresis_units} {
    if {![regexp -line "^\\s*variable\\s+$name\\s+(\\d+)\\s*$" $text -> design($name)]} {
        fail "no variable $name in $generator"
    }
}
set mux {}
for {set k 0} {$k < $design(taps)} {incr k} {
    lappend mux [expr {$design(first_tap) + $k}]
}
set expected [dict create "hysteresis switch" [list $design(hysteresis_units)] "mux taps" $mux \
    "pd switch" [list $design(units)] "other MOS" {}]

# netlist
if {[catch {open $netlist} channel]} { fail "cannot read $netlist" }
set text [regsub -all {\n\+} [read $channel] " "]
close $channel
if {[string trim $text] eq ""} { fail "$netlist is empty" }
set subcircuits [regexp -all -nocase -line {^\s*\.subckt\s} $text]
if {$subcircuits != 1} { fail "$subcircuits subcircuits in $netlist, expected one" }
if {![regexp -nocase -line {^\s*\.ends\M} $text]} { fail "no .ends in $netlist, it is cut short" }

set state before
set units {}
set dummies 0
set devices {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq "" || [string match {\**} $first]} { continue }
    if {$state eq "before" && $first eq ".subckt"} {
        set ports [lrange $words 2 end]
        set state inside
        continue
    }
    if {$state eq "inside" && $first eq ".ends"} {
        set state after
        continue
    }
    if {$state eq "after" && $first eq ".end"} { continue }
    if {$state ne "inside"} { fail "garbled line outside the subcircuit: [string range $line 0 79]" }
    if {[string match c* $first] && [llength $words] == 4} { continue }

    # instances as X NODES... MODEL KEY=VALUE...
    set split [lsearch -glob $words *=*]
    if {$split < 0} { set split [llength $words] }
    set model [string tolower [lindex $words $split-1]]
    set nodes [lrange $words 1 $split-2]
    set loose [lsearch -all -inline -not -glob [lrange $words $split end] ?*=?*]
    if {![string match x* $first] || $loose ne {} || $nodes eq {}} { fail "garbled line: [string range $line 0 79]" }
    if {$model eq "rhigh"} {
        if {[llength $nodes] != 3} { fail "garbled rhigh: [string range $line 0 79]" }
        lassign $nodes a b
        if {$a ne $b} {
            lappend units [list $a $b]
        } elseif {$a eq "vss"} {
            incr dummies
        } else {
            fail "rhigh [lindex $words 0] is shorted on $a"
        }
    } elseif {[string match sg13_*mos $model]} {
        if {[llength $nodes] != 4} { fail "garbled MOS: [string range $line 0 79]" }
        lappend devices [list $model [lindex $nodes 0] [lindex $nodes 2]]
    }
}
foreach port {vss vdd} {
    if {$port ni $ports} { fail "no port $port on the subcircuit" }
}
if {[llength $units] + $dummies == 0} { fail "no rhigh in $netlist" }

# units at each node
set touching {}
foreach unit $units index [lsearch -all $units *] {
    foreach node $unit {
        dict lappend touching $node $index
    }
}

# walk from vss
set problems {}
set node vss
set arrival -1
set position(vss) 0
set length 0
while {[dict exists $touching $node]} {
    set onward [lsearch -all -inline -not -exact [dict get $touching $node] $arrival]
    if {[llength $onward] > 1} {
        lappend problems "the string branches into [llength $onward] units at position $length"
    }
    if {[llength $onward] != 1} { break }
    set arrival [lindex $onward 0]
    set node [lsearch -inline -not -exact [lindex $units $arrival] $node]
    set position($node) [incr length]
}
set stray [expr {[llength $units] - $length}]
puts "string: $length units from vss, $stray off it, $dummies dummy units on vss skipped"
if {$length != $design(units) || $stray != 0} {
    lappend problems "a string of $length units from vss with $stray off it, expected $design(units) and none"
}

# Magic lists drain and source in either order, so a device counts both ways round.
set found [dict map {group positions} $expected {list}]
foreach device $devices {
    lassign $device model drain source
    foreach {node other} [list $drain $source $source $drain] {
        if {$node eq "vss" || ![info exists position($node)]} { continue }
        if {$model eq "sg13_hv_pmos" && $other eq "vdd"} {
            set group "pd switch"
        } elseif {$model eq "sg13_hv_nmos" && $other eq "vss"} {
            set group "hysteresis switch"
        } elseif {$model eq "sg13_hv_nmos"} {
            set group "mux taps"
        } else {
            set group "other MOS"
        }
        dict lappend found $group $position($node)
    }
}
dict for {group positions} $found {
    set positions [lsort -integer -unique $positions]
    set wanted [dict get $expected $group]
    if {$positions ne {} || $wanted ne {}} {
        puts "$group at [runs $positions]"
    }
    if {$positions ne $wanted} {
        lappend problems "$group at [runs $positions], expected [runs $wanted]"
    }
}

if {$problems ne {}} {
    puts [join $problems \n]
    puts "string taps: fail"
    exit 1
}
puts "string taps: pass"
