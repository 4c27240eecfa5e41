package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
source [file join $root tests cases model_raw.tcl]

# numbers equal to 1 part in 1e6, lists compared item by item
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have]} {
            return 0
        }
        if {abs($have - $want) > 1e-6 * abs($want) + 1e-15} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    model_test_[pid]_[clock clicks]]
file mkdir $scratch
model_case::write_all $scratch
proc case {name} {
    return [file join $::scratch $name]
}
proc raw {name} {
    return [extract::read_raw [case $name]]
}
proc cases {name} {
    return [file join $::root tests cases $name]
}

proc truncate {source target bytes} {
    set channel [open [case $source] rb]
    set data [read $channel]
    close $channel
    set channel [open [case $target] wb]
    puts -nonewline $channel [string range $data 0 end-$bytes]
    close $channel
    return [case $target]
}

# single extractions on the comparator ramps

test ratio-mean {1.2 V over a supply that averages 3.0 V} -body {
    characterise::ratio [raw model_falling_first.raw] v(xcore.vtap) v(vdd) 0 10e-6
} -match near -result 0.4

test ratio-window {the window is averaged, not sampled at its ends} -body {
    characterise::ratio [raw model_falling_first.raw] v(xcore.vtap) v(vdd) 0 5e-6
} -match near -result [expr {1.2 / 2.95}]

test ratio-empty-window {a window that ends before it starts} -body {
    characterise::ratio [raw model_falling_first.raw] v(xcore.vtap) v(vdd) 5e-6 5e-6
} -returnCodes error -match glob -result {*empty*}

test offset-falling-first {falling edge first: tap 1.2 V, vref 1.1995005 V at 48.005 us} -body {
    characterise::offset [raw model_falling_first.raw] v(vdd_ok) 1.5 fall v(xcore.vtap) v(vref) 0
} -match near -result 0.0001995

test offset-rising-second {rising edge second: tap 1.18 V, vref 1.2030005 V at 80.005 us} -body {
    characterise::offset [raw model_falling_first.raw] v(vdd_ok) 1.5 rise v(xcore.vtap) v(vref) 0
} -match near -result -0.0230005

test offset-rising-first {rising edge first: tap 1.18 V at 48.005 us} -body {
    characterise::offset [raw model_rising_first.raw] v(vdd_ok) 1.5 rise v(xcore.vtap) v(vref) 0
} -match near -result [expr {1.18 - 1.1998005}]

test offset-falling-second {falling edge second, found past the rising one} -body {
    characterise::offset [raw model_rising_first.raw] v(vdd_ok) 1.5 fall v(xcore.vtap) v(vref) 0
} -match near -result [expr {1.2 - 1.2030005}]

test offset-after-start {the start time skips the first falling edge} -body {
    characterise::offset [raw model_falling_first.raw] v(vdd_ok) 1.5 fall v(xcore.vtap) v(vref) 50e-6
} -returnCodes error -match glob -result {no fall crossing*}

test gain-falling {3 V swing, 10% to 90% in 8 ns while vref moves 0.8 uV} -body {
    characterise::gain [raw model_falling_first.raw] v(vdd_ok) 0.0 3.0 fall v(vref) 0
} -match near -result 3e6

test gain-rising {the rising edge of the other file gives the same} -body {
    characterise::gain [raw model_rising_first.raw] v(vdd_ok) 0.0 3.0 rise v(vref) 0
} -match near -result 3e6

test gain-still-input {an input that does not move across the edge} -body {
    characterise::gain [raw model_falling_first.raw] v(vdd_ok) 0.0 3.0 fall v(vdd) 40e-6
} -returnCodes error -match glob -result {*did not move*}

test time-constant-fall {a 2 us line from 1.2 to 1.18 V passes 1 - 1/e at 1.264 us} -body {
    characterise::time_constant [raw model_falling_first.raw] v(xcore.vtap) 60e-6 1.18
} -match near -result [expr {2e-6 * (1.0 - exp(-1.0))}]

test time-constant-rise {the same upward} -body {
    characterise::time_constant [raw model_rising_first.raw] v(xcore.vtap) 60e-6 1.2
} -match near -result [expr {2e-6 * (1.0 - exp(-1.0))}]

test time-constant-no-step {a node already at its final value} -body {
    characterise::time_constant [raw model_falling_first.raw] v(xcore.vtap) 70e-6 1.18
} -returnCodes error -match glob -result {*does not step*}

