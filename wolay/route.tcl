# Cells whose inputs reach gates in more than one stage: stage order, joins and met1

namespace eval wolay {}

# Inputs that reach more than one gate
proc wolay::shared_inputs {description} {
    if {[dict get $description template] ne ""} {
        return {}
    }
    set inputs [dict get [wolay::cell_ports $description] inputs]
    set count {}
    foreach stage [dict get $description stages] {
        foreach name [wolay::literals [dict get $stage tree]] {
            if {$name in $inputs} {
                dict incr count $name
            }
        }
    }
    set shared {}
    dict for {name times} $count {
        if {$times > 1} {
            lappend shared $name
        }
    }
    return [lsort $shared]
}

# Placement of a cell with shared inputs
# Every order of the stages is tried with every choice of join side. A join facing a
# neighbour sits in a break, so the columns of each candidate follow from its order
# and sides alone. Candidates are routed narrowest first, in the order tried, and the
# first that routes is taken; the build stops only when none does. A stage's plan
# depends only on its context, so plans are kept while the candidates are laid out.
proc wolay::place_shared {description} {
    set cell [dict get $description name]
    set stages [dict get $description stages]
    set count [llength $stages]
    if {$count > 5} {
        error "cell $cell: $count stages, more than the five whose orders are tried"
    }
    set sideSets {{}}
    for {set index 0} {$index < $count} {incr index} {
        set longer {}
        foreach sides $sideSets {
            lappend longer [concat $sides left] [concat $sides right]
        }
        set sideSets $longer
    }

    set ::wolay::plans {}
    set candidates {}
    set unplaced {}
    try {
        foreach order [wolay::permutations [lsearch -all $stages *]] {
            foreach sides $sideSets {
                set sequence [lmap index $order side $sides {list [lindex $stages $index] $side}]
                if {[catch {wolay::place_stages $description $sequence shared} arrangement]} {
                    lappend unplaced $arrangement
                    continue
                }
                set label [join [lmap index $order side $sides {
                    string cat [dict get [lindex $stages $index] output] ":" $side
                }] " "]
                lappend candidates [list [dict get $arrangement columns] [llength $candidates] $label $arrangement]
            }
        }
    } finally {
        unset ::wolay::plans
    }
    if {![llength $candidates]} {
        error "cell $cell: no order of its stages can be placed: [lindex $unplaced 0]"
    }

    set failures {}
    foreach candidate [lsort -integer -index 0 [lsort -integer -index 1 $candidates]] {
        lassign $candidate columns - label arrangement
        if {[catch {wolay::route_cell $description $arrangement} routed options] == 0} {
            dict set routed label $label
            return $routed
        }
        if {[lindex [dict get $options -errorcode] 0] ne "WOLAY"} {
            return -options $options $routed
        }
        lappend failures [list $columns $label $routed]
    }
    lassign [lindex $failures 0] columns label reason
    error "cell $cell: none of the [llength $failures] placements of its stages routes;\
        the narrowest, $label at [expr {$columns + 2}] sites, fails where $reason"
}

# Met1 geometry
# A rectangle is {x1 y1 x2 y2}. Two nets clash where their rectangles come closer
# than m1.2 in both directions, which also treats corners as squares.
proc wolay::clash {left right} {
    set space [expr {[wolay::rule m1_space] - 1e-6}]
    foreach a $left {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $right {
            lassign $b bx1 by1 bx2 by2
            if {max($ax1 - $bx2, $bx1 - $ax2) < $space && max($ay1 - $by2, $by1 - $ay2) < $space} {
                return 1
            }
        }
    }
    return 0
}

# met1 over an mcon, its ends along x
proc wolay::via_box {x y} {
    set half [expr {[wolay::rule mcon_size] / 2.0 + [wolay::rule m1_mcon_end]}]
    set height [expr {[wolay::rule strap_height] / 2.0}]
    return [list [expr {$x - $half}] [expr {$y - $height}] [expr {$x + $half}] [expr {$y + $height}]]
}

