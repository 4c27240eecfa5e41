#!/usr/bin/env tclsh
# usage: tclsh layout/rules.tcl LAYOUT.gds ?TOPCELL?
# exit status 0 when both rules pass, 1 on a violation, 2 when the layout cannot be measured
package require Tcl 8.6

# definitions
#
# The layout is flattened from its top cell. Only the drawing datatypes are
# read, as the kit's deck reads them, and every shape is taken as the union of
# rectangles on integer database units.
#
# N+ area outside a well is Activ (1/0) not covered by pSD (14/0), nSD:block
# (7/21), NWell (31/0) or PWell:block (46/21). Thick oxide (ThickGateOx 44/0)
# changes nothing, so sg13_hv NMOS diffusion counts as N+ like thin-oxide
# diffusion. nSD (7/0) and EXTBlock (111/0) are not read, because Activ is N+
# wherever pSD is absent and EXTBlock only steers extraction. Gate channels
# count as N+ area, as in the kit's nactiv.
#
# A substrate tie is a connected piece of Activ under pSD and outside NWell
# and PWell:block that holds at least one Cont (6/0). Pieces that overlap or
# share an edge are connected. P+ Activ with no contact is not a tie, which is
# stricter than the kit's ptap.
#
# LU.b distance is Euclidean, from any point of N+ area to the nearest point
# of any tie. The farthest point is found by branch and bound, so it is a true
# worst case and not a sample. It is reported to within 1 nm, and whether it
# lies beyond 20 um is decided to half a database unit.
#
# A wide line is the part of a metal that a square wider than the rule's width
# fits into (the opening that the kit's deck builds by sizing down and up).
# Each outline edge of that part is paired with the first facing edge of the
# same metal across empty space (its own shape across a notch included). The
# run is the length over which the two edges face each other, after nearer
# edges have shielded farther ones. A pair counts when the run is above the
# rule's run length, and the space is the distance between the two edges.
#
# Not measured: corner-to-corner spaces, which have no run; non-Manhattan
# shapes and round path ends, which stop the script; the edge where a wide
# part meets a narrow stub of the same shape, which lies inside the metal and
# which the kit's deck does pair; the IND (27/0) exemption of TM2.bR; the
# DigiSub (60/0) ring of the kit's pwell; filler and pin datatypes; spaces
# beyond twice the largest space of the layer, which are reported as none.

namespace eval rules {
    variable layers {
        Activ 1/0 GatPoly 5/0 Cont 6/0 nSDblock 7/21 Metal1 8/0 Metal2 10/0
        pSD 14/0 Via1 19/0 Via2 29/0 Metal3 30/0 NWell 31/0 PWellblock 46/21
        Via3 49/0 Metal4 50/0 Via4 66/0 Metal5 67/0 TopVia1 125/0
        TopMetal1 126/0 TopVia2 133/0 TopMetal2 134/0
    }

    # kit rule, layer, wider than, run above, space (um)
    variable spacing_rules {
        M1.e Metal1 0.3 1.0 0.22
        M1.f Metal1 10.0 10.0 0.6
        M2.e Metal2 0.39 1.0 0.24
        M2.f Metal2 10.0 10.0 0.6
        M3.e Metal3 0.39 1.0 0.24
        M3.f Metal3 10.0 10.0 0.6
        M4.e Metal4 0.39 1.0 0.24
        M4.f Metal4 10.0 10.0 0.6
        M5.e Metal5 0.39 1.0 0.24
        M5.f Metal5 10.0 10.0 0.6
        TM2.bR TopMetal2 5.0 50.0 5.0
    }

    variable tie_limit 20.0

    # cut layer, the layers that must be below and above it
    variable cuts {
        Cont {Activ Metal1} Via1 {Metal1 Metal2} Via2 {Metal2 Metal3}
        Via3 {Metal3 Metal4} Via4 {Metal4 Metal5} TopVia1 {Metal5 TopMetal1}
        TopVia2 {TopMetal1 TopMetal2}
    }
}

# gds reading

# record type, data type expected (0 none, 1 bits, 2 int2, 3 int4, 5 real8, 6 ascii)
namespace eval rules {
    variable record_types {
        0 2 1 2 2 6 3 5 4 0 5 2 6 6 7 0 8 0 9 0 10 0 11 0 12 0 13 2 14 2 15 3
        16 3 17 0 18 6 19 2 21 0 22 2 23 1 25 6 26 1 27 5 28 5 31 6 32 6 33 2
        34 2 35 6 38 1 42 2 43 2 44 6 45 0 46 2 47 3 48 3 49 3 50 2 51 2 52 1
        54 2 55 6 56 0 57 2 58 6 59 2
    }
}

