proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists env(SIGNOFF_DIR)]} {
    set dir [file join $env(SIGNOFF_DIR) sequencer]
} else {
    set dir build/seq/bench
}
file mkdir $dir

# the RTL, and the netlist of make rtl with the kit's cells
set rtl rtl/wakeup_sequencer.sv
if {![regexp {parameter\s+int\s+N\s*=\s*(\d+)} [read_text $rtl] -> count]} {
    fail "no default of N in $rtl"
}
set netlist build/rtl/wakeup_sequencer.v
if {![file isfile $netlist]} { fail "$netlist is missing, run make rtl" }
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
foreach path [list $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] {
    if {![file isfile $path]} { fail "the kit's cell model $path is missing" }
}
set designs [dict create \
    rtl [list $rtl] \
    gates [list $netlist $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]]

# Icarus prints a "sorry" for each ifnone path in the kit's specify blocks
# and still compiles, so only its exit status is judged
set totals [dict create failures 0 unknown_outputs 0]
foreach {bench figure} {sequencer_tb failures sequencer_reset_tb unknown_outputs} {
    set options {}
    if {$bench eq "sequencer_tb"} { lappend options -P$bench.N=$count }
    dict for {design files} $designs {
        set base [file join $dir $bench.$design]
        if {[catch {exec iverilog -g2012 {*}$options -s $bench -o $base.vvp \
                benches/$bench.sv {*}$files >& $base.compile.log}]} {
            foreach line [split [read_text $base.compile.log] \n] {
                if {![string match {*sorry: ifnone*} $line]} { puts stderr $line }
            }
            fail "$bench did not compile on the $design"
        }
        set crashed [catch {exec vvp -n $base.vvp >& $base.log}]
        set output [read_text $base.log]
        foreach line [split $output \n] {
            if {$line ne "" && ![string match "$figure = *" $line] && ![string match {*$finish called*} $line]} {
                puts "$design: $line"
            }
        }
        set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
        if {$crashed || [llength $values] != 2} {
            fail "$bench on the $design ended without one $figure line"
        }
        dict incr totals $figure [lindex $values 1]
    }
}

dict for {figure value} $totals {
    puts "$figure = $value"
}
