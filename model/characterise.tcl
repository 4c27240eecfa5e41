# characterisation of the blocks for the behavioural model, one bench per
# parameter group, after "Characterisation and Modelling of Analog Circuits"
# (sections 2.2.3, 2.2.4 and 3.2) and "Design Characterisation by Automated
# Assessment" (section 4)

source [file join [file dirname [file normalize [info script]]] .. benches bench.tcl]

namespace eval characterise {
    # the string: 297 units, the code-0000 tap 125 units up, 4 shorted while vdd_ok is low
    variable string_units 297
    variable tap_units 125
    variable hysteresis_units 4

    variable clock_period 1e-6

    # every parameter of the model, in the order of model/taut_rail.va
    variable names {trip hysteresis ratio offset gain bandwidth filter_time slew_rate
        wakeup valid_delay active_current powerdown_current trim_step}
}

# extraction

# time average of y between two times (trapezoids)
proc characterise::mean {x y from to} {
    extract::pair $x $y
    if {$from >= $to} { error "averaging window $from to $to is empty" }
    set times [list $from]
    set values [list [extract::value_at $x $y $from]]
    foreach time $x value $y {
        if {$time > $from && $time < $to} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $to
    lappend values [extract::value_at $x $y $to]
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set width [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set area [expr {$area + 0.5 * $width * ([lindex $values $i] + [lindex $values $i-1])}]
    }
    expr {$area / ($to - $from)}
}

# first crossing of a level in one direction after a time
proc characterise::crossing_after {x y level direction start} {
    foreach at [extract::crossings $x $y $level $direction] {
        if {$at >= $start} { return $at }
    }
    error "no $direction crossing of $level after $start"
}

# divider ratio: the mean tap over the mean supply in a window where both are
# static, ratio = mean(v(vtap)) / mean(v(vdd))
proc characterise::ratio {raw tap supply from to} {
    set time [extract::vector $raw time]
    set divided [mean $time [extract::vector $raw $tap] $from $to]
    set whole [mean $time [extract::vector $raw $supply] $from $to]
    if {$whole <= 0} { error "supply of $whole V between $from and $to" }
    expr {$divided / $whole}
}

# input offset, section 3.2.2 equation (1): the input difference at which the
# output passes its middle, U_os = (v(inp) - v(inn)) where v(out) = level
proc characterise::offset {raw out level direction plus minus start} {
    set time [extract::vector $raw time]
    set at [crossing_after $time [extract::vector $raw $out] $level $direction $start]
    expr {[extract::value_at $time [extract::vector $raw $plus] $at]
        - [extract::value_at $time [extract::vector $raw $minus] $at]}
}

# times at which an edge of out passes 10% and then 90% of its swing from low
# to high, in the edge's own order
proc characterise::edge_times {raw out low high direction start} {
    set time [extract::vector $raw time]
    set output [extract::vector $raw $out]
    lassign [expr {$direction eq "fall" ? {0.9 0.1} : {0.1 0.9}}] first last
    set from [crossing_after $time $output [expr {$low + $first * ($high - $low)}] $direction $start]
    set to [crossing_after $time $output [expr {$low + $last * ($high - $low)}] $direction $from]
    list $from $to
}

# gain, section 3.2.3 equation (2) taken over the output's edge on a slow
# ramp of the input source: V = dU_out / dU_in between 10% and 90% of the
# swing. Only the swept input counts, because the string's hysteresis step
# moves the other input within the edge. The ramp rate bounds the figure, so
# it is a lower bound of the gain.
proc characterise::gain {raw out low high direction input start} {
    lassign [edge_times $raw $out $low $high $direction $start] from to
    set time [extract::vector $raw time]
    set swept [extract::vector $raw $input]
    set moved [expr {abs([extract::value_at $time $swept $to] - [extract::value_at $time $swept $from])}]
    if {$moved <= 0} { error "$input did not move across the output's edge at $from" }
    expr {0.8 * ($high - $low) / $moved}
}

# -3 dB frequency of a single pole, section 3.2.7 equation (14), from its
# step response: driven by a saturated input from one rail toward the other,
# the pole's output passes the middle after tau ln 2, so f = ln 2 / (2 pi t)
proc characterise::bandwidth {delay} {
    extract::number $delay "delay"
    if {$delay <= 0} { error "delay of $delay s gives no bandwidth" }
    expr {log(2.0) / (2.0 * acos(-1.0) * $delay)}
}

# time constant of a first-order step from a start time: the time taken to
# cover 1 - 1/e of the way from the value at the start to the final one
proc characterise::time_constant {raw node start final} {
    set time [extract::vector $raw time]
    set values [extract::vector $raw $node]
    set initial [extract::value_at $time $values $start]
    if {$initial == $final} { error "$node does not step after $start" }
    set level [expr {$final + exp(-1.0) * ($initial - $final)}]
    set direction [expr {$final > $initial ? "rise" : "fall"}]
    expr {[crossing_after $time $values $level $direction $start] - $start}
}

# slew rate, section 3.2.10 equations (21) and (22), read between the 10% and
# 90% reference levels of IEEE Std 181 as in "Design Characterisation by
# Automated Assessment", section 4: S = 0.8 (high - low) / (t90 - t10)
proc characterise::slew_rate {raw out low high direction start} {
    lassign [edge_times $raw $out $low $high $direction $start] from to
    if {$to <= $from} { error "edge of $out after $start takes no time" }
    expr {0.8 * ($high - $low) / ($to - $from)}
}

# mean current drawn from a source, positive out of its plus terminal
proc characterise::current {raw source from to} {
    set time [extract::vector $raw time]
    expr {-[mean $time [extract::vector $raw i($source)] $from $to]}
}

# the count of the sequencer, from its RTL
proc characterise::sequencer_count {path} {
    if {[catch {open $path} file]} { error "cannot read $path" }
    set text [read $file]
    close $file
    if {![regexp {parameter\s+int\s+N\s*=\s*(\d+)} $text -> count]} {
        error "no default count N in $path"
    }
    return $count
}

# the supply source and the transient line of a deck, to run another
# circuit on exactly the same ramp and time steps
proc characterise::ramp_lines {path} {
    if {[catch {open $path} file]} { error "cannot read deck $path" }
    set lines [split [read $file] \n]
    close $file
    set supplies [lsearch -all -inline -regexp $lines {^vsupply\s+supply\s+0\s+pwl\(}]
    set transients [lsearch -all -inline -regexp $lines {^\s*tran\s}]
    if {[llength $supplies] != 1 || [llength $transients] != 1} {
        error "deck $path holds [llength $supplies] supply ramps and [llength $transients] tran lines, not one each"
    }
    list [lindex $supplies 0] [string trim [lindex $transients 0]]
}

# CPU time of the finished child processes (user and system), from
# /proc/self/stat, which counts in ticks of 10 ms
proc characterise::cpu_seconds {} {
    if {[catch {open /proc/self/stat} file]} { error "cannot read /proc/self/stat for CPU times" }
    set text [read $file]
    close $file
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    set children [lrange $fields 13 14]
    foreach ticks $children {
        if {![string is integer -strict $ticks]} { error "/proc/self/stat is garbled: '$text'" }
    }
    expr {([lindex $children 0] + [lindex $children 1]) / 100.0}
}

# benches: each writes its deck, runs it, and reads its figures back from the
# raw file by path, so that the figures can be tested on synthetic files

proc characterise::stamp {points} {
    set scaled {}
    foreach {time value} $points { lappend scaled [expr {$time * 1e-6}] $value }
    return $scaled
}

proc characterise::check_level {raw node at low high what} {
    set value [extract::value_at [extract::vector $raw time] [extract::vector $raw $node] $at]
    if {$value < $low || $value > $high} {
        error "$what: $node is [format %.4g $value] V at [format %.4g $at] s"
    }
}

# bandgap with its bias: vref, the supply currents and the wake-up time.
# pd is released at 30 us after power-up; vref is read at the corner's supply
# and again at the nominal trip point, where the comparator uses it.
proc characterise::reference_schedule {vdd hold} {
    set fall [expr {70e-6 + abs($vdd - $hold) / 5e3}]
    dict create vdd $vdd hold $hold release 30e-6 active 60e-6 fall $fall end [expr {$fall + 10e-6}]
}

proc characterise::reference {corner {name reference}} {
    set schedule [reference_schedule [dict get $corner vdd] $trim::target]
    dict with schedule {}
    set supply [list 0 0.0 10e-6 $vdd 70e-6 $vdd $fall $hold $end $hold]
    set body [join [list \
        ".include \"[dict get $corner netlist]\"" \
        "rsupply supply vdd 2" \
        "vground vss 0 0" \
        "xbias vdd vss pd ib_cmp ib_bg bias" \
        "xbandgap vdd vss pd ib_bg vref vref ready bandgap" \
        "* the comparator's bias diode and inputs, the ready gates and wiring" \
        "xload_ib ib_cmp ib_cmp vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1" \
        "xload_vref vref vss cparasitic C=45f" \
        "xload_ready ready vss cparasitic C=30f" \
        [bench::pwl vsupply supply 0 $supply] \
        [bench::pwl vpd pd_source 0 [bench::pd_points $supply [list 0 $release]]] \
        "rpd pd_source pd 1k"] \n]
    set dir [dict get $corner dir]
    bench::run $corner $name [dict get $corner temp] $body [join [list "cd $dir" \
        "save v(vdd) v(pd) v(vref) v(ready) i(vsupply)" \
        "tran 20n [format %.4g [expr {$end + 1e-6}]] 0 100n" "write $name.raw"] \n]
    reference_figures [file join $dir $name.raw] $schedule
}

proc characterise::reference_figures {path schedule} {
    dict with schedule {}
    set raw [extract::read_raw $path]
    set time [extract::vector $raw time]
    check_level $raw v(ready) $active [expr {0.6 * $vdd}] 100 "ready is not high at the corner's supply"
    check_level $raw v(ready) $end [expr {0.6 * $hold}] 100 "ready fell at the trip point"
    set released [crossing_after $time [extract::vector $raw v(pd)] [expr {0.5 * $vdd}] fall [expr {$release - 1e-6}]]
    set ready [crossing_after $time [extract::vector $raw v(ready)] [expr {0.5 * $vdd}] rise $released]
    dict create \
        vref [mean $time [extract::vector $raw v(vref)] [expr {$end - 5e-6}] $end] \
        vref_nominal [mean $time [extract::vector $raw v(vref)] $active [expr {$active + 10e-6}]] \
        active_current [current $raw vsupply $active [expr {$active + 10e-6}]] \
        powerdown_current [current $raw vsupply [expr {$release - 10e-6}] $release] \
        wakeup [expr {$ready - $released}]
}

# the drawn core with the bias block on its ib and vref from a source: the
# supply is held at the trip point that the nominal string gives for this
# vref, and vref moves across the tap at 0.1 mV/us, up for the falling edge
# and down for the rising one, then steps by 10 mV each way for the delay.
# Faster ramps move the offset by the comparator's own lag (-0.4 mV at
# 1 mV/us against +0.2 mV at 0.1 mV/us at tt).
proc characterise::core_schedule {vref} {
    variable string_units
    variable tap_units
    variable hysteresis_units
    set hold [expr {$vref * $string_units / $tap_units}]
    set low [expr {$hold * ($tap_units - $hysteresis_units) / ($string_units - $hysteresis_units)}]
    set window 0.005
    set span [expr {2 * $window / 100.0}]
    set rise_end [expr {161e-6 + $span}]
    set steps [expr {$rise_end + 1e-6}]
    dict create hold $hold high $vref low $low window $window span $span \
        fall 41e-6 ratio_low 155e-6 rise 161e-6 rise_end $rise_end steps $steps \
        fall_step [expr {$steps + 14e-6}] rise_step [expr {$steps + 29e-6}] \
        pd [expr {$steps + 39e-6}] end [expr {$steps + 54e-6}]
}

# vref of the core bench: below the tap until 40 us, the two slow ramps, then
# the 10 mV steps at fall_step and rise_step
proc characterise::core_reference {schedule} {
    dict with schedule {}
    list \
        0 [expr {$high - 0.2}] 40e-6 [expr {$high - 0.2}] \
        $fall [expr {$high - $window}] [expr {$fall + $span}] [expr {$high + $window}] \
        [expr {$rise - 1e-6}] [expr {$high + $window}] $rise [expr {$low + $window}] \
        $rise_end [expr {$low - $window}] \
        $steps [expr {$high - 0.010}] $fall_step [expr {$high - 0.010}] \
        [expr {$fall_step + 1e-9}] [expr {$high + 0.010}] \
        $rise_step [expr {$high + 0.010}] [expr {$rise_step + 1e-9}] [expr {$low - 0.010}] \
        $end [expr {$low - 0.010}]
}

proc characterise::core {corner vref {name core}} {
    set schedule [core_schedule $vref]
    set reference [core_reference $schedule]
    dict with schedule {}
    set supply [list 0 0.0 10e-6 $hold $end $hold]
    set body [join [list \
        ".include \"[dict get $corner netlist]\"" \
        [bench::pwl vsupply vdd 0 $supply] \
        "vground vss 0 0" \
        "vmeter_core vdd_core vdd 0" \
        "xbias vdd vss pd ib ib_bg bias" \
        "xload_ib ib_bg ib_bg vss vss sg13_hv_nmos w=4u l=8u ng=1 m=1" \
        "xcore vdd_core vss pd ready trim3 trim2 trim1 trim0 vref ib vdd_ok sense_core" \
        [bench::pwl vvref vref_source 0 $reference] \
        "rvref vref_source vref 1k" \
        "rready vdd ready 10k" \
        [bench::pwl vpd pd_source 0 [bench::pd_points $supply [list $pd $end]]] \
        "rpd pd_source pd 1k" \
        [bench::trim_ties 0] \
        "* the level shifter's input device and the wire to it" \
        "xload_vdd_ok vss vdd_ok vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1" \
        "xwire_vdd_ok vdd_ok vss cparasitic C=20f"] \n]
    set dir [dict get $corner dir]
    bench::run $corner $name [dict get $corner temp] $body [join [list "cd $dir" \
        "save v(vdd) v(vref) v(vdd_ok) v(xcore.vtap) i(vmeter_core)" \
        "tran 20n [format %.4g [expr {$end + 1e-6}]] 0 100n" "write $name.raw"] \n]
    core_figures [file join $dir $name.raw] $schedule
}

# the step delays of the comparator, each from the middle of its 1 ns step,
# and the bandwidth of the slower one
proc characterise::step_delays {raw out middle fall_step rise_step} {
    set time [extract::vector $raw time]
    set output [extract::vector $raw $out]
    set fall [expr {[crossing_after $time $output $middle fall $fall_step] - $fall_step - 0.5e-9}]
    set rise [expr {[crossing_after $time $output $middle rise $rise_step] - $rise_step - 0.5e-9}]
    dict create fall_delay $fall rise_delay $rise \
        bandwidth [bandwidth [extract::worst [list $fall $rise] max]]
}

proc characterise::core_figures {path schedule} {
    dict with schedule {}
    set raw [extract::read_raw $path]
    set time [extract::vector $raw time]
    set middle [expr {0.5 * $hold}]
    check_level $raw v(vdd_ok) [expr {$fall - 6e-6}] [expr {0.9 * $hold}] 100 "vdd_ok is not high before the ramps"
    check_level $raw v(vdd_ok) $ratio_low -100 [expr {0.1 * $hold}] "vdd_ok is not low after the falling edge"
    set fallen [crossing_after $time [extract::vector $raw v(vdd_ok)] $middle fall $fall]
    set ratio_high [ratio $raw v(xcore.vtap) v(vdd) [expr {$fall - 6e-6}] [expr {$fall - 1e-6}]]
    set ratio_after [ratio $raw v(xcore.vtap) v(vdd) [expr {$ratio_low - 5e-6}] $ratio_low]
    set figures [dict create \
        ratio $ratio_high \
        ratio_low $ratio_after \
        offset [offset $raw v(vdd_ok) $middle fall v(xcore.vtap) v(vref) $fall] \
        offset_rise [offset $raw v(vdd_ok) $middle rise v(xcore.vtap) v(vref) $rise] \
        gain [gain $raw v(vdd_ok) 0.0 $hold fall v(vref) $fall] \
        filter_time [time_constant $raw v(xcore.vtap) $fallen [expr {$ratio_after * $hold}]] \
        active_current [current $raw vmeter_core [expr {$fall - 6e-6}] [expr {$fall - 1e-6}]] \
        powerdown_current [current $raw vmeter_core [expr {$end - 5e-6}] $end]]
    dict merge $figures [step_delays $raw v(vdd_ok) $middle $fall_step $rise_step]
}

# the level shifter alone, with ready high and vdd_ok driven through 1 kOhm
# with 1 ns edges; the first release at 15 us also meets the power-on clear,
# so the edges are read at 25 us (fall) and 35 us (rise)
proc characterise::shifter_schedule {vdd vcore} {
    dict create vdd $vdd vcore $vcore fall 25e-6 rise 35e-6 pd 50e-6 end 60e-6
}

proc characterise::shifter {corner {name shifter}} {
    set schedule [shifter_schedule [dict get $corner vdd] [dict get $corner vcore]]
    dict with schedule {}
    set supply [list 0 0.0 5e-6 $vdd $end $vdd]
    set ok [list 0 0.0 15e-6 0.0 15.001e-6 $vdd $fall $vdd [expr {$fall + 1e-9}] 0.0 \
        $rise 0.0 [expr {$rise + 1e-9}] $vdd 45e-6 $vdd 45.001e-6 0.0 $end 0.0]
    set body [join [list \
        ".include \"[dict get $corner netlist]\"" \
        ".include \"$bench::root/benches/sequencer_load.spice\"" \
        "rsupply supply vdd 2" \
        [bench::pwl vsupply supply 0 $supply] \
        "vground vss 0 0" \
        [bench::pwl vvcore vcore 0 [list 0 0.0 5e-6 $vcore $end $vcore]] \
        "xshift vdd vss vcore vdd_ok ready pd rst_n level_shifter" \
        "xsequencer vcore vss clk rst_n valid wakeup_sequencer" \
        "xwire_rst_n rst_n vss cparasitic C=15f" \
        "xload_rst_n rst_n vss cparasitic C=10f" \
        "vclk clk 0 0" \
        "rready vdd ready 10k" \
        [bench::pwl vvdd_ok vdd_ok_source 0 $ok] \
        "rvdd_ok vdd_ok_source vdd_ok 1k" \
        [bench::pwl vpd pd_source 0 [bench::pd_points $supply [list $pd $end]]] \
        "rpd pd_source pd 1k"] \n]
    set dir [dict get $corner dir]
    bench::run $corner $name [dict get $corner temp] $body [join [list "cd $dir" \
        "save v(vdd_ok) v(rst_n) i(vsupply)" \
        "tran 10n [format %.4g [expr {$end + 1e-6}]] 0 50n" "write $name.raw"] \n]
    shifter_figures [file join $dir $name.raw] $schedule
}

# both edges of the output, and the slower as the model's slew rate
proc characterise::edges {raw out low high fall rise} {
    set rising [slew_rate $raw $out $low $high rise $rise]
    set falling [slew_rate $raw $out $low $high fall $fall]
    dict create rise_slew $rising fall_slew $falling \
        slew_rate [extract::worst [list $rising $falling] min]
}

proc characterise::shifter_figures {path schedule} {
    dict with schedule {}
    set raw [extract::read_raw $path]
    set time [extract::vector $raw time]
    set ok [extract::vector $raw v(vdd_ok)]
    set reset [extract::vector $raw v(rst_n)]
    check_level $raw v(rst_n) [expr {$rise + 9e-6}] [expr {0.9 * $vcore}] 100 "rst_n is not high with vdd_ok and ready high"
    set figures [edges $raw v(rst_n) 0.0 $vcore $fall $rise]
    dict merge $figures [dict create \
        rise_delay [extract::delay $time $ok [expr {0.5 * $vdd}] rise $reset [expr {0.5 * $vcore}] rise [expr {$rise - 1e-6}]] \
        fall_delay [extract::delay $time $ok [expr {0.5 * $vdd}] fall $reset [expr {0.5 * $vcore}] fall [expr {$fall - 1e-6}]] \
        active_current [current $raw vsupply [expr {$rise + 5e-6}] [expr {$rise + 10e-6}]] \
        powerdown_current [current $raw vsupply [expr {$end - 5e-6}] $end]]
}

# the model's parameters from the three blocks: the falling trip point of the
# divider and vref alone is vref / ratio, the comparator's offset moves it by
# offset / ratio, and the rising trip point is (vref + offset_rise) / ratio_low
proc characterise::parameters {reference core shifter count} {
    variable clock_period
    variable tap_units
    set vref [dict get $reference vref]
    set ratio [dict get $core ratio]
    set falling [expr {($vref + [dict get $core offset]) / $ratio}]
    set rising [expr {($vref + [dict get $core offset_rise]) / [dict get $core ratio_low]}]
    dict create \
        trip [expr {$vref / $ratio}] \
        hysteresis [expr {$rising - $falling}] \
        ratio $ratio \
        offset [dict get $core offset] \
        gain [dict get $core gain] \
        bandwidth [dict get $core bandwidth] \
        filter_time [dict get $core filter_time] \
        slew_rate [dict get $shifter slew_rate] \
        wakeup [expr {[dict get $reference wakeup] + [dict get $shifter rise_delay]}] \
        valid_delay [expr {($count + 1.5) * $clock_period}] \
        active_current [expr {[dict get $reference active_current] + [dict get $core active_current] + [dict get $shifter active_current]}] \
        powerdown_current [expr {[dict get $reference powerdown_current] + [dict get $core powerdown_current] + [dict get $shifter powerdown_current]}] \
        trim_step [expr {1.0 / $tap_units}]
}

# the falling trip point that the model's equations give at code 0000
proc characterise::predicted_trip {parameters} {
    expr {[dict get $parameters trip] + [dict get $parameters offset] / [dict get $parameters ratio]}
}

# parameter sets: a SPICE .model card for the compiled module taut_rail

proc characterise::write_set {path name parameters} {
    variable names
    set lines [list "* taut_rail model parameters" ".model $name taut_rail"]
    foreach key $names {
        if {![dict exists $parameters $key]} { error "parameter $key is missing" }
        set value [extract::number [dict get $parameters $key] $key]
        lappend lines "+ $key=[format %.9g $value]"
    }
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

proc characterise::read_set {path} {
    variable names
    if {[catch {open $path} file]} { error "cannot read parameter set $path" }
    set text [read $file]
    close $file
    set parameters [dict create]
    set name {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[regexp {^\.model\s+(\S+)\s+taut_rail$} $line -> name]} continue
        if {![regexp {^\+\s*(\w+)\s*=\s*(\S+)$} $line -> key value]} {
            error "parameter set $path has a bad line: '$line'"
        }
        if {$key ni $names} { error "parameter set $path has an unknown parameter $key" }
        dict set parameters $key [extract::number $value "$key in $path"]
    }
    if {$name eq {}} { error "parameter set $path has no .model line for taut_rail" }
    foreach key $names {
        if {![dict exists $parameters $key]} { error "parameter set $path lacks $key" }
    }
    list $name $parameters
}