proc rules::real8 {data offset} {
    binary scan $data @${offset}cu1cu7 head mantissa_bytes
    set mantissa 0.0
    foreach byte $mantissa_bytes {
        set mantissa [expr {$mantissa * 256.0 + $byte}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, ($head & 0x7f) - 64)}]
    if {$head & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

proc rules::read_gds {path wanted} {
    variable record_types
    if {![file exists $path]} {
        error "no layout at $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is not a readable file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "$path is empty"
    }

    set cells [dict create]
    set position 0
    set context library
    set count 0
    set ended 0
    set units {}
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "$path is cut short at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$count == 0 && ($length != 6 || $type != 0 || $datatype != 2)} {
            error "$path is not a GDS stream (no HEADER record)"
        }
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            error "$path is garbled at byte $position (record length $length)"
        }
        if {![dict exists $record_types $type] || [dict get $record_types $type] != $datatype} {
            error "$path is garbled at byte $position (record $type, data type $datatype)"
        }
        incr count
        set body [expr {$position + 4}]
        set words [expr {($length - 4) / 4}]

        switch -- $context {
            library {
                if {$type ni {0 1 2 3 4 5 31 32 34 35 50 51 54 55 56 57 58 59}} {
                    error "$path is garbled at byte $position (record $type outside a structure)"
                }
                switch -- $type {
                    3 {
                        if {$length != 20} {
                            error "$path has a garbled UNITS record"
                        }
                        set meters [real8 $data [expr {$body + 8}]]
                        set units [expr {$meters * 1e6}]
                    }
                    4 {
                        set ended 1
                        incr position $length
                        break
                    }
                    5 {
                        if {$units eq ""} {
                            error "$path has a structure before its UNITS record"
                        }
                        set context structure
                        set name ""
                        set shapes [dict create]
                        set references {}
                        set faults {}
                    }
                }
            }
            structure {
                switch -- $type {
                    6 {
                        set name [string trimright [string range $data $body [expr {$position + $length - 1}]] \0]
                        if {[dict exists $cells $name]} {
                            error "$path defines cell $name twice"
                        }
                    }
                    7 {
                        if {$name eq ""} {
                            error "$path has a structure with no name"
                        }
                        dict set cells $name [dict create shapes $shapes references $references faults $faults]
                        set context library
                    }
                    8 - 9 - 10 - 11 {
                        set context element
                        set element $type
                        set layer ""
                        set datatype_number ""
                        set points {}
                        set width 0
                        set path_type 0
                        set begin_extension 0
                        set end_extension 0
                        set reference ""
                        set flags 0
                        set magnification 1.0
                        set angle 0.0
                        set columns 1
                        set rows 1
                    }
                    12 - 21 - 45 {
                        set context skip
                    }
                    52 {}
                    default {
                        error "$path is garbled at byte $position (record $type inside a structure)"
                    }
                }
            }
            skip {
                if {$type == 17} {
                    set context structure
                } elseif {$type in {4 5 6 7 8 9 10 11}} {
                    error "$path is garbled at byte $position (element not closed)"
                }
            }
            element {
                switch -- $type {
                    13 {binary scan $data @${body}Su layer}
                    14 {binary scan $data @${body}Su datatype_number}
                    15 {binary scan $data @${body}I width}
                    16 {binary scan $data @${body}I$words points}
                    18 {set reference [string trimright [string range $data $body [expr {$position + $length - 1}]] \0]}
                    19 {binary scan $data @${body}SS columns rows}
                    26 {binary scan $data @${body}Su flags}
                    27 {set magnification [real8 $data $body]}
                    28 {set angle [real8 $data $body]}
                    33 {binary scan $data @${body}S path_type}
                    48 {binary scan $data @${body}I begin_extension}
                    49 {binary scan $data @${body}I end_extension}
                    17 {
                        set context structure
                        if {$element in {8 9}} {
                            if {$layer eq "" || $datatype_number eq "" || [llength $points] < ($element == 8 ? 6 : 2)} {
                                error "$path has a shape with no layer or points in cell $name"
                            }
                            set key $layer/$datatype_number
                            if {[dict exists $wanted $key]} {
                                set layer_name [dict get $wanted $key]
                                if {$element == 8} {
                                    set pieces [polygon_rectangles $points]
                                } else {
                                    set pieces [path_rectangles $points $width $path_type $begin_extension $end_extension]
                                }
                                if {[lindex $pieces 0] eq "error"} {
                                    lappend faults "[lindex $pieces 1] on $layer_name in cell $name\
                                        near ([um [lindex $points 0] $units], [um [lindex $points 1] $units])"
                                } else {
                                    dict lappend shapes $layer_name {*}$pieces
                                }
                            }
                        } else {
                            if {$reference eq "" || [llength $points] < 2} {
                                error "$path has a reference with no cell or place in cell $name"
                            }
                            if {$flags & 0x0006} {
                                error "$path uses absolute magnification or angle in cell $name"
                            }
                            if {$element == 11 && ([llength $points] != 6 || $columns < 1 || $rows < 1)} {
                                error "$path has a garbled array of $reference in cell $name"
                            }
                            if {$element == 10} {
                                set columns 1
                                set rows 1
                            }
                            lappend references [list $reference [expr {($flags & 0x8000) != 0}] \
                                $magnification $angle $columns $rows $points]
                        }
                    }
                    4 - 5 - 6 - 7 - 8 - 9 - 10 - 11 {
                        error "$path is garbled at byte $position (element not closed)"
                    }
                }
            }
        }
        incr position $length
    }
    if {!$ended} {
        error "$path is cut short (no ENDLIB)"
    }
    if {[string trim [string range $data $position end] \0] ne ""} {
        error "$path holds data after ENDLIB"
    }
    if {[dict size $cells] == 0} {
        error "$path holds no cells"
    }
    return [dict create units $units cells $cells]
}

proc rules::um {value units} {
    format %.3f [expr {$value * $units}]
}

