#!/usr/bin/env tclsh
# usage: tclsh doc/datasheet.tcl ?-config FILE? ?-records FILE? ?-out DIR? RUN_FOLDER RUN_NAME
package require Tcl 8.6
package require csv
package require json

# bench.tcl reads PDK_ROOT as it loads, although nothing here simulates
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join [file dirname [file dirname [file normalize [info script]]]] model characterise.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator doc/datasheet.tcl
    variable layout_picture sense_core_layout.png

    # benches whose source is not told by the cells they hold
    variable sources {model model sequencer {gate netlist} flow {routed layout}}

    # these rows measure the bandgap and the bias alone, which are schematics,
    # although their decks load them with the extracted core
    variable schematic_rows {startup_bandgap startup_bias vref_drift}

    # model parameters as printed by the model bench: name, scale, unit, meaning
    variable parameters {
        trip 1 V "falling trip point at code 0000 without the comparator's offset"
        hysteresis 1e3 mV "rising minus falling trip point"
        ratio 1 {} "tap over VDD at code 0000 with vdd_ok high"
        offset 1e3 mV "comparator offset, tap minus vref where vdd_ok falls"
        gain 1 V/V "comparator gain"
        bandwidth 1e-3 kHz "comparator -3 dB frequency"
        filter_time 1e6 us "time constant of the filter ahead of the comparator"
        slew_rate 1e-9 V/ns "rst_n edge rate, 10 to 90%"
        wakeup 1e6 us "pd release to the release of rst_n"
        valid_delay 1e6 us "release of rst_n to valid"
        active_current 1e6 uA "VDD current with pd low"
        powerdown_current 1e9 nA "VDD current with pd high"
        trim_step 1 {} "tap ratio per trim code step"
    }
}

# inputs

proc datasheet::read_text {path what} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "no $what at $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# tcllib has no TOML reader, so Python's tomllib turns the file into JSON
proc datasheet::read_toml {path} {
    read_text $path configuration
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path} text]} {
        error "cannot read the configuration $path: [lindex [split [string trim $text] \n] end]"
    }
    return [json::json2dict $text]
}

# corners, rows and benches of a configuration and the files it includes
proc datasheet::configuration {path} {
    variable root
    set config [read_toml $path]
    set merged [dict create corner {} spec {} bench {}]
    if {[dict exists $config include]} {
        foreach include [dict get $config include] {
            set part [configuration [file join $root $include]]
            foreach key {corner spec bench} {
                dict set merged $key [concat [dict get $merged $key] [dict get $part $key]]
            }
        }
    }
    foreach key {corner spec bench} {
        if {[dict exists $config $key]} {
            dict set merged $key [concat [dict get $merged $key] [dict get $config $key]]
        }
    }
    if {[llength [dict get $merged corner]] == 0 || [llength [dict get $merged spec]] == 0} {
        error "the configuration $path holds no corners or no rows"
    }
    return $merged
}

proc datasheet::corner_names {config} {
    lmap corner [dict get $config corner] {dict get $corner name}
}

proc datasheet::find {items name what} {
    foreach item $items {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    error "the configuration has no $what named $name"
}

# row -> list of {corner where value unit}
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path "values.csv"]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        if {$row eq {} || $where eq {}} {
            error "$path line $number has no row or place"
        }
        if {[catch {extract::number $value "$row at $where"}]} {
            error "$path line $number: $row at $where is not a number: '$value'"
        }
        dict lappend values $row [list [lindex $where 0] $where $value $unit]
    }
    return $values
}

proc datasheet::read_report {path} {
    set text [read_text $path "report.json"]
    if {[catch {json::json2dict $text} report] || ![dict exists $report verdict]
            || ![dict exists $report checks spec items]} {
        error "$path is not a signoff report with a verdict and spec items"
    }
    set failed {}
    foreach item [dict get $report checks spec items] {
        if {[dict get $item status] ni {pass n/a}} {
            set reason [dict get $item text]
            if {[dict exists $item pending]} {
                append reason ". It stands in signoff/pending: [dict get $item pending]"
            }
            lappend failed [list [dict get $item name] $reason]
        }
    }
    return [dict create verdict [dict get $report verdict] failed $failed]
}

