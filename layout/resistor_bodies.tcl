#!/usr/bin/env tclsh
# usage: tclsh layout/resistor_bodies.tcl MAGIC_NETLIST OUTPUT
#
# Magic extracts the body of every rhigh and rppd as a node of its own, joined
# to nothing but its area and coupling capacitors, and signoff ties each such
# node to ground through 1e15 Ohm. The kit's resistor models already carry the
# body's capacitance to the substrate (parameters a1, a2, p1, p2 of r3_cmc with
# postsim = 0), so these nodes count it twice, and ngspice runs on them took
# over 10 minutes where the schematic takes 9 s. They are taken out here, and
# their count must equal the number of resistors, so that any other floating
# metal stops the script instead of going unseen.
package require Tcl 8.6

proc fail {message} {
    puts stderr "resistor_bodies.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh layout/resistor_bodies.tcl MAGIC_NETLIST OUTPUT" }
lassign $argv source target
if {[catch {open $source} channel]} { fail "cannot read $source" }
set lines [split [read $channel] \n]
close $channel

# floating nodes and resistors
set bodies {}
set resistors 0
set subcircuits 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -regexp -- [lindex $words 0] {
        {(?i)^\.subckt$} { incr subcircuits }
        {^Rfloat} {
            if {[llength $words] != 4 || [lindex $words 2] ne "0"} { fail "unexpected line: $line" }
            dict set bodies [lindex $words 1] 0.0
        }
        {^X} {
            set model [lindex [lsearch -all -inline -regexp $words {^(rhigh|rppd)$}] 0]
            if {$model ne ""} { incr resistors }
        }
    }
}
if {$subcircuits != 1} { fail "$source holds $subcircuits subcircuits, not one" }
if {$resistors == 0} { fail "no rhigh or rppd in $source" }
if {[dict size $bodies] != $resistors} {
    fail "[dict size $bodies] floating nodes against $resistors resistors: some floating metal is not a resistor body"
}

# drop the bodies and their capacitors
set kept {}
set total 0.0
set dropped 0.0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match Rfloat* [lindex $words 0]]} { continue }
    if {[string match Cw* [lindex $words 0]]} {
        set farads [lindex $words 3]
        if {![string is double -strict $farads]} { fail "unparsed capacitor: $line" }
        set total [expr {$total + $farads}]
        if {[dict exists $bodies [lindex $words 1]] || [dict exists $bodies [lindex $words 2]]} {
            set dropped [expr {$dropped + $farads}]
            continue
        }
    }
    lappend kept $line
}
if {$total <= 0.0} { fail "no wiring capacitance in $source" }

set header [format "* resistor bodies taken out by layout/resistor_bodies.tcl: %d nodes, %.1f of %.1f fF" \
    [dict size $bodies] [expr {$dropped * 1e15}] [expr {$total * 1e15}]]
file mkdir [file dirname $target]
set channel [open $target w]
puts $channel $header
puts -nonewline $channel [join $kept \n]
close $channel
puts [string range $header 2 end]