# rectangles of a manhattan polygon by even-odd slabs
proc rules::polygon_rectangles {points} {
    if {[lindex $points 0] != [lindex $points end-1] || [lindex $points 1] != [lindex $points end]} {
        lappend points [lindex $points 0] [lindex $points 1]
    }
    if {[llength $points] == 10} {
        lassign $points ax ay bx by cx cy dx dy
        if {($ax == $bx && $by == $cy && $cx == $dx && $dy == $ay) ||
            ($ay == $by && $bx == $cx && $cy == $dy && $dx == $ax)} {
            set x1 [expr {min($ax, $cx)}]
            set x2 [expr {max($ax, $cx)}]
            set y1 [expr {min($ay, $cy)}]
            set y2 [expr {max($ay, $cy)}]
            if {$x1 == $x2 || $y1 == $y2} {
                return {}
            }
            return [list $x1 $y1 $x2 $y2]
        }
    }

    set verticals {}
    set levels {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 == $x2 && $y1 != $y2} {
            lappend verticals [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
            lappend levels $y1 $y2
        } elseif {$y1 != $y2} {
            return [list error "non-Manhattan polygon"]
        }
    }
    set levels [lsort -integer -unique $levels]
    set verticals [lsort -integer -index 1 $verticals]
    set rectangles {}
    set active {}
    set next 0
    set count [llength $verticals]
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        set kept {}
        foreach edge $active {
            if {[lindex $edge 2] > $bottom} {
                lappend kept $edge
            }
        }
        set active $kept
        while {$next < $count && [lindex $verticals $next 1] <= $bottom} {
            if {[lindex $verticals $next 2] > $bottom} {
                lappend active [lindex $verticals $next]
            }
            incr next
        }
        set crossings [lsort -integer [lmap edge $active {lindex $edge 0}]]
        foreach {left right} $crossings {
            if {$right ne "" && $left < $right} {
                lappend rectangles $left $bottom $right $top
            }
        }
    }
    return $rectangles
}

proc rules::path_rectangles {points width path_type begin_extension end_extension} {
    set width [expr {abs($width)}]
    if {$width == 0} {
        return {}
    }
    if {$path_type == 1} {
        return [list error "round-ended path"]
    }
    set below [expr {$width / 2}]
    set above [expr {$width - $below}]
    switch -- $path_type {
        2 {
            set begin_extension $below
            set end_extension $below
        }
        4 {}
        default {
            set begin_extension 0
            set end_extension 0
        }
    }
    set rectangles {}
    set last [expr {[llength $points] / 2 - 2}]
    set index 0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        set start [expr {$index == 0 ? $begin_extension : $below}]
        set end [expr {$index == $last ? $end_extension : $below}]
        if {$y1 == $y2 && $x1 != $x2} {
            if {$x1 > $x2} {
                lassign [list $x2 $x1 $end $start] x1 x2 start end
            }
            lappend rectangles [expr {$x1 - $start}] [expr {$y1 - $below}] [expr {$x2 + $end}] [expr {$y1 + $above}]
        } elseif {$x1 == $x2 && $y1 != $y2} {
            if {$y1 > $y2} {
                lassign [list $y2 $y1 $end $start] y1 y2 start end
            }
            lappend rectangles [expr {$x1 - $below}] [expr {$y1 - $start}] [expr {$x1 + $above}] [expr {$y2 + $end}]
        } elseif {$x1 != $x2 || $y1 != $y2} {
            return [list error "non-Manhattan path"]
        }
        incr index
    }
    return $rectangles
}

# flattening

proc rules::top_cell {library requested} {
    set cells [dict get $library cells]
    if {$requested ne ""} {
        if {![dict exists $cells $requested]} {
            error "no cell $requested in the layout"
        }
        return $requested
    }
    set used {}
    dict for {name cell} $cells {
        foreach reference [dict get $cell references] {
            dict set used [lindex $reference 0] 1
        }
    }
    set tops [lsort [lmap name [dict keys $cells] {
        if {[dict exists $used $name]} continue
        set name
    }]]
    if {[llength $tops] != 1} {
        set listed [join [lrange $tops 0 4] {, }]
        if {[llength $tops] > 5} {
            append listed ", ..."
        }
        error "the layout has [llength $tops] top cells ($listed), name one"
    }
    return [lindex $tops 0]
}

# rectangles of one instance: reflect about x, magnify, rotate, move
proc rules::transform {rectangles reflect magnification angle dx dy} {
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "an instance is rotated by $angle degrees"
    }
    set quarter [expr {$quarter % 4}]
    set sign [expr {$reflect ? -1 : 1}]
    set result {}
    set integer [expr {$magnification == 1.0}]
    foreach {x1 y1 x2 y2} $rectangles {
        set y1 [expr {$sign * $y1}]
        set y2 [expr {$sign * $y2}]
        if {!$integer} {
            set x1 [expr {round($x1 * $magnification)}]
            set y1 [expr {round($y1 * $magnification)}]
            set x2 [expr {round($x2 * $magnification)}]
            set y2 [expr {round($y2 * $magnification)}]
        }
        switch -- $quarter {
            0 {lappend result [expr {min($x1, $x2) + $dx}] [expr {min($y1, $y2) + $dy}] \
                   [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]}
            1 {lappend result [expr {min(-$y1, -$y2) + $dx}] [expr {min($x1, $x2) + $dy}] \
                   [expr {max(-$y1, -$y2) + $dx}] [expr {max($x1, $x2) + $dy}]}
            2 {lappend result [expr {min(-$x1, -$x2) + $dx}] [expr {min(-$y1, -$y2) + $dy}] \
                   [expr {max(-$x1, -$x2) + $dx}] [expr {max(-$y1, -$y2) + $dy}]}
            3 {lappend result [expr {min($y1, $y2) + $dx}] [expr {min(-$x1, -$x2) + $dy}] \
                   [expr {max($y1, $y2) + $dx}] [expr {max(-$x1, -$x2) + $dy}]}
        }
    }
    return $result
}

