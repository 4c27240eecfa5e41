# start-up of the bias and the bandgap from their zero-current state, after pd
# release and on supply ramps, and the error of vref when ready rises; the
# blocks are wired as in taut_rail with ammeters in the bias lines

source [file join [file dirname [info script]] bench.tcl]

set corner [bench::corner]
set temp [dict get $corner temp]
set nominal [dict get $corner vdd]

set blocks [join {
    "rsupply supply vdd 2"
    "vground vss 0 0"
    "xbias vdd vss pd ib_cmp_out ib_bg_out bias"
    "vmeter_cmp ib_cmp_out ib_cmp 0"
    "vmeter_bg ib_bg_out ib_bg 0"
    "xbandgap vdd vss pd ib_bg vref vref ready bandgap"
    "xsense vdd vss pd ready trim3 trim2 trim1 trim0 vref ib_cmp vdd_ok sense_core"
    "xshift vdd vss vcore vdd_ok ready rst_n level_shifter"
    "xsequencer vcore vss clk rst_n valid wakeup_sequencer"
    "xwire_vref vref vss cparasitic C=25f"
    "xwire_ready ready vss cparasitic C=20f"
    "xwire_vdd_ok vdd_ok vss cparasitic C=20f"
    "xwire_rst_n rst_n vss cparasitic C=25f"
    "xwire_ib_cmp ib_cmp vss cparasitic C=15f"
    "xwire_ib_bg ib_bg vss cparasitic C=15f"
} \n]

# case: start of the event, end of the run, supply points, pd edges
set cases [list \
    release 30e-6 80e-6 [list 0 0.0 10e-6 $nominal 80e-6 $nominal] {0 30e-6} \
    ramp_10us 0 50e-6 [list 0 0.0 10e-6 $nominal 50e-6 $nominal] {} \
    ramp_100us 0 150e-6 [list 0 0.0 100e-6 $nominal 150e-6 $nominal] {}]

foreach {label start end vdd_points edges} $cases {
    set pd_line [expr {[llength $edges] ? [bench::pwl vpd pd_source 0 [bench::pd_points $vdd_points $edges]] : "vpd pd_source 0 0"}]
    set body [join [list [bench::includes $corner 0] $blocks [bench::trim_ties 0] \
        [bench::pwl vsupply supply 0 $vdd_points] $pd_line "rpd pd_source pd 1k" \
        "vvcore vcore 0 {vcore}" "vclk clk 0 0"] \n]
    set analyses [join [list "cd [dict get $corner dir]" \
        "save v(vdd) v(vref) v(ready) i(vmeter_cmp) i(vmeter_bg)" \
        "tran 10n $end 0 50n" "write startup_$label.raw"] \n]
    set raw [extract::read_raw [bench::run $corner startup_$label $temp $body $analyses]]

    set time [extract::vector $raw time]
    set vref [extract::vector $raw v(vref)]
    set bias [extract::vector $raw i(vmeter_cmp)]
    set ready [extract::vector $raw v(ready)]
    set final [lindex $vref end]
    set bandgap_us [expr {([extract::settle $time $vref $final 0.01] - $start) * 1e6}]
    set bias_us [expr {([extract::settle $time $bias [lindex $bias end] 0.05] - $start) * 1e6}]
    set ready_at [extract::crossing $time $ready [expr {[lindex [extract::vector $raw v(vdd)] end] / 2}] rise last]
    set error_pct [expr {100.0 * ([extract::value_at $time $vref $ready_at] / $final - 1.0)}]

    bench::say ${label}_bandgap_us $bandgap_us
    bench::say ${label}_bias_us $bias_us
    bench::say ${label}_ready_us [expr {($ready_at - $start) * 1e6}]
    bench::say ${label}_vref_error_at_ready_pct $error_pct
    if {$label ne "ramp_100us"} {
        lappend bandgap_times $bandgap_us
        lappend bias_times $bias_us
    }
    lappend errors [expr {abs($error_pct)}]
}

bench::say bandgap_us [extract::worst $bandgap_times max]
bench::say bias_us [extract::worst $bias_times max]
bench::say vref_error_at_ready_pct [extract::worst $errors max]
