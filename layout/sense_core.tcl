# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sense_core.tcl

namespace eval core {
    variable east 128.0
    variable ports {vdd vss pd vdd_ok trim3 trim2 trim1 trim0 vtap}
    namespace export um rect tie
}

# drawing helpers, in um

proc core::um {value} {
    return [format %.3fum $value]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc core::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc core::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal levels 1 to 6, where 6 is TopMetal1
proc core::via {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        set above [expr {$level + 1}]
        if {$level < 5} {
            square m$level $x $y 0.4
            square m$above $x $y 0.4
            square via$level $x $y 0.2
        } else {
            square m5 $x $y 0.82
            square m6 $x $y 1.7
            square via5 $x $y 0.62
        }
    }
}

# substrate tie (kind p or hvp) or well tie inside an NWell (n or hvn)
proc core::tie {x1 y1 x2 y2 {kind p}} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# generator cells are centred on their origin
proc core::place {cell x y} {
    box position [um $x] [um $y]
    getcell $cell child 0 0
}

# leaves the generator cell open for editing
proc core::terminal {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    units microns
    return [lrange [box values] 0 1]
}

# Metal3 from x to the east edge, labelled over its last um
proc core::pin {name x y} {
    variable east
    variable ports
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    box values [um [expr {$east - 1.0}]] [um [expr {$y - 0.15}]] [um $east] [um [expr {$y + 0.15}]]
    label $name c m3
    select area label
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# trim divider

proc core::divider {} {
    variable east

    # Kit cells, made without gencell's parameter check, which would clamp the
    # cap_cmim to 30 um. Resistors have no bar contacts (CntB.h1), and the
    # capacitor has no guard ring, which would make it a cap_rfcmim.
    set unit [magic::gencell_makecell sg13g2::rhigh w 2 l 5.2 m 1 nx 1 bar 0 guard 0 vias 0]
    set filter [magic::gencell_makecell sg13g2::rppd w 0.5 l 48.86 m 1 nx 10 snake 1 \
        res_spacing 0.18 bar 0 guard 0 vias 0]
    set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 37.5 l 37.5 guard 0]
    set switch_up [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 \
        guard 0 topc 1 botc 0 viagate 0]
    set switch_down [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 \
        guard 0 topc 0 botc 1 viagate 0]
    set inverter_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.45 l 0.45 nf 1 \
        guard 0 topc 1 botc 0 viagate 0]
    set inverter_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.9 l 0.45 nf 1 \
        guard 0 topc 1 botc 0 viagate 0]
    set pd_switch [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 0.45 nf 4 \
        guard 0 topc 1 botc 0 viagate 0]
    set hysteresis_switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 0.45 nf 2 \
        guard 0 topc 0 botc 1 viagate 0]

    # Magic's snake l is 0.86 um longer than the l that extraction gives
    # back, which is the schematic's 48 um with b = 9 and ps = 0.18 um. The
    # generator leaves 0.13 um of poly out between the last stripe and its
    # contact head, which is filled here.
    lassign [terminal $filter R1] filter_in_x filter_in_y
    lassign [terminal $filter R2] filter_out_x filter_out_y
    rect poly [expr {$filter_out_x - 0.25}] [expr {$filter_out_y + 0.15}] \
        [expr {$filter_out_x + 0.25}] [expr {$filter_out_y + 0.28}]

    cellname create trim_divider
    load trim_divider
    box values 0 0 0 0

    # The string runs in netlist order, unit k beside unit k + 1, 27 units a
    # row, so that the taps u118 to u133 all lie in row 4. An odd count turns
    # each row at the column where it ends. Each row has a dummy at both ends,
    # so that its end units see the same neighbours as the others.
    set pitch_x 2.5
    set pitch_y 7.0
    set per_row 27
    set rows 11
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y + 3.03}]
        for {set column 0} {$column <= $per_row + 1} {incr column} {
            place $unit [expr {$column * $pitch_x + 1.0}] $y
        }
        for {set index 0} {$index < $per_row} {incr index} {
            set column [expr {$row % 2 ? $per_row - $index : $index + 1}]
            set x [expr {$column * $pitch_x + 1.0}]
            if {$index < $per_row - 1} {
                set left [expr {$row % 2 ? $x - $pitch_x : $x}]
                set end [expr {$index % 2 ? $y - 2.88 : $y + 2.88}]
                rect m1 [expr {$left - 0.98}] [expr {$end - 0.15}] \
                    [expr {$left + $pitch_x + 0.98}] [expr {$end + 0.15}]
            } elseif {$row < $rows - 1} {
                rect m1 [expr {$x - 0.5}] [expr {$y + 2.73}] [expr {$x + 0.5}] [expr {$y + $pitch_y - 2.73}]
            }
        }
    }
    set top_y [expr {($rows - 1) * $pitch_y + 3.03}]

    # dummies strapped to vss at both ends, which LVS drops as shorted
    foreach column [list 0 [expr {$per_row + 1}]] {
        set x [expr {$column * $pitch_x + 1.0}]
        rect m1 [expr {$x - 0.98}] 0 [expr {$x + 0.98}] [expr {$top_y + 3.03}]
        wire m1 $x 0 $x -2.0
    }
    rect m1 1.0 0 [expr {$pitch_x + 1.98}] 0.3

    # A substrate ring and a strip between string and mux keep every N+ area
    # well within the 20 um of LU.b, the mux rows at most 18 um from a tie.
    set south -28.6
    set north 80.0
    set west -4.0
    set ring_east [expr {$east - 0.5}]
    tie $west $south $ring_east [expr {$south + 0.6}]
    tie $west [expr {$north - 0.6}] $ring_east $north
    tie $west $south [expr {$west + 0.6}] $north
    tie [expr {$ring_east - 0.6}] $south $ring_east $north
    tie $west -2.3 82.0 -1.7

    # tap lines, each dropping straight down from its column gap
    set inputs {}
    for {set tap 118} {$tap <= 133} {incr tap} {
        set x [expr {($tap - 4 * $per_row) * $pitch_x + 2.25}]
        set y [expr {4 * $pitch_y + 3.03 + ($tap % 2 ? 2.88 : -2.88)}]
        via $x $y 1 2
        wire m2 $x $y $x -4.53 0.2
        lappend inputs $x
    }

    # inverter column, east of the mux
    set n_x 75.3
    set p_x 78.3
    set output_x [expr {($n_x + $p_x) / 2.0}]
    set vss_x 73.6
    set vdd_x 80.2

    # Tap mux, a binary tree with one row of pass pairs per trim bit. A gate
    # on trimN reaches up to the bus above its row, one on trimN_n down to
    # the bus below. In the last row the left switch is the one on trim3_n.
    foreach level {0 1 2 3} {
        set level_y [expr {-5.0 * ($level + 1)}]
        set cells [list $switch_up $switch_down]
        if {$level == 3} {
            set cells [lreverse $cells]
        }
        set outputs {}
        foreach {left right} $inputs {
            foreach cell $cells x [list [expr {$left + 0.415}] [expr {$right - 0.415}]] {
                if {$cell eq $switch_up} {
                    place $cell $x [expr {$level_y + 0.095}]
                    rect m1 [expr {$x - 0.15}] [expr {$level_y + 0.64}] [expr {$x + 0.15}] [expr {$level_y + 1.6}]
                } else {
                    place $cell $x [expr {$level_y - 0.095}]
                    rect m1 [expr {$x - 0.15}] [expr {$level_y - 1.6}] [expr {$x + 0.15}] [expr {$level_y - 0.64}]
                }
            }
            rect m2 [expr {$left + 0.73}] [expr {$level_y - 0.47}] [expr {$right - 0.73}] [expr {$level_y + 0.47}]
            lappend outputs [expr {($left + $right) / 2.0}]
        }
        set start [expr {[lindex $inputs 0] - 0.3}]
        rect m1 $start [expr {$level_y + 1.3}] [expr {$p_x + 0.9}] [expr {$level_y + 1.6}]
        rect m1 $start [expr {$level_y - 1.6}] [expr {$output_x + 0.2}] [expr {$level_y - 1.3}]
        if {$level < 3} {
            foreach x $outputs {
                wire m2 $x $level_y $x [expr {$level_y - 4.53}] 0.2
            }
        }
        set inputs $outputs
    }

    # inverters, each at the end of its buses, and the vdd_ok one below
    rect nwell [expr {$p_x - 1.3}] -26.3 [expr {$vdd_x + 1.0}] -3.7
    tie [expr {$vdd_x - 0.3}] -25.9 [expr {$vdd_x + 0.3}] -4.1 n
    wire m2 $vdd_x -26.3 $vdd_x 0.5 0.4
    wire m2 $vss_x -28.3 $vss_x -2.0 0.4
    via $vss_x -2.0 1 2
    via $vss_x -28.3 1 2
    foreach level {0 1 2 3 4} input {trim0 trim1 trim2 trim3 vdd_ok} {
        set level_y [expr {-5.0 * ($level + 1)}]
        place $inverter_n $n_x [expr {$level_y + 0.095}]
        place $inverter_p $p_x [expr {$level_y + 0.095}]
        rect m1 [expr {$n_x - 0.15}] [expr {$level_y + 0.365}] [expr {$n_x + 0.15}] [expr {$level_y + 1.6}]
        rect m1 [expr {$p_x - 0.15}] [expr {$level_y + 0.59}] [expr {$p_x + 0.15}] [expr {$level_y + 1.6}]
        rect m2 [expr {$n_x + 0.315}] [expr {$level_y - 0.2}] [expr {$p_x - 0.315}] [expr {$level_y + 0.2}]
        wire m2 $output_x $level_y $output_x [expr {$level_y - 1.45}]
        via $output_x [expr {$level_y - 1.45}] 1 2
        wire m2 $vss_x $level_y [expr {$n_x - 0.415}] $level_y
        wire m2 [expr {$p_x + 0.415}] $level_y $vdd_x $level_y
        via $vdd_x $level_y 1 2
        via [expr {$p_x + 0.7}] [expr {$level_y + 1.45}] 1 3
        pin $input [expr {$p_x + 0.7}] [expr {$level_y + 1.45}]
    }
    rect m1 [expr {$n_x - 0.5}] -23.7 [expr {$p_x + 0.9}] -23.4
    rect m1 12.1 -26.6 [expr {$output_x + 0.2}] -26.3

    # hysteresis switch from u4 to vss, its drain in the middle
    set x [expr {4 * $pitch_x + 2.25}]
    place $hysteresis_switch $x -7.095
    via $x 0.15 1 2
    wire m2 $x 0.15 $x -4.53 0.2
    foreach side {-1 1} {
        set source [expr {$x + $side * 0.83}]
        rect m1 [expr {$source - 0.15}] -5.0 [expr {$source + 0.15}] -1.7
    }
    rect m1 [expr {$x - 0.62}] -9.8 [expr {$x + 0.62}] -9.64
    rect m1 [expr {$x - 0.15}] -26.6 [expr {$x + 0.15}] -9.64

    # filter resistor, both ends at y = 18.6
    set filter_x 89.0
    place $filter $filter_x [expr {18.6 - $filter_in_y}]
    set mux_x [expr {$filter_x + $filter_in_x}]
    set vtap_x [expr {$filter_x + $filter_out_x}]
    wire m2 46.0 -20.0 46.0 -22.0
    via 46.0 -22.0 2 3
    wire m3 46.0 -22.0 $mux_x -22.0
    via $mux_x -22.0 3 4
    wire m4 $mux_x -22.0 $mux_x 18.6
    via $mux_x 18.6 1 4
    via $vtap_x 18.6 1 2
    wire m2 $vtap_x 18.6 $vtap_x 14.0

    # filter capacitor, bottom plate to the ring, top plate up to vtap
    place $capacitor 106.0 -7.5
    rect m5 105.6 -28.5 106.4 -26.85
    via 106.0 -28.3 1 5
    rect m6 [expr {$vtap_x - 0.85}] 10.5 [expr {$vtap_x + 0.85}] 14.85
    via $vtap_x 14.0 2 6
    via $vtap_x 16.5 2 3
    pin vtap $vtap_x 16.5

    # vtap clamp, its source on a tie stacked onto the capacitor's bottom plate
    set clamp_x 95.0
    place $switch_up $clamp_x 15.595
    wire m2 $vtap_x 15.5 [expr {$clamp_x - 0.415}] 15.5
    wire m2 [expr {$clamp_x + 0.415}] 15.5 97.5 15.5
    tie 97.2 13.9 97.8 17.1
    via 97.5 15.5 1 2
    via 97.5 14.3 1 5
    rect m5 97.3 11.5 97.7 14.3
    rect m1 [expr {$clamp_x - 0.15}] 16.235 [expr {$clamp_x + 0.15}] 17.3
    via $clamp_x 17.3 1 4
    wire m4 $clamp_x 17.3 $clamp_x 73.3

    # pd switch, drains up to the top of the string, sources down to vdd
    set pd_x 98.0
    place $pd_switch $pd_x 68.0
    set top_x [expr {$per_row * $pitch_x + 1.0}]
    via $top_x [expr {$top_y + 2.88}] 1 2
    wire m2 $top_x [expr {$top_y + 2.88}] $top_x 77.5
    wire m2 $top_x 77.5 [expr {$pd_x + 1.76}] 77.5
    foreach finger {-1.66 0.0 1.66} {
        wire m2 [expr {$pd_x + $finger}] 72.875 [expr {$pd_x + $finger}] 77.5 0.2
    }
    foreach finger {-0.83 0.83} {
        wire m2 [expr {$pd_x + $finger}] 62.935 [expr {$pd_x + $finger}] 61.65 0.2
    }
    set well_x [expr {$pd_x + 3.3}]
    wire m2 [expr {$pd_x - 0.93}] 61.65 $well_x 61.65
    rect nwell [expr {$pd_x + 1.0}] 60.9 [expr {$well_x + 0.8}] 73.525
    tie [expr {$well_x - 0.3}] 61.3 [expr {$well_x + 0.3}] 72.5 n
    via $well_x 61.65 1 3
    wire m3 $vdd_x 61.65 $well_x 61.65
    via $vdd_x 61.65 3 4
    wire m4 $vdd_x 61.65 $vdd_x 0.5
    via $vdd_x 0.5 2 4
    pin vdd $well_x 61.65
    set gate_x [expr {$pd_x + 2.4}]
    rect m1 [expr {$pd_x - 1.45}] 73.045 $gate_x 73.205
    via $gate_x 73.3 1 3
    wire m3 $clamp_x 73.3 $gate_x 73.3
    via $clamp_x 73.3 3 4
    pin pd $gate_x 73.3

    via [expr {$ring_east - 0.3}] 40.0 1 3
    pin vss [expr {$ring_east - 0.3}] 40.0
}

