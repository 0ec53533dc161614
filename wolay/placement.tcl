# Columns, contacts and met1 straps of one stage, before anything is painted

namespace eval wolay {}

# Empty columns and spacers
# A literal spans as many columns as its wider row has fingers, so the other row has
# empty columns there, which carry diffusion but no gate. Two gates of unequal width
# cannot share a contact, because a step in the diffusion next to a gate breaks
# poly.7, so an empty column or a break must lie between them. Each literal's empty
# columns go to its left or right, and where neither row can be helped a spacer
# column with no gate is added. before gives, for a row, the width of a gate just
# left of the first literal (a neighbouring stage that shares its contact). Among
# placements with equally few spacers, the empty columns go to the side given
# (right by default). Returns {spacers placement}: for each literal a 0 or 1, a
# spacer on its left, and {left_n left_p}, its empty columns on the left in each row.
proc wolay::place_empties {order spans rows {before {}} {side right}} {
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
        if {$side eq "left"} {
            set choices [lreverse $choices]
        }
        lappend options $choices
    }

    # Dynamic programming over literals, keyed by the previous literal's choice
    set first [lindex $order 0]
    set states {}
    foreach choice [lindex $options 0] {
        set needed 0
        foreach row {n p} side {0 1} {
            if {[dict exists $before $row] && [lindex $choice $side] == 0
                    && [dict get $before $row] != [dict get $rows $row finger $first]} {
                set needed 1
            }
        }
        dict set states $choice [list $needed [list $choice] [list $needed]]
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
    set before [expr {[dict exists $stage before] ? [dict get $stage before] : {}}]
    set bounds [expr {[dict exists $stage bounds] ? [dict get $stage bounds] : {}}]
    set side [expr {[dict exists $stage riser] ? [dict get $stage riser] : "right"}]
    set empties [expr {[dict exists $stage empties] ? [dict get $stage empties] : "right"}]
    lassign [wolay::place_empties $order $spans $rows $before $empties] spacers placement

    lassign [wolay::stage_columns $stage $order $trails $rows $spans $spacers $placement] literals kinds nets
    set result [dict create order $order columns [llength $literals] literals $literals \
        spacers [tcl::mathop::+ 0 {*}$spacers] straps 0 misses 0 riser $side]
    foreach row {n p} {
        set virtual [expr {[dict exists $before $row] ? [dict get $before $row] : ""}]
        lassign [wolay::trim_empties [dict get $kinds $row] $virtual] rowKinds heights
        lassign [wolay::row_contacts $rowKinds $heights [dict get $nets $row] \
            [dict get $stage $row rail] [dict get $stage output]] rowNets contacts
        set straps [wolay::assign_straps $row $contacts [dict get $stage $row rail] [dict get $stage output] $side]
        if {$straps eq ""} {
            return ""
        }
        dict incr result straps [expr {[llength $straps] - 1}]
        dict set result $row [dict create kinds $rowKinds heights $heights nets $rowNets \
            contacts $contacts straps $straps rail [dict get $stage $row rail]]
    }

    # Contacts shared with neighbouring stages
    set shares {}
    foreach end {start end} position [list 0 [llength $literals]] {
        set asked 0
        set met 1
        foreach row {n p} {
            if {[dict exists $bounds $row $end]} {
                set asked 1
                if {[lindex [dict get $result $row nets] $position] ne [dict get $bounds $row $end]} {
                    set met 0
                }
            }
        }
        dict set shares $end [expr {$asked && $met}]
        dict incr result misses [expr {$asked && !$met}]
    }
    dict set result shares $shares

    # A shared cell's stage also counts how far its output contacts lie from its
    # join, so that its straps stay short and a stage joined on the right mirrors
    # one joined on the left.
    if {[dict exists $stage reach]} {
        set edge [expr {$side eq "left" ? 0 : [llength $literals]}]
        set reach 0
        foreach row {n p} {
            foreach contact [dict get $result $row contacts] {
                if {[lindex $contact 1] eq [dict get $stage output]} {
                    set reach [expr {max($reach, abs([lindex $contact 0] - $edge))}]
                }
            }
        }
        dict set result reach $reach
    }
    return $result
}

# Columns and position nets
# Returns {literals kinds nets}: the literal of each column ("" for a break or a
# spacer), and for each row the kind of each column (a gate with its finger width,
# empty or gap) and the net at each position ("" where a break leaves none).
proc wolay::stage_columns {stage order trails rows spans spacers placement} {
    set literals {}
    set kinds {n {} p {}}
    set nets [dict create n [list [lindex [dict get $trails n] 0 0]] p [list [lindex [dict get $trails p] 0 0]]]
    foreach index $order step_n [dict get $trails n] step_p [dict get $trails p] \
            choice $placement position [lsearch -all $order *] {
        set steps [dict create n $step_n p $step_p]
        set broken [expr {[lindex [dict get $rows n breaks] $position] || [lindex [dict get $rows p breaks] $position]}]
        if {$broken} {
            foreach row {n p} {
                if {[lindex [dict get $rows $row breaks] $position]} {
                    dict lappend kinds $row gap gap
                    dict lappend nets $row "" [lindex [dict get $steps $row] 0]
                } else {
                    set last [lindex [dict get $nets $row] end]
                    dict lappend kinds $row empty empty
                    dict lappend nets $row $last $last
                }
            }
            lappend literals "" ""
        } elseif {[lindex $spacers $position]} {
            foreach row {n p} {
                dict lappend kinds $row empty
                dict lappend nets $row [lindex [dict get $nets $row] end]
            }
            lappend literals ""
        }

        set span [dict get $spans $index]
        foreach row {n p} left $choice {
            lassign [dict get $steps $row] start finish
            set count [dict get $rows $row count $index]
            set edge [lsearch -inline -index 0 [dict get $stage $row edges] $index]
            set fingerNets [wolay::finger_nets [lindex $edge 3] [lindex $edge 4] $start $count]
            for {set column 0} {$column < $left} {incr column} {
                dict lappend kinds $row empty
                dict lappend nets $row $start
            }
            foreach net [lrange $fingerNets 1 end] {
                dict lappend kinds $row [list gate [dict get $rows $row finger $index]]
                dict lappend nets $row $net
            }
            for {set column [expr {$left + $count}]} {$column < $span} {incr column} {
                dict lappend kinds $row empty
                dict lappend nets $row $finish
            }
        }
        lappend literals {*}[lrepeat $span $position]
    }
    return [list $literals $kinds $nets]
}

