# Rule table, Euler order and cell plans of the layout path

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root wolay euler.tcl]

# A fresh interpreter holding the layout path with rows placed for one Wref,p
proc layout_interp {wref_p} {
    set child [interp create]
    foreach part {rules network sizing euler placement layout route templates} {
        $child eval [list source [file join $::root wolay $part.tcl]]
    }
    $child eval [list set ::wolay::wref_n 0.42]
    $child eval [list set ::wolay::wref_p $wref_p]
    $child eval [list wolay::rules::place_rows $wref_p]
    return $child
}

set ::layout [layout_interp 1.475]
$::layout eval {
    proc cell_width {path} {
        dict get [wolay::build_stage_cell [wolay::read_cell $path]] width
    }
}

# Chosen order of one stage: {names cost}
proc stage_order {expression} {
    $::layout eval [list set expression $expression]
    $::layout eval {
        set stage [dict create output Y expression $expression drive 1 tree [wolay::parse $expression c Y]]
        set plan [wolay::plan_stage [dict create name c stages [list $stage] template ""] $stage]
        list [dict get $plan order names] [dict get $plan order cost]
    }
}

# Euler order
# The cost is {breaks spacers output_contacts strapped_nets}.
test order-inverter "an inverter is one gate with two output contacts" -body {
    stage_order A
} -result {A {0 0 2 0}}

test order-nand2 "nand2 has a common trail" -body {
    stage_order A*B
} -result {{A B} {0 0 2 0}}

test order-aoi21 "aoi21 has a common trail, and the order that needs no inner strap wins" -body {
    stage_order A1*A2+B1
} -result {{A2 A1 B1} {0 0 3 1}}

test order-oai21 "oai21 has no common trail and breaks once" -body {
    stage_order (A1+A2)*B1
} -result {{A1 A2 B1} {1 0 3 2}}

test order-six "a stage of six literals is ordered" -body {
    stage_order A*B+C*D+E*F
} -result {{A B D C E F} {1 0 5 2}}

test order-seven "more than six literals are refused" -body {
    list [catch {stage_order A*B+C*D+E*F+G} message] $message
} -result {1 {stage Y has 7 literals, more than the six the order search takes}}

test trail-break "a row with no trail for the order breaks once" -body {
    # Y-A-m and n-B-VGND share no net, so the order A B needs one break
    set edges {{0 A 0.42 Y m} {1 B 0.42 n VGND}}
    lindex [wolay::row_trail $edges {0 1} Y] 0
} -result {1 1}

test trail-fingers "an even finger count returns to its start, an odd one crosses" -body {
    list [wolay::finger_nets Y m Y 2] [wolay::finger_nets Y m m 3]
} -result {{Y m Y} {m Y m Y}}

test trail-folded "a trail through folded devices continues from where the fingers end" -body {
    # Two fingers of A return to m, so B continues from m without a break
    set edges {{0 A 1.0 Y m} {1 B 1.0 m VGND}}
    wolay::row_trail $edges {0 1} Y {0 2 1 1}
} -result {{0 1} {{m m} {m VGND}}}

# Rule table and rows
test rows-default "rows for Wref,p 1.475 um" -setup {
    set child [layout_interp 1.475]
} -body {
    lmap name {p_finger n_finger nwell_edge pad_lower_track pad_upper_track} {$child eval [list wolay::rule $name]}
} -cleanup {
    interp delete $child
} -result {1.475 0.920 2.150 1.530 1.870}

test rows-pins-on-tracks "each pad level's li1 covers its met1 track" -setup {
    set child [layout_interp 1.475]
} -body {
    set half 0.085
    set covered {}
    foreach level {pad_lower pad_upper} {
        set track [$child eval [list wolay::rule ${level}_track]]
        set low [$child eval [list wolay::rule ${level}_li_low]]
        set high [$child eval [list wolay::rule ${level}_li_high]]
        lappend covered [expr {$low <= $track - $half + 1e-9 && $high >= $track + $half - 1e-9}]
    }
    set covered
} -cleanup {
    interp delete $child
} -result {1 1}

test rows-too-wide "a Wref,p that leaves no legal n row is refused" -body {
    list [catch {layout_interp 2.0} message] $message
} -match glob -result {1 {*under the least nMOS width}}

test rows-once "rows are placed once" -setup {
    set child [layout_interp 1.475]
} -body {
    list [catch {$child eval {wolay::rules::place_rows 1.475}} message] $message
} -cleanup {
    interp delete $child
} -result {1 {rows are already placed}}

test rule-unknown "an unknown rule is an error" -setup {
    set child [layout_interp 1.475]
} -body {
    list [catch {$child eval {wolay::rule no_such_rule}} message] $message
} -cleanup {
    interp delete $child
} -result {1 {no rule 'no_such_rule' in the rule table}}

test rule-sources "every rule names its source" -setup {
    set child [layout_interp 1.475]
} -body {
    set missing {}
    foreach row [$child eval wolay::rules::table] {
        lassign $row name value source
        if {$source eq "" || ![string is double -strict $value]} {
            lappend missing $name
        }
    }
    set missing
} -cleanup {
    interp delete $child
} -result {}

# Cell plans
foreach {cell width} {inv_1 1.380 nand2_1 1.840 aoi21_1 3.680 oai21_1 4.140 aoi31_1 5.980} {
    test plan-width-$cell "$cell is [expr {round($width / 0.46)}] sites wide" -body {
        $::layout eval [list cell_width cells/$cell.tcl]
    } -result $width
}

test plan-nor2 "a NOR folds its series pMOS and builds" -setup {
    set path [makeFile {cell nor2_1 { stage Y {A+B} }} nor2_1.tcl]
} -body {
    $::layout eval [list cell_width $path]
} -result 2.760

# LEF classes
# Every row cell must be CORE, or the placer takes it for a macro.
foreach {cell class} {inv_1 CORE buf_2 CORE conb_1 CORE tap_1 {CORE WELLTAP} fill_1 {CORE SPACER}} {
    test lef-class-$cell "$cell is LEF class $class" -body {
        $::layout eval [list wolay::lef_class [$::layout eval [list wolay::read_cell cells/$cell.tcl]]]
    } -result $class
}

test lef-class-unknown "a template with no LEF class is refused" -body {
    $::layout eval {
        list [catch {wolay::lef_class [dict create name odd_1 template odd]} message] $message
    }
} -result {1 {cell odd_1: unknown template}}

interp delete $::layout
cleanupTests