# comparator

namespace eval comparator {
    variable pitch 0.6
    variable nets {vdd vss pd ready inp inn ib out tail load_p load_n second unbiased pd_n out_n}
    variable ports {vdd vss pd ready inp inn ib out}
    variable trunk_x
    variable trunk_span
    variable track_y
    variable track_reach
    namespace import ::core::um ::core::rect ::core::tie
}

proc comparator::via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc comparator::via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# gate contacts only at the bottom, so that drain and source stubs leave
# upwards and gate stubs downwards without crossing
proc comparator::place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args topc 0 botc 1
    return [bbox_of $name]
}

proc comparator::bbox_of {instance} {
    select cell $instance
    set bbox [box values]
    select clear
    return $bbox
}

proc comparator::label_at {instance label} {
    box -1000um -1000um -1000um -1000um
    goto $instance/$label
    set position [box values]
    if {[lindex $position 0] == -1000} {
        error "no label $label in $instance"
    }
    return [lrange $position 0 1]
}

# the generator leaves the last diffusion of an even finger count unlabelled
proc comparator::diffusions {instance fingers} {
    if {$fingers == 1} {
        return [list [label_at $instance D] [label_at $instance S]]
    }
    lassign [label_at $instance D0] x0 y
    lassign [label_at $instance S1] x1
    set points {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend points [list [expr {$x0 + $i * ($x1 - $x0)}] $y]
    }
    return $points
}

