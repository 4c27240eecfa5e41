# GDS streams for the rule script's tests, from the text cases beside this file
#
#   cell NAME
#   box LAYER X1 Y1 X2 Y2
#   polygon LAYER X Y X Y ...
#   path LAYER WIDTH flush|extended X Y X Y ...
#   place CELL X Y ?R0|R90|R180|R270? ?mirror?
#   array CELL X Y COLUMNS ROWS XPITCH YPITCH ?R0|R90|R180|R270? ?mirror?
#
# Lengths are in um. A layer is a name below or LAYER/DATATYPE.

namespace eval rules_gds {
    variable numbers {
        Activ {1 0} GatPoly {5 0} Cont {6 0} nSD {7 0} nSDblock {7 21}
        Metal1 {8 0} Metal1pin {8 2} Metal2 {10 0} pSD {14 0} Via1 {19 0}
        Via2 {29 0} Metal3 {30 0} NWell {31 0} ThickGateOx {44 0}
        PWellblock {46 21} Via3 {49 0} Metal4 {50 0} Via4 {66 0}
        Metal5 {67 0} EXTBlock {111 0} TopVia1 {125 0} TopMetal1 {126 0}
        TopVia2 {133 0} TopMetal2 {134 0}
    }
}

proc rules_gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 2.0 ** 56))}]
    set word [expr {(($sign | $exponent) << 56) | $mantissa}]
    if {$word >= 2 ** 63} {
        set word [expr {$word - 2 ** 64}]
    }
    binary format W $word
}

proc rules_gds::record {type datatype {payload ""}} {
    if {[string length $payload] % 2} {
        append payload \0
    }
    return [binary format Sucucu [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc rules_gds::shorts {args} {
    binary format S* $args
}

proc rules_gds::longs {values} {
    binary format I* $values
}

proc rules_gds::layer {name} {
    variable numbers
    if {[dict exists $numbers $name]} {
        return [dict get $numbers $name]
    }
    if {[regexp {^(\d+)/(\d+)$} $name -> number datatype]} {
        return [list $number $datatype]
    }
    error "unknown layer $name"
}

proc rules_gds::scaled {values units} {
    lmap value $values {expr {round($value / $units)}}
}

proc rules_gds::transform {words} {
    set angle 0
    set mirror 0
    foreach word $words {
        switch -- $word {
            R0 {set angle 0}
            R90 {set angle 90}
            R180 {set angle 180}
            R270 {set angle 270}
            mirror {set mirror 1}
            default {error "unknown placement option $word"}
        }
    }
    set result [record 0x1a 1 [binary format Su [expr {$mirror ? 0x8000 : 0}]]]
    if {$angle} {
        append result [record 0x1c 5 [real8 $angle]]
    }
    return $result
}

# element records of one line of a case
proc rules_gds::element {words units} {
    set arguments [lrange $words 1 end]
    switch -- [lindex $words 0] {
        box {
            lassign $arguments name x1 y1 x2 y2
            lassign [layer $name] number datatype
            lassign [scaled [list $x1 $y1 $x2 $y2] $units] x1 y1 x2 y2
            return [record 0x08 0][record 0x0d 2 [shorts $number]][record 0x0e 2 [shorts $datatype]][record 0x10 3 \
                [longs [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]][record 0x11 0]
        }
        polygon {
            lassign [layer [lindex $arguments 0]] number datatype
            set points [scaled [lrange $arguments 1 end] $units]
            lappend points {*}[lrange $points 0 1]
            return [record 0x08 0][record 0x0d 2 [shorts $number]][record 0x0e 2 [shorts $datatype]][record 0x10 3 \
                [longs $points]][record 0x11 0]
        }
        path {
            lassign $arguments name width ends
            lassign [layer $name] number datatype
            set type [dict get {flush 0 extended 2} $ends]
            set points [scaled [lrange $arguments 3 end] $units]
            return [record 0x09 0][record 0x0d 2 [shorts $number]][record 0x0e 2 [shorts $datatype]][record 0x21 2 \
                [shorts $type]][record 0x0f 3 [longs [scaled [list $width] $units]]][record 0x10 3 \
                [longs $points]][record 0x11 0]
        }
        place {
            lassign $arguments cell x y
            return [record 0x0a 0][record 0x12 6 $cell][transform [lrange $arguments 3 end]][record 0x10 3 \
                [longs [scaled [list $x $y] $units]]][record 0x11 0]
        }
        array {
            lassign $arguments cell x y columns rows xpitch ypitch
            set corners [list $x $y [expr {$x + $columns * $xpitch}] $y $x [expr {$y + $rows * $ypitch}]]
            return [record 0x0b 0][record 0x12 6 $cell][transform [lrange $arguments 7 end]][record 0x13 2 \
                [shorts $columns $rows]][record 0x10 3 [longs [scaled $corners $units]]][record 0x11 0]
        }
    }
    error "unknown case line: $words"
}

# reversed writes every cell's elements, and the cells, in the opposite order
proc rules_gds::write {case target {reversed 0} {units 0.001}} {
    set channel [open $case r]
    set text [read $channel]
    close $channel

    set cells {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            cell {
                set current [lindex $words 1]
                dict set cells $current {}
            }
            default {
                if {$current eq ""} {
                    error "$case: a shape before the first cell"
                }
                dict lappend cells $current $words
            }
        }
    }

    set names [dict keys $cells]
    if {$reversed} {
        set names [lreverse $names]
    }
    set date [shorts 0 0 0 0 0 0 0 0 0 0 0 0]
    set stream [record 0x00 2 [shorts 600]][record 0x01 2 $date][record 0x02 6 rules]
    append stream [record 0x03 5 [real8 $units][real8 [expr {$units * 1e-6}]]]
    foreach name $names {
        append stream [record 0x05 2 $date][record 0x06 6 $name]
        set lines [dict get $cells $name]
        if {$reversed} {
            set lines [lreverse $lines]
        }
        foreach words $lines {
            append stream [element $words $units]
        }
        append stream [record 0x07 0]
    }
    append stream [record 0x04 0]

    set channel [open $target wb]
    puts -nonewline $channel $stream
    close $channel
    return $target
}