# A wire along a track from x to every pad, with a jog and an mcon at each pad.
# pads are {x y}. Returns {rectangles vias}.
proc wolay::track_wire {track x pads} {
    set half [expr {[wolay::rule m1_width] / 2.0}]
    set xs [concat [list $x] [lmap pad $pads {lindex $pad 0}]]
    set rectangles [list [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$track - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$track + $half}]]]
    set vias {}
    foreach pad $pads {
        lassign $pad padX padY
        lappend rectangles [wolay::via_box $padX $padY]
        lappend vias [list $padX $padY]
        if {abs($padY - $track) > 1e-9} {
            lappend rectangles [list [expr {$padX - $half}] [expr {min($padY, $track)}] \
                [expr {$padX + $half}] [expr {max($padY, $track)}]]
        }
    }
    return [list $rectangles $vias]
}

# Strap of one output row from its contacts to the join at x
proc wolay::output_strap {row level positions x} {
    set over [expr {[wolay::rule mcon_size] / 2.0 + [wolay::rule m1_mcon_end]}]
    set halfRiser [expr {[wolay::rule riser_width] / 2.0}]
    set y [wolay::strap_y $row $level]
    set xs [lmap position $positions {wolay::position_x $position}]
    set left [expr {min([tcl::mathfunc::min {*}$xs] - $over, $x - $halfRiser)}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + $over, $x + $halfRiser)}]
    set half [expr {[wolay::rule strap_height] / 2.0}]
    return [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
}

# Met1 tracks clear of the rails, bottom to top
proc wolay::route_tracks {} {
    set tracks {}
    set reach [expr {[wolay::rule rail_width] / 2.0 + [wolay::rule m1_space] + [wolay::rule m1_width] / 2.0}]
    for {set track 0} {$track < round([wolay::rule height] / [wolay::rule track_pitch])} {incr track} {
        set y [expr {[wolay::rule track_offset] + $track * [wolay::rule track_pitch]}]
        if {$y >= $reach - 1e-9 && $y <= [wolay::rule height] - $reach + 1e-9} {
            lappend tracks [format %.3f $y]
        }
    }
    return $tracks
}

# Gate pads of every literal, as {x y} on its pad level's met1 track
proc wolay::pad_points {arrangement} {
    set literals [dict get $arrangement literals]
    set points {}
    foreach name [dict get $arrangement names] literal [lsearch -all [dict get $arrangement names] *] {
        set column [lsearch -exact $literals $literal]
        set x [expr {[wolay::position_x $column] + [wolay::rule column_pitch]}]
        set level [lindex {pad_lower pad_upper} [expr {$literal % 2}]]
        dict lappend points $name [list [format %.3f $x] [wolay::rule ${level}_track]]
    }
    return $points
}

