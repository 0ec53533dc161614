# Placement of multi-stage cells

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::layout [interp create]
foreach part {rules network sizing euler placement layout route templates} {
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

# Mirrored WDDL halves
# Each riser is given by the site it stands in, counted from 0 at the left edge.

$::layout eval {
    proc riser_sites {path} {
        set arrangement [wolay::place_cell [wolay::read_cell $path]]
        set sites {}
        foreach riser [dict get $arrangement risers] {
            lassign $riser net x
            lappend sites $net [expr {int(floor($x / [wolay::rule site_width]))}]
        }
        return $sites
    }
}

proc riser_sites {text} {
    $::layout eval [list riser_sites [makeFile $text stage_cell.tcl]]
}

test stages-mirrored-and2 "wddl_and2_1 places Y_T, t, f, Y_F with t's riser on its left and f's on its right" -body {
    set cell [placed [read_text cells/wddl_and2_1.tcl]]
    list [dict get $cell sites] [riser_sites [read_text cells/wddl_and2_1.tcl]] \
        [dict get $cell n] [dict get $cell p] [dict get $cell routes]
} -result {16 {Y_T 0 t 3 f 12 Y_F 15} {Y_T VGND {} t t_n1 VGND {} VGND VGND f f VGND {} VGND Y_F}\
    {Y_T VPWR {} VPWR t VPWR {} f_p1 f f_p1 VPWR f_p1 {} VPWR Y_F} {t f}}

test stages-mirrored-drive2 "wddl_and2_2's output stages are mirror images, with one output contact in each p row" -body {
    set cell [placed [read_text cells/wddl_and2_2.tcl]]
    set n [dict get $cell n]
    set p [dict get $cell p]
    list [dict get $cell sites] [riser_sites [read_text cells/wddl_and2_2.tcl]] \
        [lrange $n 0 2] [lrange $n end-2 end] [lrange $p 0 2] [lrange $p end-2 end]
} -result {18 {Y_T 0 t 4 f 13 Y_F 17} {Y_T VGND {}} {{} VGND Y_F} {VPWR Y_T VPWR} {VPWR Y_F VPWR}}

test stages-mirrored-ao21 "wddl_ao21_1 keeps the mirrored order with its three-literal halves" -body {
    riser_sites [read_text cells/wddl_ao21_1.tcl]
} -result {Y_T 0 t 3 f 19 Y_F 22}

test stages-mirrored-order-free "the halves may be described in either order of their stages" -body {
    riser_sites "cell and2_pair {\n stage f {A_F+B_F}\n stage t {A_T*B_T}\n stage Y_F {f}\n stage Y_T {t}\n}"
} -result {Y_F 0 f 3 t 12 Y_T 15}

test stages-trail-leaning "an inverter's trail leans to the asked end only among trails of equal cost" -body {
    $::layout eval {
        set edge {{0 A 0.42 Y VGND}}
        set pair {{0 A 0.84 Y VPWR}}
        list [lindex [wolay::row_trail $edge 0 Y] 1] \
            [lindex [wolay::row_trail $edge 0 Y {} {near_end Y}] 1] \
            [lindex [wolay::row_trail $edge 0 Y {} {near_start Y}] 1] \
            [lindex [wolay::row_trail $pair 0 Y {0 2} {near_end Y}] 1]
    }
} -result {{{Y VGND}} {{VGND Y}} {{Y VGND}} {{VPWR VPWR}}}

test stages-halves-share-input "halves that share an input are not mirrored" -body {
    $::layout eval [list wolay::halves [wolay::read_cell [makeFile \
        "cell xor_half {\n stage t {A_T*B_F}\n stage Y_T {t}\n stage f {A_T*B_T}\n stage Y_F {f}\n}" xor_half.tcl]]]
} -result {}

test stages-halves-share-internal "halves joined through an internal net are not mirrored" -body {
    $::layout eval [list wolay::halves [wolay::read_cell [makeFile \
        "cell joined_pair {\n stage t {A_T}\n stage f {A_F}\n stage Y_T {t*f}\n stage Y_F {f}\n}" joined_pair.tcl]]]
} -result {}

test stages-branched-not-mirrored "a half whose internal net feeds two stages is not mirrored" -body {
    $::layout eval [list wolay::halves [wolay::read_cell [makeFile \
        "cell branched {\n stage t {A_T}\n stage Y_T {t}\n stage Z_T {t}\n stage f {A_F}\n stage Y_F {f}\n}" branched.tcl]]]
} -result {}

test stages-read-before-driven "a stage that reads a net driven further down is not mirrored" -body {
    $::layout eval [list wolay::halves [wolay::read_cell [makeFile \
        "cell backwards {\n stage Y_T {t}\n stage t {A_T}\n stage Z_T {t}\n}" backwards.tcl]]]
} -result {}

test stages-one-chain-not-mirrored "a cell of one chain with two outputs is not mirrored" -body {
    $::layout eval [list wolay::halves [wolay::read_cell [makeFile \
        "cell two_out {\n stage t {A*B}\n stage Y {t}\n stage Z {t}\n}" two_out.tcl]]]
} -result {}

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
