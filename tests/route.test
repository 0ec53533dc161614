# Cells with inputs shared by two stages: order, joins and met1 tracks

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::layout [interp create]
foreach part {rules network sizing euler placement layout route templates} {
    $::layout eval [list source [file join $::root wolay $part.tcl]]
}
$::layout eval {
    set ::wolay::wref_n 0.42
    set ::wolay::wref_p 1.475
    wolay::rules::place_rows 1.475

    # Width in sites, stage order with join sides, each join's kind and each net's choice
    proc routed {path} {
        set arrangement [wolay::place_cell [wolay::read_cell $path]]
        set sites [expr {round(([wolay::position_x [dict get $arrangement columns]] + [wolay::rule site_width]) / [wolay::rule site_width])}]
        set joins [lmap join [dict get $arrangement joins] {list [dict get $join net] [dict get $join kind]}]
        set tracks [lsort -index 0 [lmap {net choice} [dict get $arrangement tracks] {list $net $choice}]]
        return [list $sites [dict get $arrangement label] $joins $tracks]
    }
}

proc routed {path} {
    $::layout eval [list routed $path]
}

# Met1 rectangles of one net from an arrangement, and whether two nets clash
proc wires_of {arrangement net} {
    lmap wire [dict get $arrangement wires] {
        if {[lindex $wire 0] ne $net} continue
        lrange $wire 1 end
    }
}

test route-pre "wddl_pre_1 at the 15-site floor: D on the lower pad track, PRE above D_n's li1 join" -body {
    routed cells/wddl_pre_1.tcl
} -result {15 {Y_T:left D_n:left Y_F:right} {{Y_T met1} {D_n li} {Y_F met1}} {{D {track 1.530}} {D_n {track 1.530}} {PRE {track 2.210}} {Y_F {n 1 p 2}} {Y_T {n 1 p 3}}}}

test route-xor "wddl_xor2_1 at the 24-site floor: two inputs nested above the pads, two below, t under f's riser" -body {
    routed cells/wddl_xor2_1.tcl
} -result {24 {t:left f:right Y_T:left Y_F:right} {{t met1} {f met1} {Y_T li} {Y_F li}} {{A_F {track 2.210}} {A_T {track 1.190}} {B_F {track 1.530}} {B_T {track 2.550}} {f {n 1 p 1 track 1.870}} {t {n 1 p 1 track 0.510}}}}

test route-pads-reached "every pad of a shared input carries an mcon under its net's met1" -body {
    $::layout eval {
        set arrangement [wolay::place_cell [wolay::read_cell cells/wddl_xor2_1.tcl]]
        set pads [wolay::pad_points $arrangement]
        set missing {}
        foreach net [dict get $arrangement shared] {
            foreach pad [dict get $pads $net] {
                lassign $pad x y
                set covered 0
                foreach wire [dict get $arrangement wires] {
                    lassign $wire owner x1 y1 x2 y2
                    if {$owner eq $net && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                        set covered 1
                    }
                }
                if {!$covered || [lsearch -exact [dict get $arrangement vias] $pad] < 0} {
                    lappend missing $net $pad
                }
            }
        }
        list [dict get $arrangement shared] $missing
    }
} -result {{A_F A_T B_F B_T} {}}

test route-no-clash "no two nets' met1 in wddl_pre_1 and wddl_xor2_1 come closer than m1.2" -body {
    $::layout eval {
        set found {}
        foreach cell {wddl_pre_1 wddl_xor2_1} {
            set arrangement [wolay::place_cell [wolay::read_cell cells/$cell.tcl]]
            set byNet {}
            foreach wire [dict get $arrangement wires] {
                dict lappend byNet [lindex $wire 0] [lrange $wire 1 end]
            }
            set riserOf {}
            foreach riser [dict get $arrangement risers] {
                dict set riserOf {*}$riser
            }
            foreach row {n p} {
                foreach strap [dict get $arrangement $row straps] {
                    lassign $strap net level positions
                    set x [expr {[dict exists $riserOf $net] ? [dict get $riserOf $net] : [wolay::position_x [lindex $positions 0]]}]
                    dict lappend byNet $net [wolay::output_strap $row $level $positions $x]
                    dict set levelOf $net $row [wolay::strap_y $row $level]
                }
            }
            dict for {net x} $riserOf {
                dict lappend byNet $net [list [expr {$x - 0.085}] [expr {[dict get $levelOf $net n] - 0.115}] \
                    [expr {$x + 0.085}] [expr {[dict get $levelOf $net p] + 0.115}]]
            }
            set nets [dict keys $byNet]
            foreach first $nets {
                foreach second $nets {
                    if {[string compare $first $second] < 0 && [wolay::clash [dict get $byNet $first] [dict get $byNet $second]]} {
                        lappend found $cell $first $second
                    }
                }
            }
        }
        set found
    }
} -result {}

