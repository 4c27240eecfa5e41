# records too long for transistors, run on the behavioural model with
# parameter sets characterised from the blocks at each temperature

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval records {
    variable temperatures {-40 0 27 85 125}

    # supply ramp of the long record (s)
    variable ramp_time 10e-3
    variable hold_time 1e-3
    variable rest_time 0.5e-3

    # 100 ns steps read the trip points within 0.03 mV and the delays within
    # 0.1 us of 50 ns steps at tt; 1 us steps read the assertion 0.4 us early
    variable ramp_step 100e-9
    variable csv_points 4000
}

proc records::label {temp} {
    return [string map {- m} [format %g $temp]]c
}

proc records::write_csv {path header rows} {
    set file [open $path w]
    puts $file $header
    foreach row $rows { puts $file [join $row ,] }
    close $file
    return $path
}

# the model deck: the same loads and ties as the model bench
proc records::model_body {parameter_set model vcore supply_line} {
    join [list \
        ".include \"$parameter_set\"" \
        "rsupply supply vdd 2" \
        "vground vss 0 0" \
        "ndut vdd vss vcore pd trim3 trim2 trim1 trim0 clk rst_n valid $model" \
        "cload_rst_n rst_n vss 46f" \
        "cload_valid valid vss 10f" \
        [bench::trim_ties 0] \
        "vpd pd_source 0 0" "rpd pd_source pd 1k" "vvcore vcore 0 $vcore" "vclk clk 0 0" \
        $supply_line] \n
}

# characterisation at one temperature

proc records::parameter_set {corner temp count} {
    set at [dict replace $corner temp $temp]
    set label [label $temp]
    set reference [characterise::reference $at reference_$label]
    set core [characterise::core $at [dict get $reference vref] core_$label]
    set shifter [characterise::shifter $at shifter_$label]
    set model taut_rail_[dict get $corner name]_$label
    characterise::write_set [file join [dict get $corner dir] $model.model] $model \
        [characterise::parameters $reference $core $shifter $count]
}

# slow ramp around the trip points that the set predicts: 5 mV/us down to a
# rest above the rising one, then 1 mV/us through a window of 80 mV around
# the falling trip point, and the same back up around the rising one
proc records::slow_ramp {vdd falling rising} {
    set half 0.04
    set rest [expr {max($falling, $rising) + $half + 0.075}]
    set points [list 0 0.0 10e-6 $vdd 40e-6 $vdd]
    set at [expr {40e-6 + max(1e-6, ($vdd - $rest) / 5e3)}]
    lappend points $at $rest [set at [expr {$at + 10e-6}]] $rest
    lappend points [set at [expr {$at + 10e-6}]] [expr {$falling + $half}]
    set fall_start $at
    lappend points [set at [expr {$at + 2 * $half / 1e3}]] [expr {$falling - $half}]
    set rise_start $at
    lappend points [set at [expr {$at + 5e-6}]] [expr {$rising - $half}]
    lappend points [set at [expr {$at + 2 * $half / 1e3}]] [expr {$rising + $half}]
    dict create points $points fall_start $fall_start rise_start $rise_start end $at
}

proc records::slow_trips {corner temp parameter_set osdi header} {
    lassign [characterise::read_set $parameter_set] model parameters
    set falling [characterise::predicted_trip $parameters]
    set rising [expr {$falling + [dict get $parameters hysteresis]}]
    set ramp [slow_ramp [dict get $corner vdd] $falling $rising]
    set vcore [dict get $corner vcore]
    set dir [dict get $corner dir]
    set name model_[label $temp]
    set body [model_body $parameter_set $model $vcore [bench::pwl vsupply supply 0 [dict get $ramp points]]]
    bench::run [dict replace $corner header $header] $name $temp $body [join [list \
        "pre_osdi $osdi" "cd $dir" "save v(vdd) v(rst_n)" \
        "tran 50n [format %.6g [dict get $ramp end]] 0 50n" "write $name.raw"] \n]

    set raw [extract::read_raw [file join $dir $name.raw]]
    set start [dict get $ramp fall_start]
    characterise::check_level $raw v(rst_n) $start [expr {0.9 * $vcore}] 100 "the model did not release rst_n after power-up"
    set half_core [expr {0.5 * $vcore}]
    set fall [extract::trip $raw v(vdd) v(rst_n) $half_core fall $start]
    set rise [extract::trip $raw v(vdd) v(rst_n) $half_core rise [dict get $ramp rise_start]]
    dict create fall $fall rise $rise predicted $falling
}

# the long ramp

proc records::long_ramp {vdd} {
    variable ramp_time
    variable hold_time
    variable rest_time
    set top [expr {$ramp_time + $hold_time}]
    set bottom [expr {$top + $ramp_time}]
    list 0 0.0 $ramp_time $vdd $top $vdd $bottom 0.0 [expr {$bottom + $rest_time}] 0.0
}