# Routing of a placed cell with shared inputs
# Each shared input takes one track with a jog to each of its pads. Each stage output
# joined in met1 takes a strap level in each row for its riser, and an internal one
# also a track from its join to its readers' pads; one joined in li1 takes only that
# track, with an mcon on its li1. Every choice is a set of met1 rectangles, and the
# search takes the first choices, in a fixed order, that no two nets' rectangles
# clash in. Raises a WOLAY error naming the net and stage that find no room.
proc wolay::route_cell {description arrangement} {
    set cell [dict get $description name]
    set ports [wolay::cell_ports $description]
    set width [expr {[wolay::position_x [dict get $arrangement columns]] + [wolay::rule site_width]}]
    set pads [wolay::pad_points $arrangement]
    set tracks [wolay::route_tracks]
    set halfRail [expr {[wolay::rule rail_width] / 2.0}]

    # rails and inner straps
    set fixed [list \
        [list VGND [list [list 0 [expr {-$halfRail}] $width $halfRail]]] \
        [list VPWR [list [list 0 [expr {[wolay::rule height] - $halfRail}] $width [expr {[wolay::rule height] + $halfRail}]]]]]
    foreach row {n p} {
        foreach strap [dict get $arrangement $row straps] {
            lassign $strap net level positions
            lappend fixed [list $net [list [wolay::output_strap $row $level $positions [wolay::position_x [lindex $positions 0]]]]]
        }
    }

    # what each net may take
    set objects {}
    set readers {}
    foreach stage [dict get $description stages] {
        foreach name [wolay::literals [dict get $stage tree]] {
            dict lappend readers $name [dict get $stage output]
        }
    }
    foreach name [wolay::shared_inputs $description] {
        set choices {}
        foreach track $tracks {
            lassign [wolay::track_wire $track [lindex [dict get $pads $name] 0 0] [dict get $pads $name]] rectangles vias
            set length 0
            foreach pad [dict get $pads $name] {
                set length [expr {$length + abs([lindex $pad 1] - $track)}]
            }
            lappend choices [list $length [dict create track $track] $rectangles $vias]
        }
        lappend objects [list $name "stages [join [lsort -unique [dict get $readers $name]] {, }]" \
            [lmap choice [lsort -real -index 0 $choices] {lrange $choice 1 end}]]
    }
    foreach join [dict get $arrangement joins] {
        set net [dict get $join net]
        set x [dict get $join x]
        set readerPads [expr {[dict exists $pads $net] ? [dict get $pads $net] : {}}]
        set choices {}
        if {[dict get $join kind] eq "li"} {
            if {![llength $readerPads]} {
                continue
            }
            foreach track $tracks {
                if {$track < [wolay::rule li_reach_n] || $track > [wolay::rule li_reach_p]} {
                    continue
                }
                lassign [wolay::track_wire $track $x $readerPads] rectangles vias
                lappend rectangles [wolay::via_box $x $track]
                lappend vias [list $x $track]
                lappend choices [list [expr {abs($track - [lindex $readerPads 0 1])}] \
                    [dict create track $track] $rectangles $vias]
            }
        } else {
            set halfRiser [expr {[wolay::rule riser_width] / 2.0}]
            set halfStrap [expr {[wolay::rule strap_height] / 2.0}]
            set halfWire [expr {[wolay::rule m1_width] / 2.0}]
            foreach levelN [lsearch -all [wolay::strap_levels n] *] {
                foreach levelP [lsearch -all [wolay::strap_levels p] *] {
                    set low [expr {[wolay::strap_y n $levelN] - $halfStrap}]
                    set high [expr {[wolay::strap_y p $levelP] + $halfStrap}]
                    set straps [list [wolay::output_strap n $levelN [dict get $join n] $x] \
                        [wolay::output_strap p $levelP [dict get $join p] $x]]
                    set riserLength [expr {$high - $low}]
                    set levels [dict create n $levelN p $levelP]
                    if {![llength $readerPads]} {
                        set rectangles [concat $straps [list [list [expr {$x - $halfRiser}] $low [expr {$x + $halfRiser}] $high]]]
                        lappend choices [list $riserLength $levels $rectangles {} {}]
                        continue
                    }
                    foreach track $tracks {
                        lassign [wolay::track_wire $track $x $readerPads] rectangles vias
                        set bottom [expr {min($low, $track - $halfWire)}]
                        set top [expr {max($high, $track + $halfWire)}]

                        # The straps and the riser between them are painted with the
                        # stage's contacts, so only the riser's reach to a track
                        # beyond them is painted here.
                        set painted $rectangles
                        if {$bottom < $low} {
                            lappend painted [list [expr {$x - $halfRiser}] $bottom [expr {$x + $halfRiser}] $low]
                        }
                        if {$top > $high} {
                            lappend painted [list [expr {$x - $halfRiser}] $high [expr {$x + $halfRiser}] $top]
                        }
                        lappend rectangles {*}$straps [list [expr {$x - $halfRiser}] $bottom [expr {$x + $halfRiser}] $top]
                        set jogs 0
                        foreach pad $readerPads {
                            set jogs [expr {$jogs + abs([lindex $pad 1] - $track)}]
                        }
                        lappend choices [list [expr {$top - $bottom + $jogs}] \
                            [dict merge $levels [dict create track $track]] $rectangles $vias $painted]
                    }
                }
            }
        }
        lappend objects [list $net "stage [dict get $join stage]" \
            [lmap choice [lsort -real -index 0 $choices] {lrange $choice 1 end}]]
    }

    # choices clear of the rails and inner straps
    set domains {}
    foreach object $objects {
        lassign $object net where choices
        set kept [wolay::clear_choices $net $choices $fixed]
        if {![llength $kept]} {
            return -code error -errorcode {WOLAY ROUTE} "net $net ($where) clears no strap or rail on any track"
        }
        lappend domains [list $net $where $kept]
    }

    set blocked {}
    set chosen [wolay::route_search $domains {} blocked]
    if {$chosen eq ""} {
        lassign $blocked net where others
        return -code error -errorcode {WOLAY ROUTE} \
            "net $net ($where) finds no track past [join [lsort -unique $others] {, }]"
    }

    # chosen met1 into the arrangement
    set wires {}
    set vias {}
    set nets {}
    dict for {net choice} $chosen {
        lassign $choice settings rectangles points painted
        dict set nets $net $settings
        if {[llength $choice] > 3} {
            set rectangles $painted
        }
        foreach rectangle $rectangles {
            lappend wires [list $net {*}$rectangle]
        }
        lappend vias {*}$points
    }
    set risers {}
    set lijoins {}
    foreach join [dict get $arrangement joins] {
        set net [dict get $join net]
        if {[dict get $join kind] eq "li"} {
            lappend lijoins [list $net [dict get $join x] [dict get $join n] [dict get $join p]]
            continue
        }
        lappend risers [list $net [dict get $join x]]
        foreach row {n p} {
            set straps [dict get $arrangement $row straps]
            lappend straps [list $net [dict get $nets $net $row] [dict get $join $row]]
            dict set arrangement $row straps $straps
        }
    }
    dict set arrangement risers $risers
    dict set arrangement wires $wires
    dict set arrangement vias $vias
    dict set arrangement lijoins $lijoins
    dict set arrangement tracks $nets
    dict set arrangement shared [wolay::shared_inputs $description]
    return $arrangement
}