# Empty columns outside a diffusion run carry nothing, and the others take the
# lower of their neighbours' heights. before is the width of a neighbouring stage's
# gate just left of the first column, if there is one. Returns {kinds heights}.
proc wolay::trim_empties {kinds {before ""}} {
    if {$before ne ""} {
        set kinds [linsert $kinds 0 [list gate $before]]
        lassign [wolay::trim_empties $kinds] kinds heights
        return [list [lrange $kinds 1 end] [lrange $heights 1 end]]
    }
    set heights {}
    for {set column 0} {$column < [llength $kinds]} {incr column} {
        set kind [lindex $kinds $column]
        if {$kind eq "gap"} {
            lappend heights 0
            continue
        }
        if {[lindex $kind 0] eq "gate"} {
            lappend heights [lindex $kind 1]
            continue
        }
        set leftGate [wolay::nearest_gate $kinds $column -1]
        set rightGate [wolay::nearest_gate $kinds $column 1]
        if {$leftGate eq "" || $rightGate eq ""} {
            lset kinds $column gap
            lappend heights 0
        } else {
            lappend heights [format %.3f [expr {min($leftGate, $rightGate)}]]
        }
    }
    return [list $kinds $heights]
}

# Pieces and contacts of one row
# Gates and gaps split a net into pieces, and empty columns join them. A position
# beside a gate gets a contact when its net is the rail or the output, or lies in
# more than one piece. Returns {nets contacts}, nets with "" where no diffusion is
# left, and each contact as {position net height}.
proc wolay::row_contacts {kinds heights nets rail output} {
    set columns [llength $kinds]
    set pieces {}
    set piece 0
    for {set position 0} {$position <= $columns} {incr position} {
        if {$position > 0 && [lindex $kinds [expr {$position - 1}]] ne "empty"} {
            incr piece
        }
        set leftKind [expr {$position > 0 ? [lindex $kinds [expr {$position - 1}]] : "gap"}]
        set rightKind [expr {$position < $columns ? [lindex $kinds $position] : "gap"}]
        if {$leftKind eq "gap" && $rightKind eq "gap"} {
            lset nets $position ""
            continue
        }
        dict set pieces [lindex $nets $position] $piece 1
    }

    set contacts {}
    for {set position 0} {$position <= $columns} {incr position} {
        set net [lindex $nets $position]
        if {$net eq ""} {
            continue
        }
        set besideGate 0
        set height 0
        foreach column [list [expr {$position - 1}] $position] {
            if {$column < 0 || $column >= $columns} {
                continue
            }
            if {[lindex $kinds $column 0] eq "gate"} {
                set besideGate 1
            }
            set height [expr {max($height, [lindex $heights $column])}]
        }
        set pieceCount [dict size [dict get $pieces $net]]
        if {$besideGate && ($net eq $rail || $net eq $output || $pieceCount > 1)} {
            lappend contacts [list $position $net $height]
        }
    }
    return [list $nets $contacts]
}

# Strap levels of one row
# Straps that share a level must not overlap. The output takes the innermost level,
# so that its riser to the other row crosses no other strap, and its strap runs to
# the riser on the given side. Returns each strap as {net level positions}, the
# output last, or an empty string where the row has too few levels.
proc wolay::assign_straps {row contacts rail output {side right}} {
    set positionsOf {}
    foreach contact $contacts {
        lassign $contact position net
        if {$net ne $rail} {
            dict lappend positionsOf $net $position
        }
    }
    if {![dict exists $positionsOf $output]} {
        error "output $output has no contact in the $row row"
    }

    set levels {}
    set straps {}
    set inner [lsort -command wolay::by_first_position [lmap net [dict keys $positionsOf] {
        if {$net eq $output} continue
        list $net [lsort -integer [dict get $positionsOf $net]]
    }]]
    foreach entry $inner {
        lassign $entry net positions
        set level 0
        while {$level < [llength $levels] && [lindex $levels $level end 1] >= [lindex $positions 0]} {
            incr level
        }
        if {$level == [llength $levels]} {
            lappend levels {}
        }
        lset levels $level [concat [lindex $levels $level] [list [list [lindex $positions 0] [lindex $positions end]]]]
        lappend straps [list $net $level $positions]
    }

    set positions [lsort -integer [dict get $positionsOf $output]]
    set outputLevel [llength $levels]
    if {$outputLevel > 0} {
        set clear 1
        foreach span [lindex $levels end] {
            if {($side eq "right" && [lindex $span 1] >= [lindex $positions 0])
                    || ($side eq "left" && [lindex $span 0] <= [lindex $positions end])} {
                set clear 0
            }
        }
        if {$clear} {
            incr outputLevel -1
        }
    }
    if {$outputLevel >= [llength [wolay::strap_levels $row]]} {
        return ""
    }
    lappend straps [list $output $outputLevel $positions]
    return $straps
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