proc comparator::gates {instance fingers} {
    if {$fingers == 1} {
        return [list [label_at $instance G]]
    }
    set points {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend points [label_at $instance G$i]
    }
    return $points
}

# one metal3 track per net, stacked upwards from y
proc comparator::bundle {y nets} {
    variable pitch
    variable track_y
    variable track_reach
    set tracks [dict create]
    foreach net $nets {
        dict set tracks $net $y
        lappend track_y($net) $y
        set track_reach($net,$y) {}
        set y [expr {$y + $pitch}]
    }
    return $tracks
}

# metal2 stub from a pad to its net's track
proc comparator::link {tracks net point} {
    variable track_reach
    set y_track [dict get $tracks $net]
    lassign $point x y
    if {$y_track > $y} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y_track + 0.15}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$y_track - 0.15}] [expr {$x + 0.1}] $y
    }
    via2 $x $y_track
    lappend track_reach($net,$y_track) $x
}

proc comparator::link_all {tracks points nets} {
    foreach point $points net $nets {
        link $tracks $net $point
    }
}

proc comparator::reach_trunk {net y} {
    variable trunk_span
    if {[info exists trunk_span($net)]} {
        lassign $trunk_span($net) low high
        set trunk_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set trunk_span($net) [list $y $y]
    }
}