test bandwidth-known {ln 2 / (2 pi 1 us)} -body {
    characterise::bandwidth 1e-6
} -match near -result 110317.8

test bandwidth-halves {twice the delay, half the bandwidth} -body {
    expr {[characterise::bandwidth 1e-6] / [characterise::bandwidth 2e-6]}
} -match near -result 2.0

test bandwidth-zero {no bandwidth from a delay of zero} -body {
    characterise::bandwidth 0
} -returnCodes error -match glob -result {*no bandwidth*}

test current-sign {10 uA out of the source's plus terminal reads positive} -body {
    characterise::current [raw model_falling_first.raw] vsupply 0 100e-6
} -match near -result 10e-6

# picks of the slower of two edges, each way round

test slew-rise {1.2 V in 1 ns: 0.96 V in 0.8 ns} -body {
    characterise::slew_rate [raw model_edges_fast_rise.raw] v(rst_n) 0.0 1.2 rise 0
} -match near -result 1.2e9

test slew-fall {1.2 V in 2 ns} -body {
    characterise::slew_rate [raw model_edges_fast_rise.raw] v(rst_n) 0.0 1.2 fall 0
} -match near -result 0.6e9

foreach fast {rise fall} slow {fall rise} {
    test edges-slower-$slow "the slower edge is the $slow: its slew rate is kept" -body {
        set edges [characterise::edges [raw model_edges_fast_$fast.raw] v(rst_n) 0.0 1.2 10e-6 20e-6]
        list [dict get $edges ${fast}_slew] [dict get $edges ${slow}_slew] [dict get $edges slew_rate]
    } -match near -result {1.2e9 0.6e9 0.6e9}

    test steps-slower-$fast "the slower step is the $fast: its delay sets the bandwidth" -body {
        set steps [characterise::step_delays [raw model_steps_slow_$fast.raw] v(vdd_ok) 1.5 10e-6 20e-6]
        list [dict get $steps ${fast}_delay] [dict get $steps ${slow}_delay] [dict get $steps bandwidth]
    } -match near -result [list 300e-9 200e-9 [characterise::bandwidth 300e-9]]
}

# whole benches on synthetic files of their own schedules

set reference_schedule [characterise::reference_schedule 3.3 2.85]
raw_case::write [case model_reference.raw] binary [list [model_case::reference $reference_schedule]]

test reference-schedule {the supply comes down to 2.85 V at 5 mV/us from 70 us} -body {
    dict get $reference_schedule fall
} -match near -result 160e-6

test reference-figures {vref at both supplies, currents and the wake-up time} -body {
    set figures [characterise::reference_figures [case model_reference.raw] $reference_schedule]
    lmap key {vref vref_nominal active_current powerdown_current wakeup} {dict get $figures $key}
} -match near -result {1.199 1.2 10e-6 10e-12 10e-6}

set core_schedule [characterise::core_schedule 1.2]
raw_case::write [case model_core.raw] binary \
    [list [model_case::core $core_schedule [characterise::core_reference $core_schedule]]]

test core-schedule {the supply is held where 125 of 297 units give vref} -body {
    lmap key {hold low fall_step rise_step end} {dict get $core_schedule $key}
} -match near -result [list [expr {1.2 * 297 / 125.0}] [expr {1.2 * 297 / 125.0 * 121 / 293.0}] 276e-6 291e-6 316e-6]

test core-figures {ratios, offsets, gain, filter, delays and currents of a known core} -body {
    set figures [characterise::core_figures [case model_core.raw] $core_schedule]
    set hold [dict get $core_schedule hold]
    set low [dict get $core_schedule low]
    set expected [list [expr {1.2 / $hold}] [expr {1.18 / $hold}] 0.0004995 [expr {1.18 - ($low - 5e-7)}] \
        [expr {0.8 * $hold / 8e-7}] [expr {2e-6 * (1.0 - exp(-1.0))}] 250e-9 350e-9 \
        [characterise::bandwidth 350e-9] 6e-6 0.4e-9]
    set actual [lmap key {ratio ratio_low offset offset_rise gain filter_time fall_delay rise_delay
        bandwidth active_current powerdown_current} {dict get $figures $key}]
    near_match $expected $actual
} -result 1

set shifter_schedule [characterise::shifter_schedule 3.3 1.2]
raw_case::write [case model_shifter.raw] binary [list [model_case::shifter $shifter_schedule]]