# corner -> list of {temp trip}, sorted by temperature
proc datasheet::read_records {path corners} {
    if {![file isfile $path]} {
        error "no model records at $path, so the plot of trip point against temperature cannot be drawn: make the records first"
    }
    set lines [split [string trim [read_text $path "model records"]] \n]
    if {[string trim [lindex $lines 0]] ne "corner,temp_c,trip_v"} {
        error "$path does not start with the header corner,temp_c,trip_v"
    }
    set records [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        lassign $fields corner temp trip
        if {[llength $fields] != 3 || $corner ni $corners
                || [catch {extract::number $temp temp; extract::number $trip trip}]} {
            error "$path line $number is not a known corner, a temperature and a trip point: '$line'"
        }
        dict lappend records $corner [list $temp $trip]
    }
    if {[dict size $records] == 0} {
        error "$path holds no records"
    }
    set sorted [dict create]
    foreach corner $corners {
        if {![dict exists $records $corner]} continue
        set points [dict get $records $corner]
        if {[llength $points] < 2} {
            error "$path holds one temperature only at $corner"
        }
        dict set sorted $corner [lsort -real -index 0 $points]
    }
    return $sorted
}

# corner -> parameters of the model bench's set
proc datasheet::read_sets {run corners} {
    set sets [dict create]
    foreach corner $corners {
        set path [file join $run spec model $corner taut_rail_$corner.model]
        if {![file isfile $path]} {
            error "no parameter set at $path"
        }
        lassign [characterise::read_set $path] name parameters
        if {$name ne "taut_rail_$corner"} {
            error "the parameter set $path is named $name, not taut_rail_$corner"
        }
        dict set sets $corner $parameters
    }
    return $sets
}

# figures

proc datasheet::figure {value unit} {
    if {$value == 0} {
        return 0
    }
    if {$unit eq "V" && abs($value) < 1e-3} {
        return "[format %.2f [expr {1e6 * $value}]] uV"
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    format [expr {$unit eq "V" ? "%.5g" : "%.4g"}] $value
}

proc datasheet::limit {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : {}}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : {}}]
    if {$low ne {} && $high ne {}} {
        return "[format %g $low] to [format %g $high]$unit"
    }
    if {$low ne {}} {
        return "at least [format %g $low]$unit"
    }
    if {$high == 0} {
        return 0
    }
    return "at most [format %g $high]$unit"
}

# min, typ and max of one corner: typ is the mean over mismatch samples, and
# figures over conditions alone give no typ
proc datasheet::summary {values sampled} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[llength $values] == 1 || $low == $high} {
        return [list {} $low {}]
    }
    if {$sampled} {
        return [list $low [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] $high]
    }
    return [list $low {} $high]
}

# the netlist behind a row, from the bench that its figure names
proc datasheet::source {config spec} {
    variable sources
    variable schematic_rows
    if {[dict get $spec name] in $schematic_rows} {
        return schematic
    }
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {[dict exists $sources $bench]} {
        return [dict get $sources $bench]
    }
    set cells {}
    set entry [find [dict get $config bench] $bench bench]
    if {[dict exists $entry cell]} {
        set cells [dict get $entry cell]
    }
    if {"sense_core" in $cells} {
        return "extracted core"
    }
    if {[llength $cells] > 0} {
        return schematic
    }
    error "bench $bench holds no cells, so the source of [dict get $spec name] is unknown"
}

proc datasheet::row_corners {config spec} {
    expr {[dict exists $spec corners] ? [dict get $spec corners] : [corner_names $config]}
}

# row -> corner -> {min typ max}
proc datasheet::characteristics {config values} {
    set table [dict create]
    foreach spec [dict get $config spec] {
        set name [dict get $spec name]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        if {![dict exists $values $name]} {
            error "values.csv holds no figure of row $name"
        }
        foreach corner [row_corners $config $spec] {
            set figures {}
            foreach entry [dict get $values $name] {
                lassign $entry place where value printed
                if {$place ne $corner} continue
                if {$printed ne $unit} {
                    error "values.csv gives $name at $where in '$printed', the row's unit is '$unit'"
                }
                lappend figures $value
            }
            if {[llength $figures] == 0} {
                error "values.csv holds no figure of row $name at $corner"
            }
            dict set table $name $corner [summary $figures [dict exists $spec samples]]
        }
    }
    return $table
}