test route-crowd-stops "three AOI22 stages that all read A, B, C and D stop the build, naming the cell, a stage and the nets" -body {
    set path [makeFile "cell crowd {\n stage X {A*B+C*D}\n stage Y {A*B+C*D}\n stage Z {A*B+C*D}\n}" crowd.tcl]
    list [catch {routed $path} message] $message
} -result {1 {cell crowd: none of the 48 placements of its stages routes; the narrowest, X:left Y:left Z:left at 30 sites, fails where net Y (stage Y) finds no track past A, X}}

test route-shared-names "only inputs that reach more than one gate are shared" -body {
    $::layout eval {
        list [wolay::shared_inputs [wolay::read_cell cells/wddl_pre_1.tcl]] \
            [wolay::shared_inputs [wolay::read_cell cells/wddl_and2_1.tcl]] \
            [wolay::shared_inputs [wolay::read_cell cells/tap_1.tcl]]
    }
} -result {{D PRE} {} {}}

# Met1 spacing
test route-clash-space "rectangles m1.2 apart do not clash, and 5 nm closer do, across x and across y" -body {
    $::layout eval {
        list [wolay::clash {{0 0 1 1}} {{1.14 0 2 1}}] [wolay::clash {{0 0 1 1}} {{1.135 0 2 1}}] \
             [wolay::clash {{0 0 1 1}} {{0 1.14 1 2}}] [wolay::clash {{0 1.135 1 2}} {{0 0 1 1}}]
    }
} -result {0 1 0 1}

test route-clash-corner "corners closer than m1.2 in both directions clash, as squares" -body {
    $::layout eval {
        list [wolay::clash {{0 0 1 1}} {{1.1 1.1 2 2}}] [wolay::clash {{0 0 1 1}} {{1.1 1.14 2 2}}]
    }
} -result {1 0}

test route-tracks "route tracks are the met1 tracks clear of the rails" -body {
    $::layout eval {wolay::route_tracks}
} -result {0.510 0.850 1.190 1.530 1.870 2.210 2.550 2.890 3.230 3.570}

test route-track-wire "a wire on its pads' track needs no jog, and a pad on the other track gets one" -body {
    $::layout eval {
        list [llength [lindex [wolay::track_wire 1.53 1.0 {{1.0 1.53} {3.0 1.53}}] 0]] \
             [lindex [wolay::track_wire 2.21 1.0 {{1.0 1.53} {3.0 1.87}}] 0 end]
    }
} -result {3 {2.93 1.87 3.07 2.21}}

# Search
test route-search-backtracks "a first choice that leaves a later net no room is given up" -body {
    $::layout eval {
        set blocked {}
        set domains {
            {a "stage X" {{first {{0 0 1 1}} {}} {second {{0 5 1 6}} {}}}}
            {b "stage Y" {{only {{0 0.5 1 1.5}} {}} {other {{0 0.6 1 1.6}} {}}}}
        }
        set chosen [wolay::route_search $domains {} blocked]
        list [lindex [dict get $chosen a] 0] [lindex [dict get $chosen b] 0]
    }
} -result {second only}

test route-search-fails "a net left with no choice is named, with the nets in its way" -body {
    $::layout eval {
        set blocked {}
        set domains {
            {a "stage X" {{first {{0 0 1 1}} {}}}}
            {b "stage Y" {{only {{0 0.5 1 1.5}} {}} {other {{0 0.6 1 1.6}} {}}}}
        }
        list [wolay::route_search $domains {} blocked] $blocked
    }
} -result {{} {b {stage Y} a}}

test route-search-fewest-first "the net with fewer choices is placed first, in either order given" -body {
    $::layout eval {
        set few {a x {1}}
        set many {b y {1 2}}
        list [wolay::by_choice_count $few $many] [wolay::by_choice_count $many $few] \
             [wolay::by_choice_count {b y {1}} {a x {1}}]
    }
} -result {-1 1 1}

test route-fixed-met1 "a choice over another net's strap or rail is dropped, one over its own net's strap is kept" -body {
    $::layout eval {
        set fixed {{VGND {{0 -0.24 5 0.24}}} {t {{0 0.75 5 0.98}}}}
        set choices {
            {low {{1 0.3 2 0.44}} {}}
            {strap {{1 0.9 2 1.04}} {}}
            {clear {{1 1.12 2 1.26}} {}}
        }
        list [lmap choice [wolay::clear_choices x $choices $fixed] {lindex $choice 0}] \
             [lmap choice [wolay::clear_choices t $choices $fixed] {lindex $choice 0}]
    }
} -result {clear {strap clear}}

test route-right-join-mirrors "wddl_pre_1's Y_F, joined on the right, has its empty n columns on its left and its n outputs by its riser" -body {
    $::layout eval {
        set arrangement [wolay::place_cell [wolay::read_cell cells/wddl_pre_1.tcl]]
        list [lrange [dict get $arrangement n nets] 0 4] [lrange [dict get $arrangement n nets] 9 13]
    }
} -result {{VGND Y_T Y_T VGND {}} {VGND VGND Y_F Y_F VGND}}