# every track runs west to its net's trunk, but a net with one track
# and no pin stays local
proc comparator::draw_tracks {} {
    variable ports
    variable track_y
    variable track_reach
    variable trunk_x
    foreach net [array names track_y] {
        set local [expr {[llength $track_y($net)] == 1 && $net ni $ports}]
        foreach y $track_y($net) {
            set xs [lsort -real $track_reach($net,$y)]
            set x0 [expr {[lindex $xs 0] - 0.15}]
            set x1 [expr {[lindex $xs end] + 0.15}]
            if {!$local} {
                set x0 [expr {$trunk_x($net) - 0.15}]
                via2 $trunk_x($net) $y
                reach_trunk $net $y
            }
            rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        }
    }
}

# dummies are shorted to their tie on metal1, so that LVS drops them
proc comparator::strap_dummy {instance y_tie} {
    lassign [label_at $instance D] x_drain
    lassign [label_at $instance S] x_source
    set top [lindex [bbox_of $instance] 3]
    rect m1 [expr {$x_drain - 0.15}] $y_tie [expr {$x_source + 0.15}] $top
}

# dummy, fingers on one diffusion, dummy; a PMOS box includes its well margin
proc comparator::matched_row {name device x y width length fingers margin} {
    set dummy_options [list w $width l $length nf 1 viasrc 0 viadrn 0 viagate 0]
    set bbox [place ${name}_dummy_west $device $x $y {*}$dummy_options]
    set x [expr {[lindex $bbox 2] - 2 * $margin + 0.3}]
    set row [place $name $device $x $y w $width l $length nf $fingers]
    set x [expr {[lindex $row 2] - 2 * $margin + 0.3}]
    set bbox [place ${name}_dummy_east $device $x $y {*}$dummy_options]
    return [list [lindex $bbox 2] [lindex $row 3]]
}