test shifter-figures {slew rates, delays and currents of a known level shifter} -body {
    set figures [characterise::shifter_figures [case model_shifter.raw] $shifter_schedule]
    lmap key {rise_slew fall_slew slew_rate rise_delay fall_delay active_current powerdown_current} {
        dict get $figures $key
    }
} -match near -result {2.4e9 0.6e9 0.6e9 0.75e-9 80.5e-9 2e-6 4e-12}

# missing and broken raw files must fail

test reference-missing {a missing raw file} -body {
    characterise::reference_figures [case no_such.raw] $reference_schedule
} -returnCodes error -match glob -result {cannot read raw file*}

test core-truncated {a binary raw file cut short} -body {
    characterise::core_figures [truncate model_core.raw core_cut.raw 8] $core_schedule
} -returnCodes error -match glob -result {*truncated*}

test shifter-garbled {a raw file whose header is garbled} -body {
    set channel [open [case model_shifter.raw] rb]
    set data [read $channel]
    close $channel
    set channel [open [case shifter_garbled.raw] wb]
    puts -nonewline $channel [string map {"No. Points:" "No. Pts:"} $data]
    close $channel
    characterise::shifter_figures [case shifter_garbled.raw] $shifter_schedule
} -returnCodes error -match glob -result {*no 'no. points'*}

test shifter-wrong-file {a raw file without the level shifter's vectors} -body {
    characterise::shifter_figures [case model_falling_first.raw] $shifter_schedule
} -returnCodes error -match glob -result {no vector 'v(rst_n)'*}

test core-flat-output {a core whose vdd_ok never falls} -body {
    characterise::core_figures [case model_reference.raw] $core_schedule
} -returnCodes error -match glob -result *

# parameters from the blocks

set reference_figures [dict create vref 1.2 active_current 10e-6 powerdown_current 1e-11 wakeup 10e-6]
set core_figures [dict create ratio 0.42 ratio_low 0.41 offset 0.001 offset_rise 0.002 gain 1e5 \
    bandwidth 3e5 filter_time 1.3e-6 active_current 6e-6 powerdown_current 4e-10]
set shifter_figures [dict create slew_rate 2e9 rise_delay 1e-9 active_current 2e-6 powerdown_current 4e-12]

test parameters-trip {trip is vref / ratio, the offset stays apart} -body {
    set parameters [characterise::parameters $reference_figures $core_figures $shifter_figures 5]
    list [dict get $parameters trip] [characterise::predicted_trip $parameters]
} -match near -result [list [expr {1.2 / 0.42}] [expr {1.201 / 0.42}]]

test parameters-hysteresis {(vref + offset_rise) / ratio_low - (vref + offset) / ratio} -body {
    dict get [characterise::parameters $reference_figures $core_figures $shifter_figures 5] hysteresis
} -match near -result [expr {1.202 / 0.41 - 1.201 / 0.42}]

test parameters-sums {wake-up to rst_n, count to valid, and the supply currents add up} -body {
    set parameters [characterise::parameters $reference_figures $core_figures $shifter_figures 5]
    lmap key {wakeup valid_delay active_current powerdown_current trim_step} {dict get $parameters $key}
} -match near -result {10.001e-6 6.5e-6 18e-6 4.14e-10 0.008}

test parameters-missing {a block without its vref} -body {
    characterise::parameters [dict remove $reference_figures vref] $core_figures $shifter_figures 5
} -returnCodes error -match glob -result *

# the sequencer's count and the ramp of a deck

test count-read {N from a sequencer's source} -body {
    characterise::sequencer_count [cases model_sequencer.sv]
} -result 7

test count-missing {no such source} -body {
    characterise::sequencer_count [cases no_such.sv]
} -returnCodes error -match glob -result {cannot read*}

test count-absent {a source without the parameter} -body {
    characterise::sequencer_count [cases model_deck.sp]
} -returnCodes error -match glob -result {no default count N*}

test ramp-lines {the supply source and the tran line} -body {
    characterise::ramp_lines [cases model_deck.sp]
} -result {{vsupply supply 0 pwl(0 0 1e-05 3.3 4e-05 3.3 0.0001 2.8)} {tran 50n 0.0001 0 50n}}

test ramp-lines-two {a deck with two supply ramps} -body {
    characterise::ramp_lines [cases model_deck_two_ramps.sp]
} -returnCodes error -match glob -result {*2 supply ramps and 1 tran lines*}

