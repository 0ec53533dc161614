# Columns, contacts and met1 straps of one stage, before anything is painted

namespace eval wolay {}

# Empty columns and spacers
# A literal spans as many columns as its wider row has fingers, so the other row has
# empty columns there, which carry diffusion but no gate. Two gates of unequal width
# cannot share a contact, because a step in the diffusion next to a gate breaks
# poly.7, so an empty column or a break must lie between them. Each literal's empty
# columns go to its left or right, and where neither row can be helped a spacer
# column with no gate is added. Returns {spacers placement}: a 0 or 1 for each
# boundary between literals, and for each literal {left_n left_p}, the empty columns
# on its left in each row.
proc wolay::place_empties {order spans rows} {
    set options {}
    foreach index $order {
        set spareN [expr {[dict get $spans $index] - [dict get $rows n count $index]}]
        set spareP [expr {[dict get $spans $index] - [dict get $rows p count $index]}]
        set choices {}
        for {set leftN 0} {$leftN <= $spareN} {incr leftN} {
            for {set leftP 0} {$leftP <= $spareP} {incr leftP} {
                lappend choices [list $leftN $leftP]
            }
        }
        lappend options $choices
    }

    # Dynamic programming over literals, keyed by the previous literal's choice
    set states {}
    foreach choice [lindex $options 0] {
        dict set states $choice [list 0 [list $choice] {}]
    }
    for {set position 1} {$position < [llength $order]} {incr position} {
        set left [lindex $order [expr {$position - 1}]]
        set right [lindex $order $position]
        set next {}
        foreach choice [lindex $options $position] {
            set best ""
            dict for {previous state} $states {
                lassign $state spacers placement marks
                set needed [wolay::needs_spacer $rows $spans $position $left $previous $right $choice]
                set candidate [list [expr {$spacers + $needed}] [concat $placement [list $choice]] \
                    [concat $marks $needed]]
                if {$best eq "" || [lindex $candidate 0] < [lindex $best 0]} {
                    set best $candidate
                }
            }
            dict set next $choice $best
        }
        set states $next
    }
    set best ""
    dict for {choice state} $states {
        if {$best eq "" || [lindex $state 0] < [lindex $best 0]} {
            set best $state
        }
    }
    return [list [lindex $best 2] [lindex $best 1]]
}

# A boundary needs a spacer where, in some row, two literals meet gate to gate with
# unequal fingers and neither row breaks there. A break's columns separate both rows.
proc wolay::needs_spacer {rows spans position left leftChoice right rightChoice} {
    foreach row {n p} {
        if {[lindex [dict get $rows $row breaks] $position]} {
            return 0
        }
    }
    foreach row {n p} side {0 1} {
        set leftSpare [expr {[dict get $spans $left] - [dict get $rows $row count $left]
                             - [lindex $leftChoice $side]}]
        if {$leftSpare == 0 && [lindex $rightChoice $side] == 0
                && [dict get $rows $row finger $left] != [dict get $rows $row finger $right]} {
            return 1
        }
    }
    return 0
}

# Strap levels that fit over each row. A strap's mcon must land on contact li1,
# which reaches from the row to li.3 short of the nearest gate pad level.
proc wolay::strap_levels {row} {
    set half [expr {[wolay::rule mcon_size] / 2.0}]
    set levels {}
    for {set level 0} {1} {incr level} {
        set y [wolay::strap_y $row $level]
        if {$row eq "n" && $y + $half > [wolay::rule li_reach_n] + 1e-9} break
        if {$row eq "p" && $y - $half < [wolay::rule li_reach_p] - 1e-9} break
        lappend levels $y
    }
    return $levels
}

proc wolay::strap_y {row level} {
    if {$row eq "n"} {
        return [expr {[wolay::rule strap_low] + $level * [wolay::rule strap_pitch]}]
    }
    return [expr {[wolay::rule strap_high] - $level * [wolay::rule strap_pitch]}]
}

