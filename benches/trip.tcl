# falling trip point before and after the 27 C trim, and the hysteresis, of one
# mismatch sample at one corner

source [file join [file dirname [info script]] bench.tcl]

set corner [bench::corner]
set temp [dict get $corner temp]

# trim at 27 C; the window spans process and three sigma of mismatch
set at_27 [bench::trips $corner untrimmed_27 27 0 2.86 fall 0.07]
set untrimmed_27 [dict get $at_27 fall]
set trim [trim::code $untrimmed_27]
set code [dict get $trim code]
set expected [expr {$untrimmed_27 / (1.0 - $code / 125.0)}]

# untrimmed and trimmed at the corner's own temperature
if {$temp == 27} {
    set untrimmed $untrimmed_27
    set trimmed [bench::trips $corner trimmed $temp $code $expected {fall rise}]
} else {
    set trimmed [bench::trim_trips $corner at_temperature $temp $untrimmed_27 $code $expected]
    set untrimmed [dict get $trimmed untrimmed]
}

bench::say untrimmed_27c_v $untrimmed_27
bench::say trim_code $code %d
bench::say untrimmed_v $untrimmed
bench::say trimmed_v [dict get $trimmed fall]
bench::say rising_v [dict get $trimmed rise]
bench::say hysteresis_mv [extract::hysteresis [dict get $trimmed rise] [dict get $trimmed fall]]

# error budget of the trimmed trip point, in mV at VDD
set terms [trim::budget $untrimmed_27 [dict get $at_27 fall_vref] [dict get $at_27 fall_tap] \
    $code [dict get $trimmed fall] [dict get $trimmed fall_vref] [dict get $trimmed fall_tap]]
bench::say vref_27c_v [dict get $at_27 fall_vref]
bench::say vref_v [dict get $trimmed fall_vref]
bench::say offset_27c_mv [expr {1000.0 * ([dict get $at_27 fall_tap] - [dict get $at_27 fall_vref])}]
bench::say offset_mv [expr {1000.0 * ([dict get $trimmed fall_tap] - [dict get $trimmed fall_vref])}]
foreach term {quantisation bandgap offset divider error} {
    bench::say budget_${term}_mv [dict get $terms $term]
}