# parameter sets

test set-round-trip {a written set reads back equal} -body {
    set parameters [characterise::parameters $reference_figures $core_figures $shifter_figures 5]
    characterise::write_set [case round_trip.model] taut_rail_tt $parameters
    lassign [characterise::read_set [case round_trip.model]] name read
    set same [expr {$name eq "taut_rail_tt"}]
    foreach key $characterise::names {
        if {![near_match [dict get $parameters $key] [dict get $read $key]]} { set same 0 }
    }
    set same
} -result 1

test set-file {a committed set} -body {
    lassign [characterise::read_set [cases model_set_good.model]] name parameters
    list $name [dict get $parameters trip] [dict get $parameters offset]
} -result {taut_rail_tt 2.85 0.0005}

test set-missing-file {no such set} -body {
    characterise::read_set [cases no_such.model]
} -returnCodes error -match glob -result {cannot read parameter set*}

test set-bad-number {a value that is not a number} -body {
    characterise::read_set [cases model_set_bad_number.model]
} -returnCodes error -match glob -result {*not a number*}

test set-unknown {a parameter the model does not have} -body {
    characterise::read_set [cases model_set_unknown.model]
} -returnCodes error -match glob -result {*unknown parameter threshold*}

test set-lacking {a set without its hysteresis} -body {
    characterise::read_set [cases model_set_lacking.model]
} -returnCodes error -match glob -result {*lacks hysteresis}

test set-no-card {a set without its .model line} -body {
    characterise::read_set [cases model_set_no_card.model]
} -returnCodes error -match glob -result {*no .model line*}

test set-write-missing {a set written without a parameter} -body {
    characterise::write_set [case lacking.model] taut_rail_tt [dict create trip 2.85]
} -returnCodes error -match glob -result {parameter hysteresis is missing}

# the compiled model on a slow ramp: trip 2.85 V and offset 1 mV at a ratio of
# 0.4 put the falling trip point at 2.8525 V, and 60 mV of hysteresis the rising
# one at 2.9125 V; the filter and the comparator are made fast

proc run_model {parameters} {
    set osdi [case taut_rail.osdi]
    if {![file exists $osdi]} {
        exec openvaf [file join $::root model taut_rail.va] -o $osdi 2>@1
    }
    set deck [case model_ramp.sp]
    set file [open $deck w]
    puts $file [join [list "* model on a slow ramp" \
        ".model macro taut_rail $parameters" \
        "ndut vdd 0 vcore pd trim3 trim2 trim1 trim0 clk rst_n valid macro" \
        "vsupply vdd 0 pwl(0 0 10u 3.3 40u 3.3 140u 2.8 150u 2.8 250u 3.0)" \
        "vvcore vcore 0 1.2" "vpd pd 0 0" "vclk clk 0 0" \
        "vtrim3 trim3 0 0" "vtrim2 trim2 0 0" "vtrim1 trim1 0 0" "vtrim0 trim0 0 0" \
        "crst_n rst_n 0 46f" "cvalid valid 0 10f" \
        ".control" "pre_osdi $osdi" "set filetype=binary" "tran 50n 250u 0 50n" \
        "write [case model_ramp.raw] v(vdd) v(rst_n) v(valid)" ".endc" ".end"] \n]
    close $file
    exec ngspice -b $deck >& [case model_ramp.log]
    set raw [extract::read_raw [case model_ramp.raw]]
    list [extract::trip $raw v(vdd) v(rst_n) 0.6 fall 40e-6] [extract::trip $raw v(vdd) v(rst_n) 0.6 rise 150e-6]
}

set fast "trip=2.85 hysteresis=0.06 ratio=0.4 offset=0.001 gain=1e5 bandwidth=1e8 filter_time=1e-9 slew_rate=1e10"

test model-trip-points {falling and rising trip points of the compiled model} -body {
    lassign [run_model $fast] falling rising
    list [expr {abs($falling - 2.8525) < 0.5e-3}] [expr {abs($rising - 2.9125) < 0.5e-3}]
} -result {1 1}

test model-filter-lag {a 4 us filter on the 5 mV/us fall holds the trip 20 mV lower} -body {
    lassign [run_model [string map {filter_time=1e-9 filter_time=4e-6} $fast]] falling
    expr {abs($falling - (2.8525 - 0.020)) < 1e-3}
} -result 1

cleanupTests
file delete -force $scratch