proc rules::flatten {library name {path {}}} {
    variable flat
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    if {$name in $path} {
        error "cell $name contains itself"
    }
    set cells [dict get $library cells]
    if {![dict exists $cells $name]} {
        error "cell [lindex $path end] places cell $name, which the layout does not define"
    }
    set cell [dict get $cells $name]
    if {[llength [dict get $cell faults]]} {
        error "[lindex [dict get $cell faults] 0], which is not measured"
    }
    set shapes [dict get $cell shapes]
    foreach reference [dict get $cell references] {
        lassign $reference child reflect magnification angle columns rows points
        set child_shapes [flatten $library $child [linsert $path end $name]]
        lassign $points x0 y0 xc yc xr yr
        for {set column 0} {$column < $columns} {incr column} {
            for {set row 0} {$row < $rows} {incr row} {
                if {$columns == 1 && $rows == 1} {
                    set dx $x0
                    set dy $y0
                } else {
                    set dx [expr {round($x0 + $column * ($xc - $x0) / double($columns) + $row * ($xr - $x0) / double($rows))}]
                    set dy [expr {round($y0 + $column * ($yc - $y0) / double($columns) + $row * ($yr - $y0) / double($rows))}]
                }
                dict for {layer rectangles} $child_shapes {
                    dict lappend shapes $layer {*}[transform $rectangles $reflect $magnification $angle $dx $dy]
                }
            }
        }
    }
    set flat($name) $shapes
    return $shapes
}

# spatial bins

proc rules::index {rectangles size} {
    set bins [dict create]
    set large {}
    set number 0
    foreach {x1 y1 x2 y2} $rectangles {
        set i1 [expr {$x1 / $size}]
        set i2 [expr {$x2 / $size}]
        set j1 [expr {$y1 / $size}]
        set j2 [expr {$y2 / $size}]
        if {($i2 - $i1 + 1) * ($j2 - $j1 + 1) > 1024} {
            lappend large $number
        } else {
            for {set i $i1} {$i <= $i2} {incr i} {
                for {set j $j1} {$j <= $j2} {incr j} {
                    dict lappend bins $i,$j $number
                }
            }
        }
        incr number
    }
    return [list $size $bins $large]
}

# numbers of the rectangles whose bins meet a box, some more than once
proc rules::near {index x1 y1 x2 y2} {
    lassign $index size bins found
    set i2 [expr {$x2 / $size}]
    set j2 [expr {$y2 / $size}]
    for {set i [expr {$x1 / $size}]} {$i <= $i2} {incr i} {
        for {set j [expr {$y1 / $size}]} {$j <= $j2} {incr j} {
            if {[dict exists $bins $i,$j]} {
                lappend found {*}[dict get $bins $i,$j]
            }
        }
    }
    return $found
}

# rectangle booleans

proc rules::subtract {pieces cutters} {
    foreach {cx1 cy1 cx2 cy2} $cutters {
        set kept {}
        foreach {x1 y1 x2 y2} $pieces {
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
                lappend kept $x1 $y1 $x2 $y2
                continue
            }
            if {$cy1 > $y1} {
                lappend kept $x1 $y1 $x2 $cy1
            }
            if {$cy2 < $y2} {
                lappend kept $x1 $cy2 $x2 $y2
            }
            set low [expr {max($y1, $cy1)}]
            set high [expr {min($y2, $cy2)}]
            if {$cx1 > $x1} {
                lappend kept $x1 $low $cx1 $high
            }
            if {$cx2 < $x2} {
                lappend kept $cx2 $low $x2 $high
            }
        }
        set pieces $kept
        if {[llength $pieces] == 0} {
            break
        }
    }
    return $pieces
}

proc rules::overlapping {rectangles index x1 y1 x2 y2} {
    set result {}
    foreach number [lsort -integer -unique [near $index $x1 $y1 $x2 $y2]] {
        lassign [lrange $rectangles [expr {4 * $number}] [expr {4 * $number + 3}]] cx1 cy1 cx2 cy2
        if {$cx1 < $x2 && $cx2 > $x1 && $cy1 < $y2 && $cy2 > $y1} {
            lappend result $cx1 $cy1 $cx2 $cy2
        }
    }
    return $result
}

proc rules::minus {rectangles cutters size} {
    if {[llength $cutters] == 0} {
        return $rectangles
    }
    set index [index $cutters $size]
    set result {}
    foreach {x1 y1 x2 y2} $rectangles {
        lappend result {*}[subtract [list $x1 $y1 $x2 $y2] [overlapping $cutters $index $x1 $y1 $x2 $y2]]
    }
    return $result
}