proc comparator::draw {} {
    variable pitch
    variable nets
    variable ports
    variable trunk_x
    variable trunk_span
    variable track_y
    variable track_reach
    array unset trunk_x
    array unset trunk_span
    array unset track_y
    array unset track_reach

    cellname create comparator
    load comparator

    # trunks of the west channel
    set i 0
    foreach net $nets {
        set trunk_x($net) [expr {1.0 + $i * $pitch}]
        incr i
    }
    set left 11.0
    set margin 0.62

    # NMOS band
    set y_tie_bottom 0.27
    set gate [bundle [expr {$y_tie_bottom + 1.4}] {inp inn ib pd unbiased second ready pd_n out_n}]
    set y_row [expr {[dict get $gate out_n] + 0.8}]
    foreach offset {0.4 1.4 2.4 3.4} {
        lappend pin_slots [expr {$y_row + $offset}]
    }

    # input pair D A B B A D: M3 and M4 keep their two 4 um fingers, and
    # every node the halves share is tail
    lassign [matched_row pair sg13_hv_nmos $left $y_row 4 2 4 0] right row_top

    # tail and mirrors share one diffusion, so their units go in drain
    # order M0 M2 M2 M12 M12 M10 (ib, tail, unbiased, second)
    set x [expr {$right + 2.0}]
    lassign [matched_row mirror sg13_hv_nmos $x $y_row 2 4 6 0] right top
    set x [expr {$right + 1.5}]
    set bbox [place m1 sg13_hv_nmos $x $y_row w 0.45 l 0.45 nf 1]
    set x [expr {[lindex $bbox 2] + 1.0}]
    set bbox [place m11 sg13_hv_nmos $x $y_row w 0.45 l 0.45 nf 1]

    # inverter and nand stack, whose inner nodes stay inside one diffusion
    set x [expr {[lindex $bbox 2] + 2.0}]
    set bbox [place m18 sg13_hv_nmos $x $y_row w 0.45 l 0.45 nf 1]
    set x [expr {[lindex $bbox 2] + 1.0}]
    set bbox [place nand_n sg13_hv_nmos $x $y_row w 1 l 0.45 nf 3]
    set x [expr {[lindex $bbox 2] + 1.0}]
    set bbox [place m26 sg13_hv_nmos $x $y_row w 1 l 0.45 nf 1]
    set nmos_right [expr {[lindex $bbox 2] + 1.0}]

    set drain [bundle [expr {$row_top + 0.5}] {load_p tail load_n ib vss unbiased second pd_n out_n out}]

    foreach dummy {pair_dummy_west pair_dummy_east mirror_dummy_west mirror_dummy_east} {
        strap_dummy $dummy $y_tie_bottom
    }
    link_all $gate [gates pair 4] {inp inn inn inp}
    link_all $drain [diffusions pair 4] {load_p tail load_n tail load_p}
    # each mirror gate has its own stub, because the generator's joined
    # gates put their metal2 strap 0.15 um from the drain vias (M2.b)
    foreach point [gates mirror 6] {
        link $gate ib $point
    }
    link_all $drain [diffusions mirror 6] {ib vss tail vss unbiased vss second}
    link_all $drain [diffusions m1 1] {ib vss}
    link $gate pd [label_at m1 G]
    link_all $drain [diffusions m11 1] {second vss}
    link $gate unbiased [label_at m11 G]
    link_all $drain [diffusions m18 1] {pd_n vss}
    link $gate pd [label_at m18 G]
    link_all $gate [gates nand_n 3] {second ready pd_n}
    set points [diffusions nand_n 3]
    link $drain out_n [lindex $points 0]
    link $drain vss [lindex $points 3]
    link_all $drain [diffusions m26 1] {out vss}
    link $gate out_n [label_at m26 G]

    # PMOS band in one well, tied to vdd along its bottom and top
    set y_last [dict get $drain out]
    lappend pin_slots [expr {$y_last + 0.8}] [expr {$y_last + 1.8}]
    set y_nwell [expr {$y_last + 0.8}]
    set y_tie_well [expr {$y_nwell + $margin}]
    set gate [bundle [expr {$y_tie_well + 1.4}] {load_p load_n pd second ready pd_n out_n}]
    set y_row [expr {[dict get $gate out_n] + 0.8 - $margin}]
    lappend pin_slots [expr {$y_row + 0.4}] [expr {$y_row + 1.4}]

    # loads D A B B A D above the input pair: each single-finger load is
    # split in two (1.25 um for M5 and M6, 1 um for M7 and M8) to give the
    # row a common centroid, and LVS merges the halves again
    set x [expr {$left - $margin}]
    lassign [matched_row diode sg13_hv_pmos $x $y_row 1.25 2 4 $margin] right row_top
    set x [expr {$right + 1.0 - 2 * $margin}]
    lassign [matched_row cross sg13_hv_pmos $x $y_row 1 2 4 $margin] right top
    set x [expr {$right + 2.0 - 2 * $margin}]
    set bbox [place m9 sg13_hv_pmos $x $y_row w 2.25 l 2 nf 2]
    set row_top [expr {max($row_top, [lindex $bbox 3])}]
    set x [expr {[lindex $bbox 2] + 2.0 - 2 * $margin}]
    set bbox [place m19 sg13_hv_pmos $x $y_row w 0.9 l 0.45 nf 1]
    set x [expr {[lindex $bbox 2] + 1.0 - 2 * $margin}]
    set bbox [place nand_p sg13_hv_pmos $x $y_row w 0.9 l 0.45 nf 3]
    set x [expr {[lindex $bbox 2] + 1.0 - 2 * $margin}]
    set bbox [place m27 sg13_hv_pmos $x $y_row w 2 l 0.45 nf 1]
    set row_top [expr {max($row_top, [lindex $bbox 3]) - $margin}]

    set drain [bundle [expr {$row_top + 0.5}] {load_p vdd load_n second pd_n out_n out}]

    foreach dummy {diode_dummy_west diode_dummy_east cross_dummy_west cross_dummy_east} {
        strap_dummy $dummy $y_tie_well
    }
    link_all $gate [gates diode 4] {load_p load_n load_n load_p}
    link_all $drain [diffusions diode 4] {load_p vdd load_n vdd load_p}
    link_all $gate [gates cross 4] {load_n load_p load_p load_n}
    link_all $drain [diffusions cross 4] {load_p vdd load_n vdd load_p}
    link_all $gate [gates m9 2] {load_p load_p}
    link_all $drain [diffusions m9 2] {second vdd second}
    link_all $drain [diffusions m19 1] {pd_n vdd}
    link $gate pd [label_at m19 G]
    link_all $gate [gates nand_p 3] {second ready pd_n}
    link_all $drain [diffusions nand_p 3] {out_n vdd out_n vdd}
    link_all $drain [diffusions m27 1] {out vdd}
    link $gate out_n [label_at m27 G]

    # M13 sets the cell width, its 100 um gate runs along the top
    set gate [bundle [expr {[dict get $drain out] + 1.0}] {vss}]
    set y_row [expr {[dict get $gate vss] + 0.8 - $margin}]
    set bbox [place m13 sg13_hv_pmos [expr {$left - $margin}] $y_row w 0.45 l 100 nf 1]
    set pmos_right [expr {[lindex $bbox 2] - $margin}]
    set drain [bundle [expr {[lindex $bbox 3] - $margin + 0.5}] {unbiased vdd}]
    link_all $drain [diffusions m13 1] {unbiased vdd}
    link $gate vss [label_at m13 G]

    set y_tie_top [expr {[dict get $drain vdd] + 0.5}]
    rect nwell [expr {$left - $margin}] $y_nwell [expr {$pmos_right + $margin}] \
        [expr {$y_tie_top + 0.6 + $margin}]

    # ties, joined to the supply trunks on metal1
    foreach {kind net y right} [list p vss $y_tie_bottom $nmos_right n vdd $y_tie_well $pmos_right \
            n vdd $y_tie_top $pmos_right] {
        tie $left $y $right [expr {$y + 0.6}] hv$kind
        rect m1 [expr {$trunk_x($net) - 0.15}] $y $left [expr {$y + 0.6}]
        via1 $trunk_x($net) [expr {$y + 0.3}]
        reach_trunk $net [expr {$y + 0.3}]
    }

    draw_tracks

    # pins on metal3 at the west edge in port order, at heights free of tracks
    set index 1
    foreach net $ports y $pin_slots {
        rect m3 0 [expr {$y - 0.15}] [expr {$trunk_x($net) + 0.15}] [expr {$y + 0.15}]
        via2 $trunk_x($net) $y
        reach_trunk $net $y
        box 0um [um [expr {$y - 0.15}]] 0.3um [um [expr {$y + 0.15}]]
        label $net w m3
        port make $index
        incr index
    }

    foreach net [array names trunk_span] {
        lassign $trunk_span($net) low high
        rect m2 [expr {$trunk_x($net) - 0.15}] [expr {$low - 0.15}] \
            [expr {$trunk_x($net) + 0.15}] [expr {$high + 0.15}]
    }

    select top cell
}

