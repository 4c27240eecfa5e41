#!/usr/bin/env tclsh
# usage: tclsh tcl/trim.tcl TRIP_VOLTS | FILE
package require Tcl 8.6

namespace eval trim {
    variable target 2.85
    variable units 125.0
    variable lowest -8
    variable highest 7
}

# the divider law: each code step moves one unit of the 125 below the code-0 tap
proc trim::predict {untrimmed code} {
    variable units
    return [expr {$untrimmed / (1.0 - $code / $units)}]
}

proc trim::bits {code} {
    set word [expr {$code & 0xF}]
    return [format %d%d%d%d [expr {($word >> 3) & 1}] [expr {($word >> 2) & 1}] \
        [expr {($word >> 1) & 1}] [expr {$word & 1}]]
}

proc trim::code {untrimmed} {
    variable target
    variable units
    variable lowest
    variable highest
    if {![string is double -strict $untrimmed] || [catch {expr {double($untrimmed)}} value]
            || $value != $value || abs($value) > 1e300} {
        error "trip point is not a number: '$untrimmed'"
    }
    set untrimmed $value
    if {$untrimmed <= 0} {
        error "trip point must be positive, not $untrimmed"
    }

    # the law is not linear, so both neighbours of the exact inverse are tried
    set exact [expr {$units * (1.0 - $untrimmed / $target)}]
    set best {}
    foreach candidate [list [expr {int(floor($exact))}] [expr {int(ceil($exact))}]] {
        set error [expr {abs([predict $untrimmed $candidate] - $target)}]
        if {$best eq {} || $error < $best_error} {
            set best $candidate
            set best_error $error
        }
    }

    set clamped 0
    if {$best < $lowest || $best > $highest} {
        set code [expr {$best < $lowest ? $lowest : $highest}]
        puts stderr [format "trim: code %d (exact %.3f) is outside %d..+%d, clamped to %d" \
            $best $exact $lowest $highest $code]
        set clamped 1
    } else {
        set code $best
    }
    return [dict create code $code bits [bits $code] \
        predicted [predict $untrimmed $code] clamped $clamped]
}

# error of one trimmed trip point split into its terms, in mV at VDD.
# Each trip point comes with vref and the filtered tap at the moment vdd_ok
# fell, so trip = (vref + offset) / ratio with offset = tap - vref and
# ratio = tap / trip; the four terms add up to the error exactly.
proc trim::budget {untrimmed_27 vref_27 tap_27 code trimmed vref tap} {
    variable target
    foreach name {untrimmed_27 vref_27 tap_27 code trimmed vref tap} {
        set value [set $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$name is not a number: '$value'"
        }
    }
    if {$untrimmed_27 <= 0 || $trimmed <= 0 || $tap <= 0} {
        error "trip points and tap must be positive"
    }
    set ratio [expr {double($tap) / $trimmed}]
    set expected [predict $untrimmed_27 $code]
    set bandgap [expr {($vref - $vref_27) / $ratio}]
    set offset [expr {(($tap - $vref) - ($tap_27 - $vref_27)) / $ratio}]
    dict create \
        error [expr {1000.0 * ($trimmed - $target)}] \
        quantisation [expr {1000.0 * ($expected - $target)}] \
        bandgap [expr {1000.0 * $bandgap}] \
        offset [expr {1000.0 * $offset}] \
        divider [expr {1000.0 * ($trimmed - $expected - $bandgap - $offset)}]
}

# a number, or a file holding a line "trip.untrimmed_v = VALUE"
proc trim::read_input {argument} {
    if {[string is double -strict $argument]} {
        return $argument
    }
    if {![file isfile $argument] || ![file readable $argument]} {
        error "'$argument' is neither a number nor a readable file"
    }
    set channel [open $argument r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*trip\.untrimmed_v\s*=\s*(\S+)\s*$} $line -> value]} {
            return $value
        }
    }
    error "$argument holds no line 'trip.untrimmed_v = VALUE'"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/trim.tcl TRIP_VOLTS | FILE"
        exit 1
    }
    if {[catch {trim::code [trim::read_input [lindex $argv 0]]} result]} {
        puts stderr "trim: $result"
        exit 1
    }
    puts "code = [dict get $result code]"
    puts "bits = [dict get $result bits]"
    puts [format "predicted = %.6f" [dict get $result predicted]]
    puts "clamped = [dict get $result clamped]"
}