# points on an even grid, plus every raw point on an edge of rst_n, so that
# a plot still shows each edge where it is
proc records::decimate {time supply reset count edge} {
    extract::pair $time $supply
    extract::pair $time $reset
    set first [lindex $time 0]
    set span [expr {[lindex $time end] - $first}]
    set last [expr {[llength $time] - 2}]
    set rows {}
    set index 0
    for {set k 0} {$k <= $count} {incr k} {
        set at [expr {$first + $span * $k / double($count)}]
        while {$index < $last && [lindex $time $index+1] < $at} { incr index }
        set t0 [lindex $time $index]
        set t1 [lindex $time $index+1]
        set share [expr {$t1 > $t0 ? min(1.0, max(0.0, ($at - $t0) / ($t1 - $t0))) : 0.0}]
        set row [list $at]
        foreach vector [list $supply $reset] {
            set y0 [lindex $vector $index]
            lappend row [expr {$y0 + $share * ([lindex $vector $index+1] - $y0)}]
        }
        lappend rows $row
    }
    for {set index 0} {$index <= $last} {incr index} {
        if {abs([lindex $reset $index+1] - [lindex $reset $index]) > $edge} {
            foreach point [list $index [expr {$index + 1}]] {
                lappend rows [list [lindex $time $point] [lindex $supply $point] [lindex $reset $point]]
            }
        }
    }
    set formatted {}
    foreach row [lsort -real -index 0 -unique $rows] {
        lassign $row at volts reset_volts
        lappend formatted [list [format %.9g $at] [format %.6g $volts] [format %.6g $reset_volts]]
    }
    return $formatted
}

# rising and falling trip points seen on rst_n, the delays from the set's
# own trip points, and every release beyond the first as a spurious pulse
proc records::ramp_figures {raw vcore falling rising} {
    set time [extract::vector $raw time]
    set supply [extract::vector $raw v(vdd)]
    set reset [extract::vector $raw v(rst_n)]
    set half_core [expr {0.5 * $vcore}]
    set releases [extract::crossings $time $reset $half_core rise]
    set asserts [extract::crossings $time $reset $half_core fall]
    if {[llength $releases] == 0} { error "rst_n is never released on the long ramp" }
    if {[llength $asserts] != [llength $releases]} {
        error "rst_n is released [llength $releases] times and asserted [llength $asserts] times"
    }
    set released [lindex $releases 0]
    set asserted [lindex $asserts end]
    set up [characterise::crossing_after $time $supply $rising rise 0]
    set down [characterise::crossing_after $time $supply $falling fall $up]

    # highest rst_n below the rising trip point on the way up, and 20 us
    # after the assertion on the way down, since the comparator's pole leaves
    # rst_n near 0.1 V for a microsecond after its edge
    set peak 0.0
    foreach at $time value $reset {
        if {($at < $up || $at > $asserted + 20e-6) && $value > $peak} { set peak $value }
    }
    dict create \
        rising_trip [extract::value_at $time $supply $released] \
        falling_trip [extract::value_at $time $supply $asserted] \
        release_delay [expr {$released - $up}] \
        assert_delay [expr {$asserted - $down}] \
        spurious_pulses [expr {[llength $releases] - 1}] \
        low_peak $peak \
        points [llength $time]
}

proc records::long_record {corner parameter_set osdi header} {
    variable ramp_step
    variable csv_points
    lassign [characterise::read_set $parameter_set] model parameters
    set falling [characterise::predicted_trip $parameters]
    set rising [expr {$falling + [dict get $parameters hysteresis]}]
    set vcore [dict get $corner vcore]
    set dir [dict get $corner dir]
    set temp [dict get $corner temp]
    set ramp [long_ramp [dict get $corner vdd]]
    set body [model_body $parameter_set $model $vcore [bench::pwl vsupply supply 0 $ramp]]

    set before [characterise::cpu_seconds]
    bench::run [dict replace $corner header $header] long_ramp $temp $body [join [list \
        "pre_osdi $osdi" "cd $dir" "save v(vdd) v(rst_n)" \
        "tran $ramp_step [format %.6g [lindex $ramp end-1]] 0 $ramp_step" "write long_ramp.raw"] \n]
    set cpu [expr {[characterise::cpu_seconds] - $before}]

    set raw [extract::read_raw [file join $dir long_ramp.raw]]
    set figures [ramp_figures $raw $vcore $falling $rising]
    set rows [decimate [extract::vector $raw time] [extract::vector $raw v(vdd)] \
        [extract::vector $raw v(rst_n)] $csv_points [expr {0.02 * $vcore}]]
    write_csv [file join $dir ramp_[dict get $corner name].csv] time_s,vdd_v,rst_n_v $rows
    dict set figures cpu $cpu
    return $figures
}