# top cell

# centre of a pin label
proc core::pin_centre {cell name} {
    terminal $cell $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
        error "no label $name in $cell"
    }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc core::top {} {
    set ports {vdd vss pd ready trim3 trim2 trim1 trim0 vref ib vdd_ok}

    # Both cells keep 0.1 um inside the boundary, because the GDS grows some
    # implants beyond the bounding box that Magic reports.
    set margin 0.1
    load trim_divider
    select top cell
    lassign [box values] west south east north
    set shift_x [expr {$margin - $west}]
    set shift_y [expr {$margin - $south}]
    set east [expr {$east + $shift_x}]
    set north [expr {$north + $shift_y + $margin}]
    foreach name {pd vdd vss vtap trim0 trim1 trim2 trim3 vdd_ok} {
        dict set divider_y $name [expr {[lindex [pin_centre trim_divider $name] 1] + $shift_y}]
    }

    # Metal2 channel tracks, each from its highest pin down to its port at
    # the south edge. vdd_ok runs between trim0 and pd and vref beside vss,
    # to keep the output's edges off the comparator's inputs.
    set tracks {trim3 0.3 trim2 0.3 trim1 0.3 trim0 0.3 vdd_ok 0.3 pd 0.3 vdd 1.0 vss 1.0 vref 0.3 ib 0.3 ready 0.3}
    set x [expr {$east + 0.45}]
    set previous 0.3
    foreach {net width} $tracks {
        set x [expr {$x + ($previous + $width) / 2.0 + 0.5}]
        dict set track_x $net $x
        dict set track_width $net $width
        set previous $width
    }
    set comparator_x [expr {$x + 1.0}]

    # comparator input level with vtap, which crosses the channel straight
    foreach name {vdd vss pd ready inp inn ib out} net {vdd vss pd ready vtap vref ib vdd_ok} {
        dict set comparator_y $net [lindex [pin_centre comparator $name] 1]
    }
    set comparator_y0 [expr {[dict get $divider_y vtap] - [dict get $comparator_y vtap]}]
    dict for {net y} $comparator_y {
        dict set comparator_y $net [expr {$y + $comparator_y0}]
    }
    load comparator
    select top cell
    lassign [box values] comparator_west - comparator_east
    set boundary_east [expr {$comparator_x + $comparator_east - $comparator_west + $margin}]

    cellname create sense_core
    load sense_core
    box values 0 0 0 0
    place trim_divider $shift_x $shift_y
    place comparator $comparator_x $comparator_y0
    box values 0 0 [um $boundary_east] [um $north]
    units internal
    property FIXED_BBOX [box values]
    units microns

    set y [dict get $divider_y vtap]
    rect m3 [expr {$east - 0.3}] [expr {$y - 0.15}] [expr {$comparator_x + 0.3}] [expr {$y + 0.15}]

    foreach {net width} $tracks {
        set x [dict get $track_x $net]
        set highest 0
        if {[dict exists $divider_y $net]} {
            set y [dict get $divider_y $net]
            rect m3 [expr {$east - 0.3}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            via $x $y 2 3
            set highest [expr {max($highest, $y)}]
        }
        if {[dict exists $comparator_y $net]} {
            set y [dict get $comparator_y $net]
            rect m3 $x [expr {$y - 0.15}] [expr {$comparator_x + 0.3}] [expr {$y + 0.15}]
            via $x $y 2 3
            set highest [expr {max($highest, $y)}]
        }
        set half [expr {$width / 2.0}]
        rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$highest + max($half, 0.2)}]
    }

    # ports at the south end of their tracks, in the schematic's order
    set index 1
    foreach net $ports {
        set x [dict get $track_x $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        box values [um [expr {$x - $half}]] 0 [um [expr {$x + $half}]] 1um
        label $net s m2
        select area label
        port make $index
        incr index
    }
}