proc rules::and {rectangles others size} {
    if {[llength $others] == 0} {
        return {}
    }
    set index [index $others $size]
    set result {}
    foreach {x1 y1 x2 y2} $rectangles {
        foreach {cx1 cy1 cx2 cy2} [overlapping $others $index $x1 $y1 $x2 $y2] {
            lappend result [expr {max($x1, $cx1)}] [expr {max($y1, $cy1)}] \
                [expr {min($x2, $cx2)}] [expr {min($y2, $cy2)}]
        }
    }
    return $result
}

# LU.b

proc rules::nearest {px py candidates} {
    set best Inf
    foreach {x1 y1 x2 y2} $candidates {
        set dx [expr {max($x1 - $px, $px - $x2, 0)}]
        set dy [expr {max($y1 - $py, $py - $y2, 0)}]
        set best [expr {min($best, hypot($dx, $dy))}]
    }
    return $best
}

# ties whose bins lie within a growing window, until the nearest one found is inside it
proc rules::nearest_tie {px py ties index} {
    set radius [lindex $index 0]
    while 1 {
        set x1 [expr {int(floor($px - $radius))}]
        set y1 [expr {int(floor($py - $radius))}]
        set x2 [expr {int(ceil($px + $radius))}]
        set y2 [expr {int(ceil($py + $radius))}]
        set best [nearest $px $py [overlapping $ties $index [expr {$x1 - 1}] [expr {$y1 - 1}] \
            [expr {$x2 + 1}] [expr {$y2 + 1}]]]
        if {$best <= $radius} {
            return $best
        }
        set radius [expr {2 * $radius}]
    }
}

# a box is done when it cannot beat the worst point found by more than the
# tolerance, nor carry the worst across the limit
proc rules::settled {upper floor limit tolerance} {
    expr {$upper <= $floor + 0.5 || ($upper <= $floor + $tolerance && ($upper <= $limit || $floor > $limit))}
}

# each tie's farthest point of a box is a corner, so the least of those bounds the box
proc rules::upper_bound {x1 y1 x2 y2 candidates} {
    set upper Inf
    foreach {tx1 ty1 tx2 ty2} $candidates {
        set dx [expr {max($tx1 - $x1, $x2 - $tx2, 0)}]
        set dy [expr {max($ty1 - $y1, $y2 - $ty2, 0)}]
        set upper [expr {min($upper, hypot($dx, $dy))}]
    }
    return $upper
}

