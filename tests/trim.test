package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl trim.tcl]
source $script

proc near_match {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) < 1e-9}
}
customMatch near near_match

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    trim_test_[pid]_[clock clicks]]
file mkdir $scratch

proc input_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# exit code and output of the command form
proc run_trim {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "trim.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc fields {result} {
    list [dict get $result code] [dict get $result bits] [dict get $result clamped]
}

# the law is trip(c) = trip(0) / (1 - c / 125), with the exact inverse
# c = 125 * (1 - trip(0) / 2.85); the neighbours of c are compared on
# |trip(c) - 2.85|

# 2.91 V: c = 125 * (1 - 2.91 / 2.85) = -2.632
# trip(-3) = 2.91 / 1.024 = 2.841797 (8.2 mV low)
# trip(-2) = 2.91 / 1.016 = 2.864173 (14.2 mV high), so -3 = 1101
test trim-high {a high trip point needs a negative code} -body {
    fields [trim::code 2.91]
} -result {-3 1101 0}

test trim-high-predicted {2.91 / (1 + 3 / 125)} -body {
    dict get [trim::code 2.91] predicted
} -match near -result [expr {2.91 / 1.024}]

# 2.80 V: c = 125 * (1 - 2.80 / 2.85) = 2.193
# trip(2) = 2.80 / 0.984 = 2.845528 (4.5 mV low)
# trip(3) = 2.80 / 0.976 = 2.868852 (18.9 mV high), so +2 = 0010
test trim-low {a low trip point needs a positive code} -body {
    fields [trim::code 2.80]
} -result {2 0010 0}

# 2.7474 V: c = 125 * (1 - 2.7474 / 2.85) = 4.5 exactly
# trip(4) = 2.7474 / 0.968 = 2.838223 (11.78 mV low)
# trip(5) = 2.7474 / 0.960 = 2.861875 (11.88 mV high), so 4, where rounding c gives 5
test trim-not-linear {at a half code the lower neighbour is nearer} -body {
    fields [trim::code 2.7474]
} -result {4 0100 0}

test trim-untrimmed {2.85 V needs no trim} -body {
    fields [trim::code 2.85]
} -result {0 0000 0}

# 3.0324 V = 2.85 * (1 + 8 / 125): c = -8 exactly, trip(-8) = 3.0324 / 1.064 = 2.85
test trim-lowest-code {the end of the range at -8} -body {
    set result [trim::code 3.0324]
    list {*}[fields $result] [format %.6f [dict get $result predicted]]
} -result {-8 1000 0 2.850000}

# 2.6904 V = 2.85 * (1 - 7 / 125): c = +7 exactly, trip(7) = 2.6904 / 0.944 = 2.85
test trim-highest-code {the end of the range at +7} -body {
    set result [trim::code 2.6904]
    list {*}[fields $result] [format %.6f [dict get $result predicted]]
} -result {7 0111 0 2.850000}

# 3.10 V: c = 125 * (1 - 3.10 / 2.85) = -10.96, nearest -11, clamped to -8
# trip(-8) = 3.10 / 1.064 = 2.913534
test trim-clamp-high {a trip point too high is clamped to -8 and said} -body {
    set result [trim::code 3.10]
    list {*}[fields $result] [format %.6f [dict get $result predicted]]
} -match glob -errorOutput {*clamped to -8*} -result {-8 1000 1 2.913534}

# 2.60 V: c = 125 * (1 - 2.60 / 2.85) = 10.96, nearest 11, clamped to +7
test trim-clamp-low {a trip point too low is clamped to +7 and said} -body {
    fields [trim::code 2.60]
} -match glob -errorOutput {*clamped to 7*} -result {7 0111 1}

test trim-not-number {a trip point that is not a number} -body {
    trim::code 2.9V
} -returnCodes error -match glob -result {trip point is not a number*}

test trim-zero {a trip point of zero} -body {
    trim::code 0
} -returnCodes error -match glob -result {trip point must be positive*}

test trim-negative {a negative trip point} -body {
    trim::code -2.91
} -returnCodes error -match glob -result {trip point must be positive*}

# command form

test command-number {a number on the command line} -body {
    run_trim 2.91
} -match glob -result {0 {code = -3
bits = 1101
predicted = 2.841797*}}

test command-file {a file with the ngspice print line} -body {
    run_trim [input_file trip.txt "trip.falling_v = 2.70\ntrip.untrimmed_v = 2.80"]
} -match glob -result {0 {code = 2
bits = 0010*}}

test command-clamped {a clamped code exits 0 and says so} -body {
    run_trim 3.10
} -match glob -result {0 *clamped to -8*code = -8*}

test command-missing-file {a missing file exits 1} -body {
    run_trim [file join $scratch no_such.txt]
} -match glob -result {1 {trim: *neither a number nor a readable file}}

test command-no-line {a file without the line exits 1} -body {
    run_trim [input_file empty.txt "trip.falling_v = 2.80"]
} -match glob -result {1 {trim: *holds no line*}}

test command-garbled {a garbled value exits 1} -body {
    run_trim [input_file garbled.txt "trip.untrimmed_v = 2.8x"]
} -match glob -result {1 {trim: trip point is not a number*}}

test command-negative {a non-positive trip point exits 1} -body {
    run_trim [input_file negative.txt "trip.untrimmed_v = -2.8"]
} -match glob -result {1 {trim: trip point must be positive*}}

test command-no-argument {no argument exits 1} -body {
    run_trim
} -match glob -result {1 {usage: *}}

# error budget: untrimmed 2.90 V at 27 C takes code -2 (2.85433 V), then at
# temperature vref rises 5 mV and the offset 1 mV, and the trimmed trip point
# reads 2.86 V with the tap at 1.209 V (ratio 0.422727); with the tap at
# 1.197 V the ratio is 0.418531
proc budget_case {args} {
    set values [dict merge {untrimmed_27 2.90 vref_27 1.200 tap_27 1.203 code -2
        trimmed 2.86 vref 1.205 tap 1.209} $args]
    trim::budget {*}[dict values $values]
}

test budget-terms {each term of a known case} -body {
    set terms [budget_case]
    list [format %.3f [dict get $terms error]] [format %.3f [dict get $terms quantisation]] \
        [format %.3f [dict get $terms bandgap]] [format %.3f [dict get $terms offset]] \
        [format %.3f [dict get $terms divider]]
} -result {10.000 4.331 11.828 2.366 -8.524}

test budget-sum {the terms add up to the error} -body {
    set terms [budget_case trimmed 2.83 tap 1.195 vref 1.192]
    expr {abs([dict get $terms quantisation] + [dict get $terms bandgap] + [dict get $terms offset]
        + [dict get $terms divider] - [dict get $terms error]) < 1e-9}
} -result 1

test budget-signs {vref falling at temperature gives a negative bandgap term, a falling offset a negative offset term} -body {
    set terms [budget_case vref 1.195 tap 1.197]
    list [expr {[dict get $terms bandgap] < 0}] [format %.3f [dict get $terms offset]]
} -result {1 -2.389}

test budget-garbled {a value that is not a number} -body {
    budget_case vref 1.2x
} -returnCodes error -match glob -result {vref is not a number*}

test budget-missing {a term left out} -body {
    trim::budget 2.90 1.200 1.203 -2 2.86 1.205
} -returnCodes error -match glob -result {wrong # args*}

file delete -force $scratch
cleanupTests
