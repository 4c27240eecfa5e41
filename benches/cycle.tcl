# power-up, brown-out, recovery, power-down, wake-up, release near the trip
# point and a late core rail, with every broken invariant counted

source [file join [file dirname [info script]] bench.tcl]

set corner [bench::corner]
set temp [dict get $corner temp]
set nominal [dict get $corner vdd]
set vcore [dict get $corner vcore]
set us 1e-6

# static trip points of this corner, code 0000
set trips [bench::static_trips $corner trips $temp 0 {fall rise}]
set falling [dict get $trips fall]
set rising [dict get $trips rise]
set band [expr {($falling + $rising) / 2}]

# schedule in us: power-up, brown-out at 60, recovery at 80, pd from 110 to
# 125, pd released near the trip point at 170, 210, 250 and 290, recovery at
# 320, and the core rail off from 350 to 367 while pd is released at 360
set vdd_points [list \
      0 0.0   20 $nominal \
     60 $nominal   61 2.7   80 2.7   81 $nominal \
    162 $nominal  167 [expr {$falling - 0.005}] \
    202 [expr {$falling - 0.005}]  207 [expr {$falling - 0.020}] \
    242 [expr {$falling - 0.020}]  247 $band \
    282 $band  287 2.7 \
    320 2.7  321 $nominal  410 $nominal]
set pd_edges {110 125  160 170  200 210  240 250  280 290  350 360}
set vcore_points [list 0 $vcore  350 $vcore  351 0.0  367 0.0  368 $vcore  410 $vcore]
# the clock runs only from each release until valid can have settled, and
# gives the edge 24.5 us after each release
set clock_windows {15 50  78 106  123 151  318 347  358 400}

foreach name {vdd_points vcore_points} {
    set scaled {}
    foreach {time value} [set $name] { lappend scaled [expr {$time * $us}] $value }
    set $name $scaled
}
foreach name {pd_edges clock_windows} {
    set scaled {}
    foreach edge [set $name] { lappend scaled [expr {$edge * $us}] }
    set $name $scaled
}
set pd_points [bench::pd_points $vdd_points $pd_edges]

set body [join [list [bench::includes $corner] [bench::macro] [bench::trim_ties 0] \
    [bench::pwl vsupply supply 0 $vdd_points] \
    [bench::pwl vpd pd_source 0 $pd_points] "rpd pd_source pd 1k" \
    [bench::pwl vvcore vcore_source 0 $vcore_points] "rvcore vcore_source vcore 1" \
    [bench::clock $clock_windows]] \n]
set analyses [join [list "cd [dict get $corner dir]" \
    "save v(vdd) v(pd) v(vcore) v(rst_n) v(valid) v(xdut.ready) v(xdut.vref) v(xdut.xsense.vtap) i(vsupply)" \
    "tran 10n 410u 0 200n" "write cycle.raw"] \n]
set raw [extract::read_raw [bench::run $corner cycle $temp $body $analyses]]

foreach {name vector} {time time vdd v(vdd) pd v(pd) core v(vcore) rst_n v(rst_n) valid v(valid)
                       ready v(xdut.ready) vref v(xdut.vref) vtap v(xdut.xsense.vtap) supply i(vsupply)} {
    set $name [extract::vector $raw $vector]
}

set violations {}
proc violation {kind at} {
    global violations
    dict incr violations $kind
    puts "violation: $kind at [format %.3f [expr {$at * 1e6}]] us"
}

# reset asserted below the trip point, while not ready and in power-down;
# each condition must have held 5 us (below trip) or 1 us (ready, pd) first
set since [dict create low -1 ready -1 pd -1]
set open [dict create low 0 ready 0 pd 0]
foreach t $time v $vdd p $pd r $rst_n q $ready c $core {
    set conditions [dict create low [expr {$v < $falling}] ready [expr {$q < $v / 2}] pd [expr {$p > $v / 2}]]
    set high [expr {$r > $c / 2 && $c > 0.5 * $vcore}]
    foreach {kind hold} {low 5e-6 ready 1e-6 pd 1e-6} {
        if {![dict get $conditions $kind]} {
            dict set since $kind -1
            dict set open $kind 0
            continue
        }
        if {[dict get $since $kind] < 0} { dict set since $kind $t }
        if {$high && $t - [dict get $since $kind] > $hold && ![dict get $open $kind]} {
            violation "reset released, condition $kind" $t
            dict set open $kind 1
        }
    }
}

# each release reaches rst_n and valid within 25 us
foreach {from to} {20 45  81 106  125 150  321 346  368 405} {
    set from [expr {$from * $us}]
    set to [expr {$to * $us}]
    lassign [bench::slice $time $valid $from $to] times values
    if {[lindex $values end] < $vcore / 2} { violation "no valid after release" $to }
}

# valid never before wake-up has settled: vref and the tap within 0.2% of
# their final values, with rst_n high
foreach {from to} {0 58  125 158  360 408} {
    set from [expr {$from * $us}]
    set to [expr {$to * $us}]
    lassign [bench::slice $time $vref $from $to] times vref_window
    lassign [bench::slice $time $vtap $from $to] times vtap_window
    lassign [bench::slice $time $rst_n $from $to] times rst_window
    lassign [bench::slice $time $valid $from $to] times valid_window
    # a release without valid is counted above
    if {[lindex $valid_window end] < $vcore / 2} continue
    set settled [extract::worst [list \
        [extract::settle $times $vref_window [lindex $vref_window end] 0.002] \
        [extract::settle $times $vtap_window [lindex $vtap_window end] 0.002] \
        [extract::crossing $times $rst_window [expr {$vcore / 2}] rise last]] max]
    set flagged [extract::crossing $times $valid_window [expr {$vcore / 2}] rise last]
    if {$flagged < $settled} { violation "valid before wake-up settled" $flagged }
}

# power-down draws almost nothing
set pd_current [expr {-[bench::average $time $supply 115e-6 125e-6]}]
if {$pd_current > 1e-6} { violation "power-down current" 115e-6 }

# pd released below the falling trip point, inside the hysteresis band and at 2.7 V
set reset_near_trip 0.0
foreach {from to} {170 200  210 240  250 280  290 320} {
    set highest [extract::window_max $time $rst_n [expr {$from * $us}] [expr {$to * $us}]]
    set reset_near_trip [expr {max($reset_near_trip, $highest)}]
    if {$highest > 0.12} { violation "reset released after pd near the trip point" [expr {$from * $us}] }
}

# core rail last: reset seen after vcore is up, valid not before N cycles
set core_up [extract::crossing $time $core [expr {0.9 * $vcore}] rise last]
if {[extract::value_at $time $rst_n [expr {$core_up + 0.2e-6}]] > $vcore / 2} {
    violation "no reset after the core rail rose" $core_up
}
set file [open [file join $bench::root rtl wakeup_sequencer.sv]]
set found [regexp {parameter\s+int\s+N\s*=\s*(\d+)} [read $file] -> counted]
close $file
if {!$found} { error "no default count N in rtl/wakeup_sequencer.sv" }
set flagged [extract::crossing $time $valid [expr {$vcore / 2}] rise last]
if {$flagged < $core_up + $counted * 1e-6} { violation "valid early after the core rail rose" $flagged }

set total 0
dict for {kind count} $violations { incr total $count }
bench::say falling_trip_v $falling
bench::say rising_trip_v $rising
bench::say pd_ua [expr {$pd_current * 1e6}]
bench::say reset_near_trip_v $reset_near_trip
bench::say violations $total %d
