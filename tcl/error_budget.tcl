#!/usr/bin/env tclsh
# usage: tclsh tcl/error_budget.tcl SAMPLES_FOLDER NOMINAL_FOLDER RUN_NAME > doc/error_budget.rst
package require Tcl 8.6

namespace eval budget {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable terms {quantisation bandgap offset divider}
    variable target 2.85
}

# the figures that the trip bench printed, one "name = number" a line
proc budget::read_figures {path} {
    if {![file isfile $path]} { error "no trip bench log $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || $value != $value} {
            error "$path: line not read: '$line'"
        }
        dict set figures $name $value
    }
    foreach term [list {*}$budget::terms error] {
        if {![dict exists $figures budget_${term}_mv]} {
            error "$path holds no budget_${term}_mv"
        }
    }
    return $figures
}

proc budget::term {figures name} {
    dict get $figures budget_${name}_mv
}

# drift of one run: what moved after the 27 C trim
proc budget::drift {figures} {
    expr {[term $figures bandgap] + [term $figures offset] + [term $figures divider]}
}

# the sample with the largest error either way; the first of equal ones
proc budget::worst {samples} {
    if {[llength $samples] == 0} { error "no samples to pick the worst from" }
    set worst {}
    foreach {name figures} $samples {
        set size [expr {abs([term $figures error])}]
        if {$worst eq {} || $size > $largest} {
            set worst $name
            set largest $size
        }
    }
    return $worst
}

# two decimals, and no minus sign on a zero
proc budget::figure {value} {
    set text [format %.2f $value]
    if {$text eq "-0.00"} { return 0.00 }
    return $text
}

proc budget::range {values} {
    return "[figure [tcl::mathfunc::min {*}$values]] to [figure [tcl::mathfunc::max {*}$values]]"
}

# one corner's table: nominal run, worst sample, and the range over samples
proc budget::corner_table {corner nominal samples} {
    variable target
    set worst [worst $samples]
    set figures [dict get $samples $worst]
    set residual [expr {[drift $figures] - [drift $nominal]}]

    set rows {}
    lappend rows [list "trim quantisation" [term $nominal quantisation] [term $figures quantisation]]
    foreach {label name} {"bandgap drift after the 27 C trim" bandgap "comparator offset drift" offset "divider" divider} {
        lappend rows [list $label [term $nominal $name] [term $nominal $name]]
    }
    lappend rows [list "mismatch residual" 0.0 $residual]
    lappend rows [list "error of the trimmed trip point" [term $nominal error] [term $figures error]]

    set ranges [dict create]
    foreach name {quantisation bandgap offset divider error} {
        set values {}
        foreach {sample sample_figures} $samples { lappend values [term $sample_figures $name] }
        dict set ranges $name [range $values]
    }
    set residuals {}
    foreach {sample sample_figures} $samples {
        lappend residuals [expr {[drift $sample_figures] - [drift $nominal]}]
    }

    set lines {}
    lappend lines $corner [string repeat - [string length $corner]] ""
    lappend lines [format "The worst of the %d samples is %s (code %d), at %.4f V." \
        [expr {[llength $samples] / 2}] [string map {_sample_ " sample "} $worst] \
        [expr {int([dict get $figures trim_code])}] [dict get $figures trimmed_v]]
    set error [expr {abs([term $figures error])}]
    lappend lines [format "It leaves %.1f mV to the 1.5%% limit and %.1f mV to the 1%% stretch row." \
        [expr {1000.0 * 0.015 * $target - $error}] [expr {1000.0 * 0.01 * $target - $error}]] ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" \
        "   * - term (mV at VDD)" "     - nominal" "     - worst sample" "     - all samples"
    foreach row $rows {name} {quantisation bandgap offset divider residual error} {
        lassign $row label nominal_value worst_value
        if {$name eq "residual"} {
            set spread [range $residuals]
        } elseif {$name in {bandgap offset divider}} {
            set spread "[dict get $ranges $name] (own terms)"
        } else {
            set spread [dict get $ranges $name]
        }
        lappend lines "   * - $label" "     - [figure $nominal_value]" \
            "     - [figure $worst_value]" "     - $spread"
    }
    lappend lines ""
    join $lines \n
}

proc budget::page {samples_folder nominal_folder run} {
    variable corners
    set sections {}
    foreach corner $corners {
        set nominal [read_figures [file join $nominal_folder $corner spec trip $corner command.log]]
        set samples {}
        foreach folder [lsort -dictionary [glob -nocomplain -type d \
                [file join $samples_folder spec trip ${corner}_sample_*]]] {
            dict set samples [file tail $folder] [read_figures [file join $folder command.log]]
        }
        if {[dict size $samples] == 0} { error "no mismatch samples of $corner in $samples_folder" }
        lappend sections [corner_table $corner $nominal $samples]
    }
    return [join [list [preamble $run] {*}$sections] \n]
}

proc budget::preamble {run} {
    return [join [list \
        "Error budget of the trimmed trip point" \
        "======================================" \
        "" \
        "This page is generated by tcl/error_budget.tcl from the trip bench's logs of $run." \
        "" \
        "The trip bench records vref and the comparator's filtered tap at the moment vdd_ok" \
        "falls, at 27 C with code 0000 and at the corner's temperature with the trim code." \
        "The trimmed trip point is then (vref + offset) / ratio, where the offset is the tap" \
        "minus vref and the ratio is the tap over VDD, and its error from 2.85 V splits into" \
        "four terms that add up exactly (tcl/trim.tcl, trim::budget)." \
        "" \
        "- Trim quantisation is the trim law's prediction for the chosen code minus 2.85 V." \
        "- Bandgap drift is the change of vref from 27 C to the corner's temperature." \
        "- Comparator offset drift is the change of the tap minus vref, which holds the" \
        "  comparator's offset and its delay on the 1 mV/us ramp." \
        "- Divider is what is left: the change of the divider's ratio with temperature and" \
        "  the departure of the real tap steps from the trim law." \
        "" \
        "The nominal column is a run without mismatch at the same corner, made by" \
        "make error-budget on the same commit. Its drift terms" \
        "are the systematic part. The mismatch residual of a sample is its own drift terms" \
        "minus the nominal ones, so the worst sample's column adds up to its error. At tt" \
        "the trip point is trimmed and judged at 27 C, so only the quantisation and the" \
        "divider's step error remain." \
        ""] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/error_budget.tcl SAMPLES_FOLDER NOMINAL_FOLDER RUN_NAME"
        exit 1
    }
    if {[catch {budget::page {*}$argv} page]} {
        puts stderr "error_budget: $page"
        exit 1
    }
    puts -nonewline $page
}
