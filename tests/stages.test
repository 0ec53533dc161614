# Placement of multi-stage cells

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::layout [interp create]
foreach part {rules network sizing euler placement layout templates} {
    $::layout eval [list source [file join $::root wolay $part.tcl]]
}
$::layout eval {
    set ::wolay::wref_n 0.42
    set ::wolay::wref_p 1.475
    wolay::rules::place_rows 1.475

    # Columns, both rows' nets by position, risers, routes and the width in sites
    proc placed {path} {
        set arrangement [wolay::place_cell [wolay::read_cell $path]]
        set sites [expr {round(([wolay::position_x [dict get $arrangement columns]] + [wolay::rule site_width]) / [wolay::rule site_width])}]
        return [dict create sites $sites columns [dict get $arrangement columns] \
            n [dict get $arrangement n nets] p [dict get $arrangement p nets] \
            risers [lmap riser [dict get $arrangement risers] {lindex $riser 0}] \
            routes [lmap route [dict get $arrangement routes] {lindex $route 0}]]
    }
}

proc placed {text} {
    $::layout eval [list placed [makeFile $text stage_cell.tcl]]
}

test stages-buf2 "buf_2 shares one rail contact in each row between its stages" -body {
    set cell [placed [read_text cells/buf_2.tcl]]
    list [dict get $cell sites] [dict get $cell n] [dict get $cell p] [dict get $cell routes]
} -result {5 {X_n VGND VGND X} {X_n VPWR X VPWR} X_n}

test stages-shared-first-riser "a one-literal first stage takes its riser on its left" -body {
    set cell [placed [read_text cells/buf_2.tcl]]
    set riser [lindex [$::layout eval {dict get [wolay::place_cell [wolay::read_cell cells/buf_2.tcl]] risers}] 0]
    expr {[lindex $riser 1] < 0.46}
} -result 1

test stages-no-shared-rail "a NOR first stage cannot end on VPWR, so a break parts the stages" -body {
    set cell [placed "cell or2_1 {\n stage t {A+B}\n stage X {t}\n}"]
    list [dict get $cell sites] [lrange [dict get $cell p] 4 6] [lrange [dict get $cell n] 4 6]
} -result {9 {t_p1 {} X} {{} {} X}}

test stages-crossing "a two-literal first stage keeps its riser right, in a break" -body {
    set cell [placed "cell and2_1 {\n stage t {A*B}\n stage X {t}\n}"]
    list [dict get $cell sites] [dict get $cell n] [dict get $cell p]
} -result {7 {t t_n1 VGND {} X VGND} {VPWR t VPWR {} X VPWR}}

test stages-three "three inverters: the first two share a rail contact, a break holds the second riser" -body {
    set cell [placed "cell buf3_1 {\n stage x1 {A}\n stage x2 {x1}\n stage Y {x2}\n}"]
    list [dict get $cell sites] [dict get $cell n] [dict get $cell p] [dict get $cell routes]
} -result {7 {x1 VGND x2 {} Y VGND} {x1 VPWR x2 {} Y VPWR} {x1 x2}}

test stages-single "a one-stage cell places as before, its riser on the right" -body {
    set cell [placed [read_text cells/nand2_1.tcl]]
    list [dict get $cell sites] [dict get $cell risers] [dict get $cell routes]
} -result {4 Y {}}

# Ports of multi-stage cells
test ports-internal "a stage output that another stage reads is no port, whatever its case" -body {
    $::layout eval {dict get [wolay::cell_ports [wolay::read_cell cells/buf_2.tcl]] order}
} -result {A VGND VNB VPB VPWR X}

test ports-unread-lower "an output that no stage reads must be a port name" -body {
    set path [makeFile "cell odd_1 {\n stage y {A}\n}" odd_1.tcl]
    list [catch {$::layout eval [list wolay::cell_ports [wolay::read_cell $path]]} message] $message
} -result {1 {cell odd_1: output 'y' is read by no stage and is not a port name}}

test ports-schematic-agrees "the schematic path gives buf_2 the same ports" -body {
    lindex [split [schematic::netlist [schematic::read_description cells/buf_2.tcl] test {n 0.42 p 1.475}] \n] 1
} -result {.subckt buf_2 A VGND VNB VPB VPWR X}

test ports-conb "conb_1's pins come from the template table in both paths" -body {
    list [$::layout eval {dict get [wolay::cell_ports [wolay::read_cell cells/conb_1.tcl]] order}] \
        [lindex [split [schematic::netlist [schematic::read_description cells/conb_1.tcl] test {n 0.42 p 1.475}] \n] 1]
} -result {{VGND VNB VPB VPWR HI LO} {.subckt conb_1 VGND VNB VPB VPWR HI LO}}

interp delete $::layout
cleanupTests