proc datasheet::trim_corner {config} {
    foreach corner [dict get $config corner] {
        if {[dict get $corner temp] == 27} {
            return [dict get $corner name]
        }
    }
    error "the configuration has no corner at 27 C, where the trim is chosen"
}

# the sample at the 27 C corner whose untrimmed trip point lies furthest from
# the target, so that the example needs a code other than 0000
proc datasheet::trim_example {config values} {
    set corner [trim_corner $config]
    foreach name {trip_untrimmed trip_trimmed} {
        if {![dict exists $values $name]} {
            error "values.csv holds no figure of row $name"
        }
    }
    set worst {}
    foreach entry [dict get $values trip_untrimmed] {
        lassign $entry place where value
        if {$place ne $corner} continue
        set distance [expr {abs($value - $trim::target)}]
        if {$worst eq {} || $distance > $worst_distance} {
            set worst [list $where $value]
            set worst_distance $distance
        }
    }
    if {$worst eq {}} {
        error "values.csv holds no untrimmed trip point at $corner"
    }
    lassign $worst where untrimmed
    set untrimmed [format %.6g $untrimmed]
    set trimmed {}
    foreach entry [dict get $values trip_trimmed] {
        if {[lindex $entry 1] eq $where} {
            set trimmed [lindex $entry 2]
        }
    }
    if {$trimmed eq {}} {
        error "values.csv holds no trimmed trip point at $where"
    }

    # the script itself, so that the page shows exactly what it prints
    variable root
    if {[catch {exec [info nameofexecutable] [file join $root tcl trim.tcl] $untrimmed 2>@1} output]} {
        error "tcl/trim.tcl $untrimmed failed: $output"
    }
    set result [trim::code $untrimmed]
    dict create where $where untrimmed $untrimmed trimmed $trimmed output $output \
        code [dict get $result code] bits [dict get $result bits] predicted [dict get $result predicted]
}

# code steps, and the largest quantisation error over the codes' reach: where
# the target lies midway between the trip points of codes c and c + 1, with
# r their ratio, the error is target * (r - 1) / (r + 1)
proc datasheet::trim_law {} {
    set steps {}
    set worst 0.0
    for {set code $trim::lowest} {$code < $trim::highest} {incr code} {
        set ratio [expr {[trim::predict 1.0 [expr {$code + 1}]] / [trim::predict 1.0 $code]}]
        lappend steps [expr {100.0 * ($ratio - 1.0)}]
        set worst [expr {max($worst, $trim::target * ($ratio - 1.0) / ($ratio + 1.0))}]
    }
    dict create step_low [tcl::mathfunc::min {*}$steps] step_high [tcl::mathfunc::max {*}$steps] \
        reach_low [expr {$trim::target / [trim::predict 1.0 $trim::highest]}] \
        reach_high [expr {$trim::target / [trim::predict 1.0 $trim::lowest]}] \
        worst [expr {1e3 * $worst}]
}

# plots

