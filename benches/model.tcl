# the behavioural model against the transistors at one corner: parameters from
# block simulations, then the falling trip point of the model and of the macro
# on the same slow ramp

source [file join [file dirname [info script]] .. model characterise.tcl]

set corner [bench::corner]
set dir [dict get $corner dir]
set temp [dict get $corner temp]
set vcore [dict get $corner vcore]
set osdi [file join $bench::root build model taut_rail.osdi]
if {![file isfile $osdi]} { error "no compiled model at $osdi: run make model" }

# block parameters at this corner
set reference [characterise::reference $corner]
set core [characterise::core $corner [dict get $reference vref]]
set shifter [characterise::shifter $corner]
set count [characterise::sequencer_count [file join $bench::root rtl wakeup_sequencer.sv]]
set model taut_rail_[dict get $corner name]
set parameter_set [characterise::write_set [file join $dir $model.model] $model \
    [characterise::parameters $reference $core $shifter $count]]

# the prediction and the model run both take the set as written
lassign [characterise::read_set $parameter_set] model parameters
set predicted [characterise::predicted_trip $parameters]

# the macro on the trip bench's ramp, its window centred on the model's
# prediction and wide enough for four times the row's limit
set half 0.04
set before [characterise::cpu_seconds]
set trips [bench::trips $corner transistors $temp 0 $predicted fall $half]
set transistor_cpu [expr {[characterise::cpu_seconds] - $before}]
set transistor_trip [dict get $trips fall]

# the model on the same supply source and time steps
lassign [characterise::ramp_lines [file join $dir transistors.sp]] supply_line tran_line
set header [file join $dir model_header.spice]
set file [open $header w]
puts $file "* the model needs no kit models\n.temp $temp"
close $file
set body [join [list \
    ".include \"$parameter_set\"" \
    "rsupply supply vdd 2" \
    "vground vss 0 0" \
    "ndut vdd vss vcore pd trim3 trim2 trim1 trim0 clk rst_n valid $model" \
    "* core reset load, wiring and the sequencer's pins" \
    "cload_rst_n rst_n vss 46f" \
    "cload_valid valid vss 10f" \
    [bench::trim_ties 0] \
    "vpd pd_source 0 0" "rpd pd_source pd 1k" "vvcore vcore 0 $vcore" "vclk clk 0 0" \
    $supply_line] \n]
set before [characterise::cpu_seconds]
bench::run [dict replace $corner header $header] model $temp $body \
    [join [list "pre_osdi $osdi" "cd $dir" "save v(vdd) v(rst_n)" $tran_line "write model.raw"] \n]
set model_cpu [expr {[characterise::cpu_seconds] - $before}]

# the model has no vdd_ok pin, so its trip point is read on rst_n; the level
# shifter's 80 to 170 ns add under 0.2 mV on this 1 mV/us ramp
set raw [extract::read_raw [file join $dir model.raw]]
set time [extract::vector $raw time]
set start [characterise::crossing_after $time [extract::vector $raw v(vdd)] [expr {$predicted + $half}] fall 0]
characterise::check_level $raw v(rst_n) $start [expr {0.9 * $vcore}] 100 "the model did not release rst_n after power-up"
set model_trip [extract::trip $raw v(vdd) v(rst_n) [expr {0.5 * $vcore}] fall $start]

bench::say trip_error_mv [expr {1000.0 * ($model_trip - $transistor_trip)}]
bench::say model_falling_v $model_trip
bench::say transistor_falling_v $transistor_trip
bench::say predicted_falling_v $predicted
bench::say model_cpu_s $model_cpu
bench::say transistor_cpu_s $transistor_cpu
# a model run shorter than one 10 ms tick counts as one tick
bench::say cpu_ratio [expr {$transistor_cpu / max($model_cpu, 0.01)}]

# the parameter set and the block figures behind it
foreach {name scale unit} {trip 1 v hysteresis 1e3 mv ratio 1 {} offset 1e3 mv gain 1 {}
        bandwidth 1e-3 khz filter_time 1e6 us slew_rate 1e-9 v_per_ns wakeup 1e6 us
        valid_delay 1e6 us active_current 1e6 ua powerdown_current 1e9 na} {
    bench::say [join [concat parameter $name $unit] _] [expr {$scale * [dict get $parameters $name]}]
}
bench::say vref_v [dict get $reference vref]
bench::say vref_nominal_v [dict get $reference vref_nominal]
bench::say ratio_low [dict get $core ratio_low]
bench::say offset_rise_mv [expr {1e3 * [dict get $core offset_rise]}]
bench::say comparator_fall_delay_ns [expr {1e9 * [dict get $core fall_delay]}]
bench::say comparator_rise_delay_ns [expr {1e9 * [dict get $core rise_delay]}]
bench::say shifter_fall_delay_ns [expr {1e9 * [dict get $shifter fall_delay]}]