# Magic writes rhigh and rppd without EXTBlock (111/0), and rhigh without
# nSD (7/0), which the kit's rules need to recognise these resistors. Both
# layers are added as copies of the pSD that Magic draws over each resistor.
set core::markers {
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
implant = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
bodies = {"rhigh": db.Region(), "rppd": db.Region()}
shapes = top.begin_shapes_rec(layout.layer(128, 0))
while not shapes.at_end():
    kind = shapes.cell().name.split("_")[0]
    if kind in bodies:
        bodies[kind].insert(shapes.shape().polygon.transformed(shapes.trans()))
    shapes.next()
if any(region.is_empty() for region in bodies.values()):
    sys.exit(f"{path}: no rhigh or no rppd body found")
for kind, body in bodies.items():
    if implant.interacting(body).is_empty():
        sys.exit(f"{path}: no pSD over the {kind} bodies")
blocked = implant.interacting(bodies["rhigh"] + bodies["rppd"])
if not blocked.interacting(active).is_empty():
    sys.exit(f"{path}: the pSD over a resistor reaches an active area")
top.shapes(layout.layer(111, 0)).insert(blocked)
top.shapes(layout.layer(7, 0)).insert(implant.interacting(bodies["rhigh"]))
layout.write(path)
}

set core::picture {
import sys
import klayout.lay as lay

gds, png, properties = sys.argv[1:4]
shown = {"Activ", "GatPoly", "PolyRes", "NWell", "MIM", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"}
view = lay.LayoutView()
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
layer = view.begin_layers()
while not layer.at_end():
    entry = layer.current()
    entry.visible = entry.name.endswith(".drawing") and entry.name.split(".")[0] in shown
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 400)
}

# write

proc core::write {} {
    variable markers
    variable picture
    set path build/layout/sense_core.gds
    file mkdir [file dirname $path]

    # Only the top is written. A second gds write in the same session loses
    # the pSD over the resistors, so leaf files would come from separate runs.
    load sense_core
    gds write $path
    exec $::env(PYTHON_EXE) - $path << $markers 2>@ stderr

    set properties $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
    exec $::env(PYTHON_EXE) - $path doc/sense_core_layout.png $properties << $picture 2>@ stderr
}

# magic exits with 0 after an error in a script, so a failed run exits by
# hand and leaves no GDS behind
file delete -force build/layout/sense_core.gds
drc off
if {[catch {core::divider; comparator::draw; core::top; core::write} message]} {
    file delete -force build/layout/sense_core.gds
    puts stderr "sense_core.tcl: $message"
    exit 1
}
exit 0