proc datasheet::gnuplot {folder name script} {
    set path [file join $folder $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo noenhanced size 640,400 font 'DejaVu Sans,10'"
    puts $channel "set output '[file join $folder $name.png]'"
    puts $channel $script
    close $channel
    set command [expr {[info exists ::env(GNUPLOT)] ? $::env(GNUPLOT) : "gnuplot"}]
    if {[catch {exec {*}$command $path} output]} {
        error "gnuplot failed on $name: $output"
    }
    set png [file join $folder $name.png]
    if {![file isfile $png] || [file size $png] < 100} {
        error "gnuplot wrote no picture for $name"
    }
    set channel [open $png rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        error "gnuplot's $name.png is not a PNG file"
    }
    return $png
}

proc datasheet::write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# corners of one process sweep the same temperatures, so equal curves are
# drawn once under both names
proc datasheet::curves {records} {
    set curves [dict create]
    dict for {corner points} $records {
        set title $corner
        dict for {other same} $curves {
            if {$same eq $points} {
                dict unset curves $other
                set title "$other, $corner"
                break
            }
        }
        dict set curves $title $points
    }
    return $curves
}

proc datasheet::plot_temperature {folder records} {
    set colours {#1f4e9a #b03020 #c08000 #208020 #7030a0 #505050}

    set curves [curves $records]
    set lines {}
    set plots {}
    set index 0
    dict for {corner points} $curves {
        foreach point $points {
            lappend lines [join $point " "]
        }
        lappend lines {} {}
        lappend plots "'$folder/temperature.dat' index $index using 1:2 with linespoints pointtype 7 pointsize 0.8 linecolor rgb '[lindex $colours [expr {$index % [llength $colours]}]]' title '$corner'"
        incr index
    }
    write_data [file join $folder temperature.dat] $lines
    gnuplot $folder datasheet_trip_temperature [join [list \
        "set xlabel 'junction temperature (C)'" \
        "set ylabel 'falling trip point at code 0000 (V)'" \
        "set xrange \[-45:130\]" "set xtics -40,20" \
        "set grid" "set key bottom left box opaque" \
        "set format y '%.3f'" \
        "plot [join $plots {, }]"] \n]
}

proc datasheet::plot_trim {folder nominal lowest highest low_limit high_limit} {
    set lines {}
    foreach untrimmed [list $nominal $lowest $highest] {
        for {set code $trim::lowest} {$code <= $trim::highest} {incr code} {
            lappend lines "[trim::predict $untrimmed $code] $code"
        }
        lappend lines {} {}
    }
    write_data [file join $folder trim.dat] $lines
    gnuplot $folder datasheet_trim [join [list \
        "set xlabel 'falling trip point (V)'" \
        "set ylabel 'trim code'" \
        "set yrange \[$trim::lowest - 0.5:$trim::highest + 0.5\]" \
        "set ytics 1" "set grid" "set key bottom right box opaque" \
        "set object 1 rect from $low_limit, graph 0 to $high_limit, graph 1 fillcolor rgb '#d8ecd8' fillstyle solid noborder behind" \
        "set arrow 1 from $trim::target, graph 0 to $trim::target, graph 1 nohead dashtype 2 linecolor rgb '#208020'" \
        [format "plot '%s' index 0 using 1:2 with linespoints pointtype 7 linecolor rgb '#1f4e9a' title 'nominal, %.4f V at 0000', '%s' index 1 using 1:2 with linespoints pointtype 6 dashtype 2 linecolor rgb '#b03020' title 'lowest measured, %.4f V', '%s' index 2 using 1:2 with linespoints pointtype 6 dashtype 2 linecolor rgb '#c08000' title 'highest measured, %.4f V'" \
            $folder/trim.dat $nominal $folder/trim.dat $lowest $folder/trim.dat $highest]] \n]
}

# the first wake-up from power-down in the cycle bench's raw, from 0 s to
# 15 us after valid rises
proc datasheet::plot_wakeup {folder path} {
    if {![file isfile $path]} {
        error "no raw file of the cycle bench at $path, which the wake-up plot needs"
    }
    set raw [extract::read_raw $path]
    set time [extract::vector $raw time]
    foreach name {vdd pd rst_n valid} {
        set $name [extract::vector $raw v($name)]
    }
    set half [expr {[tcl::mathfunc::max {*}$vdd] / 2.0}]
    set releases [extract::crossings $time $pd $half fall]
    if {[llength $releases] == 0} {
        error "$path holds no release of pd"
    }
    set release [lindex $releases 0]
    set flags {}
    foreach flag [extract::crossings $time $valid [expr {[tcl::mathfunc::max {*}$valid] / 2.0}] rise] {
        if {$flag > $release} {
            lappend flags $flag
        }
    }
    if {[llength $flags] == 0} {
        error "$path holds no rise of valid after the release of pd"
    }
    set end [expr {[lindex $flags 0] + 15e-6}]

    # points closer than 0.2 us that change no trace by 20 mV are dropped
    set lines {}
    set last {}
    foreach t $time a $vdd b $pd c $rst_n d $valid {
        if {$t > $end} break
        set point [list $t $a $b $c $d]
        if {$last ne {} && $t - [lindex $last 0] < 0.2e-6} {
            set moved 0
            foreach now [lrange $point 1 end] before [lrange $last 1 end] {
                if {abs($now - $before) > 0.02} { set moved 1 }
            }
            if {!$moved} continue
        }
        lappend lines [format "%.6g %.5g %.5g %.5g %.5g" [expr {1e6 * $t}] $a $b $c $d]
        set last $point
    }
    write_data [file join $folder wakeup.dat] $lines
    set data $folder/wakeup.dat
    gnuplot $folder datasheet_wakeup [join [list \
        "set multiplot layout 2,1" \
        "set xrange \[0:[expr {1e6 * $end}]\]" "set grid" "set key outside right" \
        "set lmargin 9" "set rmargin 14" \
        "set ylabel 'VDD domain (V)'" "set yrange \[-0.2:3.8\]" "set format x ''" "set tmargin 1" "set bmargin 0.5" \
        "plot '$data' using 1:2 with lines linewidth 2 linecolor rgb '#1f4e9a' title 'VDD', '$data' using 1:3 with lines linecolor rgb '#b03020' title 'pd'" \
        "set ylabel 'core domain (V)'" "set yrange \[-0.1:1.4\]" "set format x '%g'" "set xlabel 'time (us)'" "set tmargin 0.5" "set bmargin 3.5" \
        "plot '$data' using 1:4 with lines linewidth 2 linecolor rgb '#208020' title 'rst_n', '$data' using 1:5 with lines linecolor rgb '#c08000' title 'valid'" \
        "unset multiplot"] \n]
}

# page

proc datasheet::table {headers rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $headers] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright [expr {$first ? "   * - $cell" : "     - $cell"}]]
            set first 0
        }
    }
    return [join $lines \n]
}

