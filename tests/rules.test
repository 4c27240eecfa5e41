package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.tcl]
set cases [file join $root tests cases]
source [file join $cases rules_gds.tcl]

set scratch [file join $root build rules test_[pid]]
file mkdir $scratch

proc layout {name args} {
    set target [file join $::scratch $name[join [lmap word $args {string cat _ $word}] ""].gds]
    set reversed [expr {"reversed" in $args}]
    set units [expr {"coarse" in $args ? 0.005 : 0.001}]
    rules_gds::write [file join $::cases $name.lay] $target $reversed $units
}

# exit status and output of the command form
proc run_rules {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "rules.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# distance, x and y of the farthest N+ point
proc latchup {output} {
    if {![regexp -line {^LU\.b: farthest N\+ point (\S+) um from a substrate tie at \((\S+), (\S+)\)} \
            $output -> distance x y]} {
        error "no LU.b figure in:\n$output"
    }
    list $distance $x $y
}

# space, x, y, space needed and run of one spacing rule, or none
proc spacing {output rule} {
    set pattern "^[string map {. \\.} $rule]: \[^\n\]*: space (\\S+) um at \\((\\S+), (\\S+)\\), needs (\\S+) um \\(run (\\S+) um\\)$"
    if {[regexp -line $pattern $output -> space x y needed run]} {
        return [list $space $x $y $needed $run]
    }
    if {[regexp -line "^[string map {. \\.} $rule]: \[^\n\]*: none within" $output]} {
        return none
    }
    error "no $rule line in:\n$output"
}

proc verdicts {output} {
    if {![regexp -line {^verdict LU\.b: (.*)$} $output -> latchup] ||
        ![regexp -line {^verdict wide-metal spacing: (.*)$} $output -> spacing]} {
        error "no verdicts in:\n$output"
    }
    list $latchup $spacing
}

proc summary {name args} {
    lassign [run_rules [layout $name {*}$args]] status output
    list $status [latchup $output] [verdicts $output]
}

proc write_bytes {name data} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# copy of a stream with the header bytes of one record replaced
proc garble {source name record header} {
    set data [read_bytes $source]
    set position 0
    for {set count 0} {$count < $record} {incr count} {
        binary scan $data @${position}Su length
        incr position $length
    }
    write_bytes $name [string replace $data $position [expr {$position + [string length $header] - 1}] $header]
}

# clean layout

# the worst N+ point (10, 13) is 9 by 12 um from the only tie, and the PMOS
# in its well and the uncontacted P+ lie within 3 um of it
test rules-clean-latchup {farthest N+ point of a clean layout} -body {
    lassign [run_rules [layout rules_clean]] status output
    list $status [latchup $output]
} -result {0 {15.000 10.000 13.000}}

test rules-clean-spacing {spaces exactly at the rule pass} -body {
    lassign [run_rules [layout rules_clean]] status output
    list [spacing $output M1.e] [spacing $output M2.e] [spacing $output M1.f] [verdicts $output]
} -result {{0.220 15.000 21.110 0.22 30.000} {0.240 15.000 23.620 0.24 30.000} none {pass pass}}

test rules-clean-reversed {the same figures from the reversed stream} -body {
    lassign [run_rules [layout rules_clean]] status forward
    lassign [run_rules [layout rules_clean reversed]] status backward
    list $status [expr {[lrange [split $forward \n] 1 end] eq [lrange [split $backward \n] 1 end]}]
} -result {0 1}

test rules-clean-coarse {a database unit of 5 nm gives the same figures} -body {
    lassign [run_rules [layout rules_clean coarse]] status output
    list $status [latchup $output] [spacing $output M1.e] [spacing $output M2.e] \
        [regexp {0\.005 um per database unit} $output]
} -result {0 {15.000 10.000 13.000} {0.220 15.000 21.110 0.22 30.000} {0.240 15.000 23.620 0.24 30.000} 1}

# LU.b

test rules-lub-far {N+ corner 21 by 7 um from the tie} -body {
    lassign [summary rules_lub] status figures verdicts
    list $status $figures [format %.3f [expr {hypot(21, 7)}]] $verdicts
} -result {1 {22.136 25.000 8.000} 22.136 {fail pass}}

test rules-lub-pair-fail {15 and 25 um, the larger listed last} -body {
    summary rules_lub_pair_fail
} -result {1 {25.000 25.000 8.000} {fail pass}}

test rules-lub-pair-fail-reversed {15 and 25 um, the larger listed first} -body {
    summary rules_lub_pair_fail reversed
} -result {1 {25.000 25.000 8.000} {fail pass}}

# the N+ under nSD:block and under PWell:block would be over 30 um away
test rules-lub-pair-pass {13 and 17 um, the larger listed last} -body {
    summary rules_lub_pair_pass
} -result {0 {17.000 16.000 9.000} {pass pass}}

test rules-lub-pair-pass-reversed {13 and 17 um, the larger listed first} -body {
    summary rules_lub_pair_pass reversed
} -result {0 {17.000 16.000 9.000} {pass pass}}

# the corners and the centre of the area are all within 17 um of a tie
test rules-lub-middle {the worst point lies midway between two ties, at exactly 20 um} -body {
    summary rules_lub_middle
} -result {0 {20.000 13.000 -16.000} {pass pass}}

# wide-metal spacing

# the pin shape at 0.05 um and the three 0.19 um spaces must not count
test rules-metal1 {0.2 um beside a 0.4 um line of thin halves} -body {
    lassign [run_rules [layout rules_metal1]] status output
    list $status [spacing $output M1.e] [verdicts $output]
} -result {1 {0.200 15.000 20.500 0.22 30.000} {pass {fail (M1.e)}}}

test rules-metaln {0.22 um on Metal3, and beside a Metal2 line of exactly 0.39 um} -body {
    lassign [run_rules [layout rules_metaln]] status output
    list $status [spacing $output M3.e] [spacing $output M2.e] [verdicts $output]
} -result {1 {0.220 15.000 20.510 0.24 30.000} none {pass {fail (M3.e)}}}

# the Metal5 line at 0.71 um faces the plate over 12 um, but the stub
# leaves two runs of 3.5 um of it in sight
test rules-plate {0.5 um beside a 12 um plate, a 10 um plate and a run of 10 um} -body {
    lassign [run_rules [layout rules_plate]] status output
    list $status [spacing $output M1.f] [spacing $output M1.e] [spacing $output M2.f] \
        [spacing $output M4.f] [spacing $output M4.e] [spacing $output M5.f] \
        [spacing $output M5.e] [verdicts $output]
} -result {1 {0.500 12.250 26.000 0.6 12.000} {0.500 12.250 26.000 0.22 12.000} none none {0.500 12.250 25.000 0.24 10.000} none {0.300 12.150 26.000 0.24 5.000} {pass {fail (M1.f)}}}

test rules-both-wide {0.2 um between two 1 um lines} -body {
    lassign [run_rules [layout rules_both_wide]] status output
    list $status [spacing $output M1.e] [verdicts $output]
} -result {1 {0.200 5.000 6.100 0.22 10.000} {pass {fail (M1.e)}}}

test rules-topmetal2 {4 um beside a 6 um TopMetal2 line over 60 um} -body {
    lassign [run_rules [layout rules_top]] status output
    list $status [spacing $output TM2.bR] [verdicts $output]
} -result {1 {4.000 8.000 50.000 5 60.000} {pass {fail (TM2.bR)}}}

test rules-notch {a notch of 0.2 um inside one polygon} -body {
    lassign [run_rules [layout rules_notch]] status output
    list $status [spacing $output M1.e]
} -result {1 {0.200 1.100 13.000 0.22 4.000}}

# the Metal2 line is an extended path, so its run is 30 um and not 29 um
test rules-spacing-pair {0.25 then 0.2 um on Metal1, 0.3 then 0.26 um on Metal2} -body {
    lassign [run_rules [layout rules_spacing_pair]] status output
    list $status [spacing $output M1.e] [spacing $output M2.e] [verdicts $output]
} -result {1 {0.200 15.000 21.100 0.22 30.000} {0.260 1.130 45.000 0.24 30.000} {pass {fail (M1.e)}}}

test rules-spacing-pair-reversed {0.2 then 0.25 um on Metal1, 0.26 then 0.3 um on Metal2} -body {
    lassign [run_rules [layout rules_spacing_pair reversed]] status output
    list $status [spacing $output M1.e] [spacing $output M2.e] [verdicts $output]
} -result {1 {0.200 15.000 21.100 0.22 30.000} {0.260 1.130 45.000 0.24 30.000} {pass {fail (M1.e)}}}

# top cells

test rules-two-tops {two top cells and none named} -body {
    run_rules [layout rules_two_tops]
} -result {2 {rules: the layout has 2 top cells (first, second), name one}}

test rules-named-top {the named one of two top cells} -body {
    set path [layout rules_two_tops]
    list [lindex [latchup [lindex [run_rules $path first] 1]] 0] \
        [lindex [latchup [lindex [run_rules $path second] 1]] 0]
} -result {4.000 25.000}

test rules-missing-top {a top cell that the layout lacks} -body {
    run_rules [layout rules_clean] nosuchcell
} -result {2 {rules: no cell nosuchcell in the layout}}

test rules-undefined-cell {a placed cell that is not defined} -body {
    run_rules [layout rules_undefined]
} -result {2 {rules: cell holder places cell nowhere, which the layout does not define}}

# layers that must be present

test rules-no-activ {metal alone} -body {
    run_rules [layout rules_metal_only]
} -match glob -result {2 {rules: Activ (1/0) is absent*}}

test rules-no-psd {N+ Activ with no pSD anywhere} -body {
    run_rules [layout rules_no_psd]
} -match glob -result {2 {rules: pSD (14/0) is absent*}}

test rules-no-metal2 {Via1 with no Metal2} -body {
    run_rules [layout rules_via_alone]
} -match glob -result {2 {rules: Metal2 (10/0) is absent although the layout holds Via1 (19/0)}}

test rules-no-nwell {a PMOS with no NWell} -body {
    run_rules [layout rules_pmos_no_well]
} -match glob -result {2 {rules: NWell (31/0) is absent*}}

test rules-slanted {a 45 degree Metal1 edge} -body {
    run_rules [layout rules_slanted]
} -match glob -result {2 {rules: non-Manhattan polygon on Metal1 in cell slanted near (5.000, 0.000)*}}

# inputs that cannot be measured

test rules-missing-file {no file} -body {
    run_rules [file join $scratch absent.gds]
} -match glob -result {2 {rules: no layout at *absent.gds}}

test rules-empty-file {a file of no bytes} -body {
    run_rules [write_bytes empty.gds ""]
} -match glob -result {2 {rules: *empty.gds is empty}}

test rules-empty-cell {a top cell with no shapes} -body {
    run_rules [layout rules_empty]
} -match glob -result {2 {rules: cell empty of * holds no shape*}}

test rules-text-file {a text case given as the layout} -body {
    run_rules [file join $cases rules_clean.lay]
} -match glob -result {2 {rules: * is not a GDS stream (no HEADER record)}}

test rules-truncated {the first half of a stream} -body {
    set data [read_bytes [layout rules_clean]]
    run_rules [write_bytes half.gds [string range $data 0 [expr {[string length $data] / 2}]]]
} -match regexp -result {^2 \{rules: \S+half\.gds (is cut short|is garbled)}

test rules-no-endlib {a stream that stops before ENDLIB} -body {
    set data [read_bytes [layout rules_clean]]
    run_rules [write_bytes no_endlib.gds [string range $data 0 end-4]]
} -match glob -result {2 {rules: *no_endlib.gds is cut short (no ENDLIB)}}

test rules-trailing {bytes after ENDLIB} -body {
    set data [read_bytes [layout rules_clean]]
    run_rules [write_bytes trailing.gds $data[string repeat x 8]]
} -match glob -result {2 {rules: *trailing.gds holds data after ENDLIB}}

test rules-odd-length {a record of odd length} -body {
    run_rules [garble [layout rules_clean] odd.gds 1 [binary format S 27]]
} -match glob -result {2 {rules: *odd.gds is garbled at byte 6 (record length 27)}}

test rules-unknown-record {a structure that starts with an unknown record} -body {
    run_rules [garble [layout rules_clean] unknown.gds 4 [binary format Scc 28 0x7f 2]]
} -match glob -result {2 {rules: *unknown.gds is garbled at byte * (record 127, data type 2)}}

# magic's own stream

# the array has 3 columns and 2 rows at 6 um, so its far N+ corner (17, 4)
# is 16 by 6 um from the tie, and the second use is turned by 90 degrees
# and mirrored, which puts its 0.2 um space at (61.1, 25)
test rules-magic {a stream that magic writes, with an array and a turned cell} -body {
    if {[auto_execok magic] eq ""} {
        error "magic is not installed"
    }
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        error "no magicrc at $rc"
    }
    set target [file join $scratch rules_magic_top.gds]
    set commands [file join $scratch magic.tcl]
    set channel [open $commands w]
    puts $channel [list cd $cases]
    puts $channel "load rules_magic_top"
    puts $channel [list gds write $target]
    puts $channel "quit -noprompt"
    close $channel
    exec magic -dnull -noconsole -rcfile $rc $commands >& [file join $scratch magic.log]
    lassign [run_rules $target] status output
    list $status [latchup $output] [format %.3f [expr {hypot(16, 6)}]] [spacing $output M1.e] [verdicts $output]
} -result {1 {17.088 17.000 4.000} 17.088 {0.200 61.100 25.000 0.22 10.000} {pass {fail (M1.e)}}}

file delete -force $scratch
cleanupTests