# Arrangement of one stage for a candidate literal order
# stage holds output and, for each row n and p, rail, edges and folds. Columns are
# numbered from 0 and positions (site edges between and around columns) from 0 to
# the column count. Returns a dict, or an empty string where the straps do not fit.
proc wolay::arrange_stage {stage candidate} {
    set order [dict get $candidate order]
    set output [dict get $stage output]
    set trails [dict create n [dict get $candidate down] p [dict get $candidate up]]

    # fingers, spans and breaks
    set rows {}
    set spans {}
    foreach index $order {
        set span 1
        foreach row {n p} {
            lassign [dict get $stage $row folds $index] count finger
            dict set rows $row count $index $count
            dict set rows $row finger $index $finger
            set span [expr {max($span, $count)}]
        }
        dict set spans $index $span
    }
    foreach row {n p} {
        set breaks {0}
        foreach previous [lrange [dict get $trails $row] 0 end-1] step [lrange [dict get $trails $row] 1 end] {
            lappend breaks [expr {[lindex $step 0] ne [lindex $previous 1]}]
        }
        dict set rows $row breaks $breaks
    }
    lassign [wolay::place_empties $order $spans $rows] spacers placement

    # columns and position nets
    set literals {}
    foreach row {n p} {
        set kinds($row) {}
        set nets($row) [list [lindex [dict get $trails $row] 0 0]]
    }
    foreach index $order step_n [dict get $trails n] step_p [dict get $trails p] \
            choice $placement position [lsearch -all $order *] {
        set broken [expr {[lindex [dict get $rows n breaks] $position] || [lindex [dict get $rows p breaks] $position]}]
        if {$broken} {
            foreach row {n p} step [list $step_n $step_p] {
                if {[lindex [dict get $rows $row breaks] $position]} {
                    lappend kinds($row) gap gap
                    lappend nets($row) "" [lindex $step 0]
                } else {
                    lappend kinds($row) empty empty
                    lappend nets($row) [lindex $nets($row) end] [lindex $nets($row) end]
                }
            }
            lappend literals "" ""
        } elseif {$position > 0 && [lindex $spacers [expr {$position - 1}]]} {
            foreach row {n p} {
                lappend kinds($row) empty
                lappend nets($row) [lindex $nets($row) end]
            }
            lappend literals ""
        }
        set span [dict get $spans $index]
        foreach row {n p} step [list $step_n $step_p] left $choice {
            lassign $step start finish
            set count [dict get $rows $row count $index]
            set edge [lsearch -inline -index 0 [dict get $stage $row edges] $index]
            set fingerNets [wolay::finger_nets [lindex $edge 3] [lindex $edge 4] $start $count]
            for {set column 0} {$column < $left} {incr column} {
                lappend kinds($row) empty
                lappend nets($row) $start
            }
            foreach net [lrange $fingerNets 1 end] {
                lappend kinds($row) [list gate [dict get $rows $row finger $index]]
                lappend nets($row) $net
            }
            for {set column [expr {$left + $count}]} {$column < $span} {incr column} {
                lappend kinds($row) empty
                lappend nets($row) $finish
            }
        }
        lappend literals {*}[lrepeat $span $position]
    }
    set columns [llength $literals]

    # Empty columns outside a diffusion run carry nothing
    foreach row {n p} {
        set heights($row) {}
        for {set column 0} {$column < $columns} {incr column} {
            set kind [lindex $kinds($row) $column]
            if {$kind eq "gap"} {
                lappend heights($row) 0
                continue
            }
            if {[lindex $kind 0] eq "gate"} {
                lappend heights($row) [lindex $kind 1]
                continue
            }
            set leftGate [wolay::nearest_gate $kinds($row) $column -1]
            set rightGate [wolay::nearest_gate $kinds($row) $column 1]
            if {$leftGate eq "" || $rightGate eq ""} {
                lset kinds($row) $column gap
                lappend heights($row) 0
            } else {
                lappend heights($row) [format %.3f [expr {min($leftGate, $rightGate)}]]
            }
        }
    }

    # pieces, contacts and straps
    set result [dict create order $order columns $columns literals $literals spacers [tcl::mathop::+ 0 {*}$spacers] straps 0]
    foreach row {n p} {
        set rail [dict get $stage $row rail]
        set pieces {}
        set piece 0
        set pieceOf {}
        for {set position 0} {$position <= $columns} {incr position} {
            if {$position > 0 && [lindex $kinds($row) [expr {$position - 1}]] ne "empty"} {
                incr piece
            }
            set net [lindex $nets($row) $position]
            set leftKind [expr {$position > 0 ? [lindex $kinds($row) [expr {$position - 1}]] : "gap"}]
            set rightKind [expr {$position < $columns ? [lindex $kinds($row) $position] : "gap"}]
            if {$leftKind eq "gap" && $rightKind eq "gap"} {
                lset nets($row) $position ""
                lappend pieceOf ""
                continue
            }
            dict set pieces $net $piece 1
            lappend pieceOf $piece
        }

        set contacts {}
        for {set position 0} {$position <= $columns} {incr position} {
            set net [lindex $nets($row) $position]
            if {$net eq ""} {
                continue
            }
            set besideGate 0
            set height 0
            foreach column [list [expr {$position - 1}] $position] {
                if {$column < 0 || $column >= $columns} {
                    continue
                }
                if {[lindex $kinds($row) $column 0] eq "gate"} {
                    set besideGate 1
                }
                set height [expr {max($height, [lindex $heights($row) $column])}]
            }
            set pieceCount [dict size [dict get $pieces $net]]
            if {$besideGate && ($net eq $rail || $net eq $output || $pieceCount > 1)} {
                lappend contacts [list $position $net $height]
            }
        }

        # Straps that share a level must not overlap; the output takes the innermost
        # level, so that its riser to the other row crosses no other strap.
        set spans_of {}
        foreach contact $contacts {
            lassign $contact position net
            if {$net ne $rail} {
                dict lappend spans_of $net $position
            }
        }
        set levelEnds {}
        set straps {}
        set inner [lsort -command wolay::by_first_position [lmap net [dict keys $spans_of] {
            if {$net eq $output} continue
            list $net [lsort -integer [dict get $spans_of $net]]
        }]]
        foreach entry $inner {
            lassign $entry net positions
            set level 0
            while {$level < [llength $levelEnds] && [lindex $levelEnds $level] >= [lindex $positions 0]} {
                incr level
            }
            if {$level == [llength $levelEnds]} {
                lappend levelEnds [lindex $positions end]
            } else {
                lset levelEnds $level [lindex $positions end]
            }
            lappend straps [list $net $level $positions]
        }
        if {![dict exists $spans_of $output]} {
            error "output $output has no contact in the $row row"
        }
        set positions [lsort -integer [dict get $spans_of $output]]
        set top [expr {[llength $levelEnds] - 1}]
        if {$top >= 0 && [lindex $levelEnds $top] < [lindex $positions 0]} {
            set outputLevel $top
        } else {
            set outputLevel [expr {$top + 1}]
        }
        lappend straps [list $output $outputLevel $positions]
        if {$outputLevel >= [llength [wolay::strap_levels $row]]} {
            return ""
        }

        dict incr result straps [llength $inner]
        dict set result $row [dict create kinds $kinds($row) heights $heights($row) nets $nets($row) \
            contacts $contacts straps $straps rail $rail]
    }
    return $result
}

proc wolay::by_first_position {left right} {
    set order [expr {[lindex $left 1 0] - [lindex $right 1 0]}]
    if {$order != 0} {
        return $order
    }
    return [string compare [lindex $left 0] [lindex $right 0]]
}

# Width of the nearest gate column in one direction, or empty past a gap or the end
proc wolay::nearest_gate {kinds column direction} {
    for {set at [expr {$column + $direction}]} {$at >= 0 && $at < [llength $kinds]} {incr at $direction} {
        set kind [lindex $kinds $at]
        if {$kind eq "gap"} {
            return ""
        }
        if {[lindex $kind 0] eq "gate"} {
            return [lindex $kind 1]
        }
    }
    return ""
}