# one corner, as a command bench of signoff

proc records::corner {} {
    variable temperatures
    set corner [bench::corner]
    set dir [dict get $corner dir]
    set name [dict get $corner name]
    set osdi [file join $bench::root build model taut_rail.osdi]
    if {![file isfile $osdi]} { error "no compiled model at $osdi: run make model" }
    set count [characterise::sequencer_count [file join $bench::root rtl wakeup_sequencer.sv]]
    set header [file join $dir model_header.spice]
    set file [open $header w]
    puts $file "* the model needs no kit models\n.temp [dict get $corner temp]"
    close $file

    # the corner's own temperature is always among them, for the long ramp
    set temps [lsort -real -unique [concat $temperatures [dict get $corner temp]]]
    set sets [dict create]
    set trips [dict create]
    set before [characterise::cpu_seconds]
    foreach temp $temps {
        dict set sets $temp [parameter_set $corner $temp $count]
    }
    set characterisation_cpu [expr {[characterise::cpu_seconds] - $before}]
    foreach temp $temps {
        dict set trips $temp [slow_trips $corner $temp [dict get $sets $temp] $osdi $header]
    }

    set rows {}
    set falls {}
    foreach temp $temps {
        set fall [dict get $trips $temp fall]
        bench::say trip_[label $temp]_v $fall
        bench::say hysteresis_[label $temp]_mv [expr {1e3 * ([dict get $trips $temp rise] - $fall)}]
        lappend falls $fall
        lappend rows [list $name [format %g $temp] [format %.6g $fall]]
    }
    bench::say trip_span_mv [expr {1e3 * ([tcl::mathfunc::max {*}$falls] - [tcl::mathfunc::min {*}$falls])}]
    write_csv [file join $dir trip_temperature.csv] corner,temp_c,trip_v $rows

    set long [long_record $corner [dict get $sets [dict get $corner temp]] $osdi $header]
    bench::say ramp_rising_trip_v [dict get $long rising_trip]
    bench::say ramp_falling_trip_v [dict get $long falling_trip]
    bench::say ramp_release_delay_us [expr {1e6 * [dict get $long release_delay]}]
    bench::say ramp_assert_delay_us [expr {1e6 * [dict get $long assert_delay]}]
    bench::say ramp_spurious_pulses [dict get $long spurious_pulses] %d
    bench::say ramp_low_peak_mv [expr {1e3 * [dict get $long low_peak]}]
    bench::say ramp_points [dict get $long points] %d
    bench::say ramp_model_cpu_s [dict get $long cpu]
    bench::say characterisation_cpu_s $characterisation_cpu

    if {[dict get $long spurious_pulses] > 0} {
        error "rst_n makes [dict get $long spurious_pulses] spurious pulses on the long ramp"
    }
}

# the corners' files gathered into one folder for the datasheet's plots

proc records::find {folder file} {
    set found [glob -nocomplain -types f -directory $folder $file]
    foreach sub [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[find $sub $file]
    }
    return $found
}

proc records::only {folder file} {
    set found [find $folder $file]
    if {[llength $found] != 1} {
        error "[llength $found] files $file under $folder, one expected"
    }
    lindex $found 0
}

proc records::collect {out corners} {
    if {[llength $corners] == 0} { error "name the corners to collect" }
    file delete [file join $out trip_temperature.csv]
    set rows {}
    foreach corner $corners {
        set folder [file join $out $corner]
        if {![file isdirectory $folder]} { error "no records of $corner in $folder" }
        set path [only $folder trip_temperature.csv]
        set file [open $path]
        set lines [split [string trim [read $file]] \n]
        close $file
        if {[lindex $lines 0] ne "corner,temp_c,trip_v" || [llength $lines] < 2} {
            error "$path is not a table of trip points"
        }
        foreach line [lrange $lines 1 end] {
            set fields [split $line ,]
            if {[llength $fields] != 3 || [lindex $fields 0] ne $corner} {
                error "$path has a bad line: '$line'"
            }
            extract::number [lindex $fields 1] "temperature in $path"
            extract::number [lindex $fields 2] "trip point in $path"
            lappend rows $fields
        }
        file copy -force [only $folder ramp_$corner.csv] [file join $out ramp_$corner.csv]
    }
    write_csv [file join $out trip_temperature.csv] corner,temp_c,trip_v $rows
}

if {[llength $argv] > 0} {
    if {[lindex $argv 0] ne "collect" || [llength $argv] < 3} {
        puts stderr "usage: tclsh model/records.tcl collect FOLDER CORNER ..."
        exit 2
    }
    records::collect [lindex $argv 1] [lrange $argv 2 end]
} else {
    records::corner
}