# Choices of one net that clash with no other net's fixed met1 (fixed is a list of
# {net rectangles})
proc wolay::clear_choices {net choices fixed} {
    lmap choice $choices {
        set clear 1
        foreach entry $fixed {
            if {[lindex $entry 0] ne $net && [wolay::clash [lindex $choice 1] [lindex $entry 1]]} {
                set clear 0
                break
            }
        }
        if {!$clear} continue
        set choice
    }
}

# Depth-first search with forward checking. domains is a list of {net where
# choices}, choices {settings rectangles vias ?painted?}, where painted, if given,
# is the part of the rectangles that is not painted with the stage's contacts. Returns a dict of net to choice,
# or an empty string with blocked set to {net where nets_in_its_way}.
proc wolay::route_search {domains chosen blockedName} {
    upvar 1 $blockedName blocked
    if {![llength $domains]} {
        return $chosen
    }
    set domains [lsort -command wolay::by_choice_count $domains]
    lassign [lindex $domains 0] net where choices
    set rest [lrange $domains 1 end]
    foreach choice $choices {
        set narrowed {}
        set dead ""
        foreach entry $rest {
            lassign $entry otherNet otherWhere otherChoices
            set kept [lmap other $otherChoices {
                if {[wolay::clash [lindex $choice 1] [lindex $other 1]]} continue
                set other
            }]
            if {![llength $kept]} {
                set dead [list $otherNet $otherWhere]
                break
            }
            lappend narrowed [list $otherNet $otherWhere $kept]
        }
        if {$dead ne ""} {
            if {![llength $blocked]} {
                set blocked [list {*}$dead [concat [dict keys $chosen] [list $net]]]
            }
            continue
        }
        set result [wolay::route_search $narrowed [dict merge $chosen [dict create $net $choice]] blocked]
        if {$result ne ""} {
            return $result
        }
    }
    if {![llength $blocked]} {
        set blocked [list $net $where [dict keys $chosen]]
    }
    return ""
}

proc wolay::by_choice_count {left right} {
    set order [expr {[llength [lindex $left 2]] - [llength [lindex $right 2]]}]
    if {$order != 0} {
        return $order
    }
    return [string compare [lindex $left 0] [lindex $right 0]]
}
