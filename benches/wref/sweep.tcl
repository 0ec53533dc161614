# Reference pMOS width: sweep Wp until the inverter's rising and falling delays are equal

source [file join [file dirname [file normalize [info script]]] fixture.tcl]

namespace eval wref {
    # Least nfet_01v8_lvt width, where the model bins and diff/tap.2 both stop
    variable wref_n 0.420

    # Sweep grid in um, and the grid that the result is rounded to
    variable first 0.80
    variable last 2.40
    variable pitch 0.05
    variable manufacturing_grid 0.005
}

proc wref::grid {} {
    variable first
    variable last
    variable pitch
    set widths {}
    for {set index 0} {$index <= round(($last - $first) / $pitch)} {incr index} {
        lappend widths [format %.3f [expr {$first + $index * $pitch}]]
    }
    return $widths
}

proc wref::tag {width} {
    return wp[format %04d [expr {round($width * 1000)}]]
}

# Linear interpolation of y at x between two points
proc wref::between {x x0 y0 x1 y1} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The rise-minus-fall difference must change sign exactly once on the grid, from
# positive to negative, since a wider pMOS speeds the rise and slows the fall
proc wref::crossing {table} {
    set differences [lmap row $table {expr {[lindex $row 1] - [lindex $row 2]}}]
    set changes {}
    for {set index 1} {$index < [llength $table]} {incr index} {
        set before [lindex $differences [expr {$index - 1}]]
        set after [lindex $differences $index]
        if {($before > 0) != ($after > 0)} {
            lappend changes $index
        }
    }
    if {[llength $changes] != 1} {
        set widths [lmap index $changes {lindex $table $index 0}]
        error "rise and fall cross [llength $changes] times on the grid (near {$widths}), expected once"
    }
    set index [lindex $changes 0]
    lassign [lindex $table [expr {$index - 1}]] x0 rise0 fall0
    lassign [lindex $table $index] x1 rise1 fall1
    if {$rise0 <= $fall0} {
        error "fall is the slower edge below the crossing at $x0 um, so the edges are swapped"
    }

    # Width at zero difference
    return [wref::between 0.0 [expr {$rise0 - $fall0}] $x0 [expr {$rise1 - $fall1}] $x1]
}

# Rise and fall at a width inside the grid
proc wref::delays_at {table width} {
    for {set index 1} {$index < [llength $table]} {incr index} {
        lassign [lindex $table [expr {$index - 1}]] x0 rise0 fall0
        lassign [lindex $table $index] x1 rise1 fall1
        if {$width >= $x0 && $width <= $x1} {
            return [list [wref::between $width $x0 $rise0 $x1 $rise1] \
                [wref::between $width $x0 $fall0 $x1 $fall1]]
        }
    }
    error "width $width is outside the sweep grid"
}

proc wref::sweep {build} {
    variable wref_n
    variable manufacturing_grid

    # Inverters, one renamed copy per width
    set subckts {}
    set chains {}
    set names {}
    foreach width [wref::grid] {
        set tag [wref::tag $width]
        lassign [wref::schematic_inverter [file join $build schematic $tag] \
            [list -wref_n $wref_n -wref_p $width]] ports body
        set drawn [wref::widths $body]
        if {abs([dict get $drawn n] - $wref_n) > 1e-6 || abs([dict get $drawn p] - $width) > 1e-6} {
            error "schematic inv_1 for $tag has widths $drawn, expected n $wref_n p $width"
        }
        lappend subckts {*}[split [string trimright [wref::subckt_text inv_$tag $ports $body]] \n]
        lappend chains {*}[wref::chain $tag inv_$tag $ports inv_$tag $ports]
        lappend names rise_$tag fall_$tag
    }

    # One session for the whole grid
    set deck [wref::deck "wref sweep, inv_1 with a like driver and four like loads" $subckts $chains]
    set values [wref::measures [wref::run $build $deck] $names]

    set table [lmap width [wref::grid] {
        set tag [wref::tag $width]
        list $width [dict get $values rise_$tag] [dict get $values fall_$tag]
    }]
    set crossing [wref::crossing $table]
    set steps [expr {round($crossing / $manufacturing_grid)}]
    set wref_p [format %.3f [expr {$steps * $manufacturing_grid}]]
    lassign [wref::delays_at $table $wref_p] rise fall
    return [dict create table $table crossing $crossing wref_p $wref_p rise $rise fall $fall]
}

proc wref::picoseconds {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

proc wref::main {arguments} {
    variable root
    variable wref_n
    set out [file join $root wolay wref.tcl]
    set build [file join $root build wref]
    set usage "usage: tclsh benches/wref/sweep.tcl ?-out FILE? ?-build DIR?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -out   { set out [file normalize $value] }
            -build { set build [file normalize $value] }
            default { error $usage }
        }
    }

    set result [wref::sweep $build]

    # Sweep table
    set lines [list "wp_um rise_ps fall_ps"]
    foreach row [dict get $result table] {
        lassign $row width rise fall
        lappend lines "$width [wref::picoseconds $rise] [wref::picoseconds $fall]"
    }
    wref::write_text [file join $build sweep.txt] [join $lines \n]\n

    wref::write_text $out [join [list \
        "# Generated by `make wref` (tclsh benches/wref/sweep.tcl); do not edit." \
        "set wref_n [format %.3f $wref_n]" \
        "set wref_p [dict get $result wref_p]"] \n]\n

    puts "crossing_um [format %.4f [dict get $result crossing]]"
    puts "wref_n [format %.3f $wref_n]"
    puts "wref_p [dict get $result wref_p]"
    puts "rise_ps [wref::picoseconds [dict get $result rise]]"
    puts "fall_ps [wref::picoseconds [dict get $result fall]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {wref::main $::argv} message]} {
        puts stderr "sweep.tcl: $message"
        exit 1
    }
}