# the point of a piece farthest from every tie, if farther than floor; the
# search stops within tolerance of the worst, but never leaves the limit undecided
proc rules::farthest {piece ties index floor limit tolerance} {
    lassign $piece x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set half_diagonal [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
    set center [nearest_tie $cx $cy $ties $index]
    set bound [expr {$center + $half_diagonal}]
    if {$bound <= $floor} {
        return {}
    }
    set candidates [overlapping $ties $index [expr {int(floor($x1 - $bound)) - 1}] \
        [expr {int(floor($y1 - $bound)) - 1}] [expr {int(ceil($x2 + $bound)) + 1}] \
        [expr {int(ceil($y2 + $bound)) + 1}]]

    # boxes are split across the side that lowers the bound most, which keeps a
    # ridge between two ties from being tiled in tiny squares
    set found {}
    set stack [list [list $x1 $y1 $x2 $y2 [upper_bound $x1 $y1 $x2 $y2 $candidates]]]
    while {[llength $stack]} {
        lassign [lindex $stack end] bx1 by1 bx2 by2 upper
        set stack [lrange $stack 0 end-1]
        if {[settled $upper $floor $limit $tolerance]} {
            continue
        }
        foreach {px py} [list $bx1 $by1 $bx2 $by1 $bx1 $by2 $bx2 $by2 \
                [expr {($bx1 + $bx2) / 2.0}] [expr {($by1 + $by2) / 2.0}]] {
            set value [nearest $px $py $candidates]
            if {$value > $floor} {
                set floor $value
                set found [list $value $px $py]
            }
        }
        if {[settled $upper $floor $limit $tolerance] || max($bx2 - $bx1, $by2 - $by1) <= 0.5} {
            continue
        }
        set xm [expr {($bx1 + $bx2) / 2.0}]
        set ym [expr {($by1 + $by2) / 2.0}]
        set left [upper_bound $bx1 $by1 $xm $by2 $candidates]
        set right [upper_bound $xm $by1 $bx2 $by2 $candidates]
        set lower [upper_bound $bx1 $by1 $bx2 $ym $candidates]
        set higher [upper_bound $bx1 $ym $bx2 $by2 $candidates]
        set vertical [expr {max($left, $right)}]
        set horizontal [expr {max($lower, $higher)}]
        if {$vertical == $horizontal} {
            set vertical [expr {min($left, $right)}]
            set horizontal [expr {min($lower, $higher)}]
        }
        if {$vertical < $horizontal || ($vertical == $horizontal && $bx2 - $bx1 >= $by2 - $by1)} {
            lappend stack [list $bx1 $by1 $xm $by2 $left] [list $xm $by1 $bx2 $by2 $right]
        } else {
            lappend stack [list $bx1 $by1 $bx2 $ym $lower] [list $bx1 $ym $bx2 $by2 $higher]
        }
    }
    return $found
}

proc rules::root {parents number} {
    upvar 1 $parents parent
    while {$parent($number) != $number} {
        set parent($number) $parent($parent($number))
        set number $parent($number)
    }
    return $number
}

# pieces of P+ Activ that are joined to a piece with a contact
proc rules::tied {pplus cont size} {
    set count [expr {[llength $pplus] / 4}]
    for {set number 0} {$number < $count} {incr number} {
        set parent($number) $number
    }
    set index [index $pplus $size]
    set number 0
    foreach {x1 y1 x2 y2} $pplus {
        foreach other [lsort -integer -unique [near $index $x1 $y1 $x2 $y2]] {
            if {$other <= $number} {
                continue
            }
            lassign [lrange $pplus [expr {4 * $other}] [expr {4 * $other + 3}]] ox1 oy1 ox2 oy2
            set across [expr {min($x2, $ox2) - max($x1, $ox1)}]
            set along [expr {min($y2, $oy2) - max($y1, $oy1)}]
            if {$across >= 0 && $along >= 0 && $across + $along > 0} {
                set parent([root parent $number]) [root parent $other]
            }
        }
        incr number
    }

    set contacted {}
    if {[llength $cont]} {
        set cont_index [index $cont $size]
        set number 0
        foreach {x1 y1 x2 y2} $pplus {
            if {[llength [overlapping $cont $cont_index $x1 $y1 $x2 $y2]]} {
                dict set contacted [root parent $number] 1
            }
            incr number
        }
    }
    set ties {}
    set number 0
    foreach {x1 y1 x2 y2} $pplus {
        if {[dict exists $contacted [root parent $number]]} {
            lappend ties $x1 $y1 $x2 $y2
        }
        incr number
    }
    return $ties
}

proc rules::latchup {shapes units} {
    variable tie_limit
    set size [expr {max(1, round(10.0 / $units))}]
    foreach layer {Activ pSD nSDblock NWell PWellblock Cont} {
        set $layer [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
    }
    set wells [concat $NWell $PWellblock]
    set nplus [minus $Activ [concat $pSD $nSDblock $wells] $size]
    set ties [tied [minus [and $Activ $pSD $size] $wells $size] $Cont $size]

    set result [dict create nplus [expr {[llength $nplus] / 4}] ties [expr {[llength $ties] / 4}] \
        distance 0.0 x {} y {} failed 0]
    if {[llength $nplus] == 0} {
        return $result
    }
    if {[llength $ties] == 0} {
        lassign $nplus x1 y1
        return [dict merge $result [dict create distance Inf x $x1 y $y1 failed 1]]
    }
    set index [index $ties $size]
    set limit [expr {round($tie_limit / $units)}]
    set tolerance [expr {0.001 / $units}]
    set floor -1.0
    set worst {}
    foreach {x1 y1 x2 y2} $nplus {
        set found [farthest [list $x1 $y1 $x2 $y2] $ties $index $floor $limit $tolerance]
        if {[llength $found]} {
            set worst $found
            set floor [lindex $found 0]
        }
    }
    lassign $worst distance x y
    dict merge $result [dict create distance [expr {$distance * $units}] x $x y $y \
        failed [expr {$distance > $limit}]]
}

# wide-metal spacing

proc rules::interval_minus {intervals low high} {
    set result {}
    foreach {a b} $intervals {
        if {$high <= $a || $low >= $b} {
            lappend result $a $b
            continue
        }
        if {$low > $a} {
            lappend result $a $low
        }
        if {$high < $b} {
            lappend result $high $b
        }
    }
    return $result
}

proc rules::merge_intervals {intervals} {
    set pairs {}
    foreach {a b} $intervals {
        lappend pairs [list $a $b]
    }
    set result {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair a b
        if {[llength $result] && $a <= [lindex $result end]} {
            lset result end [expr {max($b, [lindex $result end])}]
        } else {
            lappend result $a $b
        }
    }
    return $result
}

# outline edges facing +x (direction 1) or -x (direction -1), as x, low, high
proc rules::outline {rectangles index direction} {
    set lines [dict create]
    foreach {x1 y1 x2 y2} $rectangles {
        set line [expr {$direction > 0 ? $x2 : $x1}]
        set free [list $y1 $y2]
        foreach number [near $index $line $y1 $line $y2] {
            lassign [lrange $rectangles [expr {4 * $number}] [expr {4 * $number + 3}]] ox1 oy1 ox2 oy2
            if {$oy1 >= $y2 || $oy2 <= $y1} {
                continue
            }
            if {$direction > 0 ? ($ox1 <= $line && $ox2 > $line) : ($ox1 < $line && $ox2 >= $line)} {
                set free [interval_minus $free $oy1 $oy2]
                if {[llength $free] == 0} {
                    break
                }
            }
        }
        if {[llength $free]} {
            dict lappend lines $line {*}$free
        }
    }
    set edges {}
    dict for {line spans} $lines {
        foreach {low high} [merge_intervals $spans] {
            lappend edges $line $low $high
        }
    }
    return $edges
}

# parts of an edge that a square of side width fits behind
proc rules::wide_parts {rectangles index line low high direction width} {
    if {$direction > 0} {
        set sx1 [expr {$line - $width}]
        set sx2 $line
    } else {
        set sx1 $line
        set sx2 [expr {$line + $width}]
    }
    set bottom [expr {$low - $width}]
    set top [expr {$high + $width}]
    set cover [overlapping $rectangles $index $sx1 $bottom $sx2 $top]
    set levels [list $bottom $top]
    foreach {x1 y1 x2 y2} $cover {
        if {$y1 > $bottom && $y1 < $top} {
            lappend levels $y1
        }
        if {$y2 > $bottom && $y2 < $top} {
            lappend levels $y2
        }
    }
    set levels [lsort -integer -unique $levels]
    set covered {}
    foreach y1 [lrange $levels 0 end-1] y2 [lrange $levels 1 end] {
        set spans {}
        foreach {rx1 ry1 rx2 ry2} $cover {
            if {$ry1 <= $y1 && $ry2 >= $y2} {
                lappend spans [list [expr {max($rx1, $sx1)}] [expr {min($rx2, $sx2)}]]
            }
        }
        set reach $sx1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span a b
            if {$a > $reach} {
                break
            }
            set reach [expr {max($reach, $b)}]
        }
        if {$reach >= $sx2} {
            if {[llength $covered] && [lindex $covered end] == $y1} {
                lset covered end $y2
            } else {
                lappend covered $y1 $y2
            }
        }
    }
    set parts {}
    foreach {a b} $covered {
        if {$b - $a >= $width} {
            set a [expr {max($a, $low)}]
            set b [expr {min($b, $high)}]
            if {$b > $a} {
                lappend parts $a $b
            }
        }
    }
    return $parts
}

# stretches of an edge that see an opposite edge within the window, nearest first
proc rules::visible {line low high direction opposite index window} {
    if {$direction > 0} {
        set found [near $index [expr {$line + 1}] $low [expr {$line + $window}] $high]
    } else {
        set found [near $index [expr {$line - $window}] $low [expr {$line - 1}] $high]
    }
    set candidates {}
    foreach number [lsort -integer -unique $found] {
        lassign [lrange $opposite [expr {3 * $number}] [expr {3 * $number + 2}]] other a b
        set gap [expr {$direction * ($other - $line)}]
        if {$gap > 0 && $gap <= $window && $a < $high && $b > $low} {
            lappend candidates [list $gap $a $b]
        }
    }
    set free [list $low $high]
    set stretches {}
    foreach candidate [lsort -integer -index 0 $candidates] {
        lassign $candidate gap a b
        foreach {c d} $free {
            set from [expr {max($a, $c)}]
            set to [expr {min($b, $d)}]
            if {$to > $from} {
                lappend stretches $gap $from $to
            }
        }
        set free [interval_minus $free $a $b]
        if {[llength $free] == 0} {
            break
        }
    }
    return $stretches
}

# rule entries are name, width, run, space, window in database units
proc rules::spacing {rectangles entries size} {
    set results [dict create]
    set window 0
    foreach entry $entries {
        set window [expr {max($window, [lindex $entry 4])}]
    }

    foreach transposed {0 1} {
        if {$transposed} {
            set turned {}
            foreach {x1 y1 x2 y2} $rectangles {
                lappend turned $y1 $x1 $y2 $x2
            }
            set rectangles $turned
        }
        set index [index $rectangles $size]
        set right [outline $rectangles $index 1]
        set left [outline $rectangles $index -1]
        foreach {edges opposite direction} [list $right $left 1 $left $right -1] {
            set lines {}
            foreach {line a b} $opposite {
                lappend lines $line $a $line $b
            }
            set opposite_index [index $lines $size]
            foreach {line low high} $edges {
                set stretches [visible $line $low $high $direction $opposite $opposite_index $window]
                if {[llength $stretches] == 0} {
                    continue
                }
                foreach entry $entries {
                    lassign $entry name width run space
                    set long {}
                    foreach {gap a b} $stretches {
                        if {$b - $a > $run} {
                            lappend long $gap $a $b
                        }
                    }
                    if {[llength $long] == 0} {
                        continue
                    }
                    set parts [wide_parts $rectangles $index $line $low $high $direction [expr {$width + 1}]]
                    foreach {gap a b} $long {
                        foreach {c d} $parts {
                            set from [expr {max($a, $c)}]
                            set to [expr {min($b, $d)}]
                            if {$to - $from <= $run} {
                                continue
                            }
                            if {[dict exists $results $name] && [dict get $results $name gap] <= $gap} {
                                continue
                            }
                            set across [expr {$line + $direction * $gap / 2.0}]
                            set along [expr {($from + $to) / 2.0}]
                            if {$transposed} {
                                lassign [list $along $across] across along
                            }
                            dict set results $name [dict create gap $gap run [expr {$to - $from}] \
                                x $across y $along]
                        }
                    }
                }
            }
        }
    }
    return $results
}

# layers that must be there

proc rules::missing {shapes units} {
    variable layers
    variable cuts
    set problems {}
    set present [lmap {name key} $layers {
        if {![dict exists $shapes $name] || [llength [dict get $shapes $name]] == 0} continue
        set name
    }]
    set number [dict create {*}$layers]
    if {"Activ" ni $present} {
        lappend problems "Activ ([dict get $number Activ]) is absent, so there is nothing to measure"
    } elseif {"Cont" ni $present} {
        lappend problems "Cont ([dict get $number Cont]) is absent although the layout holds Activ"
    }
    dict for {cut sides} $cuts {
        if {$cut ni $present} {
            continue
        }
        foreach side $sides {
            if {$side ni $present && !($cut eq "Cont" && $side eq "Activ")} {
                lappend problems "$side ([dict get $number $side]) is absent although the layout holds $cut ([dict get $number $cut])"
            }
        }
    }
    if {"Activ" in $present} {
        set size [expr {max(1, round(10.0 / $units))}]
        set activ [dict get $shapes Activ]
        set psd [expr {"pSD" in $present ? [dict get $shapes pSD] : {}}]
        set wells {}
        foreach layer {NWell PWellblock} {
            if {$layer in $present} {
                lappend wells {*}[dict get $shapes $layer]
            }
        }
        set blocked $psd
        if {"nSDblock" in $present} {
            lappend blocked {*}[dict get $shapes nSDblock]
        }
        if {"pSD" ni $present && [llength [minus $activ [concat $blocked $wells] $size]]} {
            lappend problems "pSD ([dict get $number pSD]) is absent although the layout holds N+ Activ outside a well"
        }

        # a PMOS with no NWell would be read as a substrate tie, so LU.b would pass on it
        if {"NWell" ni $present && "GatPoly" in $present &&
            [llength [and [and $activ $psd $size] [dict get $shapes GatPoly] $size]]} {
            lappend problems "NWell ([dict get $number NWell]) is absent although the layout holds P+ Activ under GatPoly"
        }
    }
    return $problems
}

# report

proc rules::check {path {top ""}} {
    variable layers
    variable spacing_rules
    variable tie_limit
    variable flat
    array unset flat

    set wanted [dict create]
    foreach {name key} $layers {
        dict set wanted $key $name
    }
    set library [read_gds $path $wanted]
    set units [dict get $library units]
    if {!($units > 0)} {
        error "$path has a database unit of $units um"
    }
    set top [top_cell $library $top]

    # one canonical order, so the stream's order of shapes cannot change a result or its place
    set shapes [dict create]
    set total 0
    dict for {layer rectangles} [flatten $library $top] {
        set boxes {}
        foreach {x1 y1 x2 y2} $rectangles {
            lappend boxes [list $x1 $y1 $x2 $y2]
        }
        dict set shapes $layer [concat {*}[lsort -unique $boxes]]
        incr total [llength $boxes]
    }
    if {$total == 0} {
        error "cell $top of $path holds no shape on any layer that is measured"
    }
    set problems [missing $shapes $units]
    if {[llength $problems]} {
        error [join $problems \n]
    }

    set lines [list [format "layout %s, top cell %s, %g um per database unit" $path $top $units]]

    set latchup [latchup $shapes $units]
    set distance [dict get $latchup distance]
    if {[dict get $latchup nplus] == 0} {
        lappend lines "LU.b: no N+ Activ outside a well"
    } elseif {$distance == Inf} {
        lappend lines [format "LU.b: no substrate tie for the N+ Activ at (%s, %s)" \
            [um [dict get $latchup x] $units] [um [dict get $latchup y] $units]]
    } else {
        lappend lines [format "LU.b: farthest N+ point %.3f um from a substrate tie at (%s, %s), limit %g um (%d N+ pieces, %d tie pieces)" \
            $distance [um [dict get $latchup x] $units] [um [dict get $latchup y] $units] \
            $tie_limit [dict get $latchup nplus] [dict get $latchup ties]]
    }
    set spacing_failed {}
    set by_layer [dict create]
    foreach {name layer width run space} $spacing_rules {
        dict lappend by_layer $layer [list $name $width $run $space]
    }
    dict for {layer entries} $by_layer {
        set widest [tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 3}]]
        set window [expr {round(2.0 * $widest / $units)}]
        set scaled [lmap entry $entries {
            lassign $entry name width run space
            list $name [expr {round($width / $units)}] [expr {round($run / $units)}] \
                [expr {round($space / $units)}] $window
        }]
        set rectangles [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
        if {[llength $rectangles]} {
            set results [spacing $rectangles $scaled [expr {max($window, round(2.0 / $units))}]]
        } else {
            set results {}
        }
        foreach entry $entries {
            lassign $entry name width run space
            set rule "$name: $layer wider than $width um, run above $run um"
            if {[llength $rectangles] == 0} {
                lappend lines "$rule: no $layer in the layout"
            } elseif {![dict exists $results $name]} {
                lappend lines [format "%s: none within %s um" $rule [um $window $units]]
            } else {
                set result [dict get $results $name]
                set gap [expr {[dict get $result gap] * $units}]
                lappend lines [format "%s: space %.3f um at (%s, %s), needs %g um (run %.3f um)" \
                    $rule $gap [um [dict get $result x] $units] [um [dict get $result y] $units] \
                    $space [expr {[dict get $result run] * $units}]]
                if {[dict get $result gap] < round($space / $units)} {
                    lappend spacing_failed $name
                }
            }
        }
    }

    set latchup_failed [dict get $latchup failed]
    lappend lines "verdict LU.b: [expr {$latchup_failed ? "fail" : "pass"}]"
    if {[llength $spacing_failed]} {
        lappend lines "verdict wide-metal spacing: fail ([join $spacing_failed {, }])"
    } else {
        lappend lines "verdict wide-metal spacing: pass"
    }
    return [list [expr {$latchup_failed || [llength $spacing_failed] > 0}] [join $lines \n]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh layout/rules.tcl LAYOUT.gds ?TOPCELL?"
        exit 2
    }
    if {[catch {rules::check {*}$argv} result]} {
        puts stderr "rules: $result"
        exit 2
    }
    lassign $result violated report
    puts $report
    exit $violated
}