proc datasheet::intro {} {
    return {taut-rail monitors the 3.3 V rail of an automotive LIN transceiver in IHP
SG13G2 and holds the 1.2 V core in reset while the rail is too low, while its
own reference is not ready, and during power-down. Its falling trip point is
2.85 V after a one-temperature trim, and a valid flag follows the release of
reset by seven clock cycles.}
}

proc datasheet::pins {} {
    table {pin domain direction function} {
        {vdd supply in {monitored rail, 3.0 to 3.6 V in operation, supplies every analog block}}
        {vss ground in {common ground}}
        {vcore supply in {1.2 V core rail, supplies the output buffer and the sequencer}}
        {pd vdd in {power-down, active high}}
        {trim[3:0] vdd in {static trim code, two's complement, 0000 is the untrimmed point}}
        {clk vcore in {1 MHz clock for the sequencer}}
        {rst_n vcore out {reset, active low}}
        {valid vcore out {valid flag, active high}}
    }
}

proc datasheet::operation {run_name corner} {
    return [string map [list @RUN@ $run_name @CORNER@ $corner] {A resistor divider of 297 rhigh units scales VDD onto the tap vtap, which the
comparator holds against the bandgap's 1.2 V reference. While VDD is above
the falling trip point, vdd_ok is high, the level shifter's hv NMOS stack
pulls its node low and rst_n is high. When VDD falls below the trip point,
vdd_ok falls, rst_n falls, and the sequencer clears valid at once. While
vdd_ok is low, the four units at the bottom of the string are shorted, so VDD
must rise by the hysteresis before reset is released again.

The comparator holds vdd_ok low until the bandgap asserts ready, and ready
waits until vref is in regulation and settled. rst_n is therefore low whenever
the supply is absent or starved. The level shifter takes ready through two hv
inverters whose threshold lies at 0.59 to 0.68 of VDD over the corners, so
rst_n is released only once ready is well above half of VDD. A power-on clear
on vcore holds rst_n low while the core rail rises. After rst_n rises, the
sequencer synchronises the release over two clock edges and counts five more
before valid rises.

.. image:: datasheet_wakeup.png

The plot shows the whole circuit at @CORNER@ in the cycle bench of @RUN@: power-up
on a 20 us ramp, a brown-out to 2.7 V, power-down and the wake-up after pd
is released.

A fast brown-out can leave vdd_ok and ready reading high at a VDD too low for
their own logic, and both rise with VDD when it returns. A third hv NMOS at
the foot of the stack is therefore gated by a chain of two hv PMOS diodes
from VDD. The chain keeps the stack off below 1.4 to 2.3 V of VDD over the
corners (a DC sweep, doc/failures/brownout-release.rst), which is above the
supply at which the bandgap's headroom check clears ready. The chain holds no
state, so brown-outs of any depth and length find reset asserted on the
return.

pd high opens the divider at its VDD end, clamps the tap to vss, switches off
the bias generator and the bandgap, and forces vdd_ok and ready low. Only
leakage remains. After pd falls the tap rises from 0 V, so the comparator can
only pass its rising threshold.}]
}

proc datasheet::trim_section {example law run_name low_limit high_limit} {
    set text [format {The trim code is chosen once, at 27 C, from the falling trip point measured
with code 0000:

1. Set trim[3:0] to 0000, power up, and ramp VDD down at 1 mV/us or slower
   through the trip point. Record VDD where rst_n falls through half of vcore.
   This is trip(0).
2. Run ``tclsh tcl/trim.tcl TRIP`` with that value. The script inverts the
   divider's law, trip(c) = trip(0) / (1 - c / 125) with c the code as a
   signed number from -8 to 7, and prints the code whose predicted trip point
   lies nearest to 2.85 V, its bits, the predicted trip point and whether the
   code was clamped. A trip(0) outside %.4f to %.4f V needs a code beyond
   the range, and the script then clamps to the nearer end and says so.
3. Program the printed bits on trim[3:0].

One code step moves the trip point by %.2f%% to %.2f%% (one divider unit out of
the %d to %d below the tap), so the quantisation error is at most %.1f mV.
The trip bench chooses its code per mismatch sample by the same script.} \
        [dict get $law reach_low] [dict get $law reach_high] \
        [dict get $law step_low] [dict get $law step_high] \
        [expr {int($trim::units) - $trim::highest}] [expr {int($trim::units) - $trim::lowest}] \
        [dict get $law worst]]

    append text \n\n "Example\n~~~~~~~\n\n"
    append text [format {In %s of %s, at 27 C, the untrimmed falling trip point read %s V.
The script is run with that value:

.. code-block:: text

   $ tclsh tcl/trim.tcl %s
   %s

Code %d is programmed as trim[3:0] = %s. The script predicts %.4f V, and
the trimmed falling trip point of the same sample read %s V, %s the
specification's %s to %s V.} \
        [dict get $example where] $run_name [dict get $example untrimmed] \
        [dict get $example untrimmed] [join [split [dict get $example output] \n] "\n   "] \
        [dict get $example code] [dict get $example bits] [dict get $example predicted] \
        [dict get $example trimmed] \
        [expr {[dict get $example trimmed] >= $low_limit && [dict get $example trimmed] <= $high_limit ? "within" : "outside"}] \
        [format %g $low_limit] [format %g $high_limit]]

    append text \n\n ".. image:: datasheet_trim.png\n\n"
    append text {The plot gives the code against the trip point that it sets, by the law
above, for the nominal die and for the lowest and highest untrimmed trip
points measured over every corner and mismatch sample of the run. The band is
the trimmed trip point's limit, and the dashed line the 2.85 V target. The
nominal trip(0) is the model's prediction from the parameter set of the 27 C
corner.}
    return $text
}

proc datasheet::corners_table {config} {
    set rows {}
    foreach corner [dict get $config corner] {
        set passives typical
        if {[dict exists $corner res]} {
            set passives "res [dict get $corner res], cap [dict get $corner cap], hbt [dict get $corner hbt]"
        }
        set vcore {}
        if {[dict exists $corner params vcore]} {
            set vcore [dict get $corner params vcore]
        }
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $vcore $passives]
    }
    table {corner process {VDD (V)} {temperature (C)} {vcore (V)} {passives and HBT}} $rows
}

proc datasheet::rows_table {config} {
    set rows {}
    set all [corner_names $config]
    foreach spec [dict get $config spec] {
        set corners [row_corners $config $spec]
        set where [expr {$corners eq $all ? "all" : [join $corners {, }]}]
        if {[dict exists $spec samples]} {
            append where ", [dict get $spec samples] samples"
        }
        set name [dict get $spec name]
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            append name " (stretch)"
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        lappend rows [list $name $about [limit $spec] [source $config $spec] $where]
    }
    table {row description limit source corners} $rows
}

proc datasheet::corner_table {config table corner} {
    set rows {}
    foreach spec [dict get $config spec] {
        set name [dict get $spec name]
        if {$corner ni [row_corners $config $spec]} continue
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set cells [lmap value [dict get $table $name $corner] {
            expr {$value eq {} ? {} : [figure $value $unit]}
        }]
        lassign $cells low typical high
        if {$typical eq {} && $low eq $high} {
            set cells [list {} $low {}]
        }
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            append name " (stretch)"
        }
        lappend rows [list $name {*}$cells [limit $spec] $unit [source $config $spec]]
    }
    table {row min typ max limit unit source} $rows
}

proc datasheet::characteristics_section {config table report run_name} {
    set text [format {The figures below are read from spec/values.csv of %s.
The run ended SIGNOFF %s. The source column gives the netlist behind each
figure:

- extracted core: the benches that hold sense_core simulate its netlist
  extracted from the layout, with the bandgap, the bias generator and the
  level shifter as schematics.
- schematic: the figure measures blocks that are schematics alone, the
  bandgap and the bias generator or the level shifter.
- model: the behavioural model, with its parameters characterised at the
  same corner, against the extracted core.
- gate netlist: the synthesised sequencer with the kit's cells in Icarus
  Verilog.
- routed layout: the sequencer through the kit's OpenROAD flow, which times
  it at its own slow and fast corners.

Where a corner holds several figures, min and max are the extremes. Over
mismatch samples typ is their mean, and a figure taken once stands under typ.} \
        $run_name [dict get $report verdict]]

    if {[llength [dict get $report failed]] > 0} {
        append text "\n\nThe run did not meet these rows:\n"
        foreach item [dict get $report failed] {
            lassign $item name reason
            append text "\n- $name: $reason"
        }
    }

    append text "\n\nCorners\n~~~~~~~\n\n" [corners_table $config]
    append text "\n\nRows\n~~~~\n\n" [rows_table $config]
    foreach corner [dict get $config corner] {
        set name [dict get $corner name]
        set heading [format "%s, %s process, %s V, %s C" $name [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp]]
        append text "\n\n" $heading \n [string repeat ~ [string length $heading]] "\n\n"
        append text [corner_table $config $table $name]
    }
    return $text
}

proc datasheet::model_section {config sets records run_name} {
    variable parameters
    set corners [corner_names $config]
    set rows {}
    foreach {name scale unit meaning} $parameters {
        set cells [list $name $unit]
        foreach corner $corners {
            lappend cells [figure [expr {$scale * [dict get $sets $corner $name]}] $unit]
        }
        lappend rows [lappend cells $meaning]
    }
    set text [format {The behavioural model (model/taut_rail.va) takes one parameter set per
corner, characterised from the transistor blocks by the model bench of %s.
The sets below are the files taut_rail_CORNER.model of that run.} $run_name]
    append text \n\n [table [concat parameter unit $corners meaning] $rows]
    append text "\n\n.. image:: datasheet_trip_temperature.png\n\n"
    append text [format {The plot gives the model's falling trip point at code 0000 from -40 to
125 C, with a parameter set characterised at each temperature. It is taken
from build/model_records/trip_temperature.csv (doc/model_records.rst), which
holds the corners %s.} [join [dict keys $records] {, }]]
    if {[dict size [curves $records]] < [dict size $records]} {
        append text { The cold and hot corners of one process sweep the same
temperatures at the same supply, so their curves coincide and are drawn once.}
    }
    return $text
}

proc datasheet::page {sections run_name} {
    variable generator
    set lines [list \
        ".. Generated by $generator from $run_name." \
        "   Do not edit this file by hand: edit the generator and run it again." \
        "" "taut-rail datasheet" "===================" "" [intro]]
    foreach {heading body} $sections {
        lappend lines "" $heading [string repeat - [string length $heading]] "" $body
    }
    return "[reflow [join $lines \n]]\n"
}

# plain paragraphs and list items are filled again to the width, since run
# names and figures of any length are set into them
proc datasheet::reflow {text {width 78}} {
    set paragraphs {}
    foreach paragraph [split [string map [list \n\n \x01] $text] \x01] {
        set lines [split $paragraph \n]
        if {[regexp -line {^(\s|\.\.|[=~-]+$)} $paragraph] && ![regexp {^(- |\d+\. )} $paragraph]} {
            lappend paragraphs $paragraph
            continue
        }
        set items {}
        foreach line $lines {
            if {[regexp {^(- |\d+\. )(.*)$} $line -> marker rest]} {
                lappend items [list $marker $rest]
            } elseif {$items eq {}} {
                lappend items [list {} $line]
            } else {
                lset items end 1 "[lindex $items end 1] [string trim $line]"
            }
        }
        set filled {}
        foreach item $items {
            lassign $item marker words
            lappend filled [fill $words $marker [string repeat " " [string length $marker]] $width]
        }
        lappend paragraphs [join $filled \n]
    }
    join $paragraphs \n\n
}

proc datasheet::fill {words first rest width} {
    set lines {}
    set line $first
    set empty 1
    foreach word [regexp -all -inline {\S+} $words] {
        if {!$empty && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "$rest$word"
        } elseif {$empty} {
            append line $word
        } else {
            append line " $word"
        }
        set empty 0
    }
    lappend lines $line
    join $lines \n
}

# main

proc datasheet::generate {run run_name config_path records_path out} {
    variable layout_picture
    foreach path [list $run [file join $run spec]] {
        if {![file isdirectory $path]} {
            error "no run folder at $path"
        }
    }
    if {![file isdirectory $out]} {
        error "no output folder at $out"
    }
    if {![file isfile [file join $out $layout_picture]]} {
        error "no layout picture at [file join $out $layout_picture]: run make layout"
    }

    set config [configuration $config_path]
    set corners [corner_names $config]
    set values [read_values [file join $run spec values.csv]]
    set report [read_report [file join $run report.json]]
    set table [characteristics $config $values]
    set sets [read_sets $run $corners]
    set records [read_records $records_path $corners]
    set example [trim_example $config $values]
    set law [trim_law]

    set trimmed [find [dict get $config spec] trip_trimmed row]
    set untrimmed [lmap entry [dict get $values trip_untrimmed] {lindex $entry 2}]
    set nominal_corner [trim_corner $config]
    set nominal [characterise::predicted_trip [dict get $sets $nominal_corner]]

    # plots go to a scratch folder first, so that a failure leaves doc/ as it was
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        datasheet_[pid]_[clock clicks]]
    file mkdir $scratch
    try {
        set pictures [list \
            [plot_temperature $scratch $records] \
            [plot_trim $scratch $nominal [tcl::mathfunc::min {*}$untrimmed] \
                [tcl::mathfunc::max {*}$untrimmed] [dict get $trimmed min] [dict get $trimmed max]] \
            [plot_wakeup $scratch [file join $run spec cycle $nominal_corner cycle.raw]]]

        set text [page [list \
            Pins [pins] \
            Operation [operation $run_name $nominal_corner] \
            "Trim procedure" [trim_section $example $law $run_name [dict get $trimmed min] [dict get $trimmed max]] \
            "Electrical characteristics" [characteristics_section $config $table $report $run_name] \
            "Behavioural model" [model_section $config $sets $records $run_name] \
            Layout [format {The core sense_core, the comparator with its trim divider, is drawn in Magic
and every bench that holds it simulates its extraction. Its floorplan and
checks are described in doc/core_layout.rst.

.. image:: %s} $layout_picture]] \
            $run_name]

        set written {}
        foreach picture $pictures {
            file copy -force $picture [file join $out [file tail $picture]]
            lappend written [file join $out [file tail $picture]]
        }
        set channel [open [file join $out datasheet.rst] w]
        puts -nonewline $channel $text
        close $channel
        lappend written [file join $out datasheet.rst]
    } finally {
        file delete -force $scratch
    }
    return $written
}

proc datasheet::main {arguments} {
    variable root
    set config [file join $root signoff taut_rail.toml]
    set records [file join $root build model_records trip_temperature.csv]
    set out [file join $root doc]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -config { set config $value }
            -records { set records $value }
            -out { set out $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $arguments] != 2} {
        error "usage: tclsh doc/datasheet.tcl ?-config FILE? ?-records FILE? ?-out DIR? RUN_FOLDER RUN_NAME"
    }
    lassign $arguments run run_name
    generate $run $run_name $config $records $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} result]} {
        puts stderr "datasheet: $result"
        exit 1
    }
    foreach path $result {
        puts "wrote $path"
    }
}
