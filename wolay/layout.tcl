# Placement and routing of a cell as a list of shapes in um

namespace eval wolay {}

proc wolay::shape {layoutName layer x1 y1 x2 y2} {
    upvar 1 $layoutName layout
    dict lappend layout shapes [list $layer \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc wolay::centred {layoutName layer x y width height} {
    upvar 1 $layoutName layout
    wolay::shape layout $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc wolay::pin {layoutName name layer x1 y1 x2 y2 use direction} {
    upvar 1 $layoutName layout
    dict lappend layout pins [list $name $layer $x1 $y1 $x2 $y2 $use $direction]
}

# Frame shared by every cell: outline, rails, n-well, implants and markers
proc wolay::frame {layoutName width kind} {
    upvar 1 $layoutName layout
    set height [wolay::rule height]
    set half [expr {[wolay::rule rail_width] / 2.0}]
    set liHalf [expr {[wolay::rule rail_li_width] / 2.0}]
    set over [wolay::rule well_overhang]
    set edge [wolay::rule nwell_edge]
    dict set layout width $width
    dict set layout height $height

    # rails
    foreach {net y use} [list VGND 0 ground VPWR $height power] {
        wolay::shape layout metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        wolay::shape layout li 0 [expr {$y - $liHalf}] $width [expr {$y + $liHalf}]
        for {set x [expr {[wolay::rule site_width] / 2.0}]} {$x < $width} {set x [expr {$x + [wolay::rule site_width]}]} {
            wolay::centred layout mcon $x $y [wolay::rule mcon_size] [wolay::rule mcon_size]
        }
        wolay::pin layout $net metal1 0 [expr {$y - $half}] $width [expr {$y + $half}] $use inout
    }

    # wells
    # The tap cell's wells are its rails' nets, so only other cells get body pins.
    wolay::shape layout nwell [expr {-$over}] $edge [expr {$width + $over}] [expr {$height + $over}]
    if {$kind ne "tap"} {
        wolay::pin layout VPB nwell 0 $edge $width $height power inout
        wolay::shape layout pwell 0 0 $width [wolay::rule n_bottom]
        wolay::pin layout VNB pwell 0 0 $width [wolay::rule n_bottom] ground inout
    }

    # implants
    if {$kind eq "tap"} {
        set pIsland [wolay::rule tap_island]
        dict set layout hints PSDM [list 0 [expr {-$over}] $width $pIsland]
        dict set layout hints NSDM [list 0 [expr {$height - $pIsland}] $width [expr {$height + $over}]]
    } else {
        dict set layout hints NSDM [list 0 [expr {-$over}] $width [wolay::rule implant_edge]]
        dict set layout hints PSDM [list 0 [wolay::rule implant_edge] $width [expr {$height + $over}]]
        dict set layout hints LVTN [list 0 [expr {-$over}] $width [wolay::rule implant_edge]]
    }
    dict set layout hints STDCELL [list 0 0 $width $height]
}

# Stage plan: networks, sizes, folds and the chosen order with its arrangement.
# context may hold riser (left or right), bounds (the nets each row should start or
# end with, to share a contact) and before (the widths of a neighbour's gates).
proc wolay::plan_stage {description stage {context {}}} {
    if {[info exists ::wolay::plans]} {
        set key [list [dict get $description name] $stage $context]
        if {![dict exists $::wolay::plans $key]} {
            dict set ::wolay::plans $key [wolay::plan_stage_anew $description $stage $context]
        }
        return [dict get $::wolay::plans $key]
    }
    return [wolay::plan_stage_anew $description $stage $context]
}

proc wolay::plan_stage_anew {description stage context} {
    set cell [dict get $description name]
    set output [dict get $stage output]
    lassign [wolay::stage_networks $cell $stage] down up
    set drive [dict get $stage drive]
    set down [wolay::size_network $down $::wolay::wref_n $drive]
    set up [wolay::size_network $up $::wolay::wref_p $drive]
    set rows [dict create output $output \
        n [dict create rail VGND edges [wolay::network_edges $down $output VGND ${output}_n]] \
        p [dict create rail VPWR edges [wolay::network_edges $up $output VPWR ${output}_p]]]
    foreach row {n p} largest [list [wolay::rule n_finger] [wolay::rule p_finger]] \
            least [list [wolay::rule nfet_least] [wolay::rule pfet_least]] {
        foreach edge [dict get $rows $row edges] {
            lassign $edge index name width
            if {[catch {wolay::fold $width $largest $least} fold]} {
                error "cell $cell, stage $output, $row device $name: $fold"
            }
            dict set rows $row folds $index $fold
        }
    }
    set folds [dict create n [dict get $rows n folds] p [dict get $rows p folds]]
    set rows [dict merge $rows $context]
    set bounds [expr {[dict exists $context bounds] ? [dict get $context bounds] : {}}]
    set chosen [wolay::common_order [dict get $rows n edges] [dict get $rows p edges] $output \
        $folds [list wolay::arrange_stage $rows] $bounds]
    return [dict merge $rows [dict create order $chosen]]
}

# Cell plan
# Stages are placed left to right. Neighbours share a rail contact where both rows
# allow it, and are parted by a break of two columns where they do not. Each stage's
# output has a met1 riser joining its two rows, on the side where its consumer lies,
# and a riser between two stages sits in a break. An internal net runs in met1 along
# its consumer's pad track from its riser to the consumer's gate pad.
#
# A cell of one chain keeps the order given, each riser on the right of its stage,
# except that the first stage's riser goes to its left where that route crosses no
# input pad at its level, which saves the break. A WDDL cell whose two halves share
# no input is mirrored: the first half reversed with its risers on the left, then
# the second half with its risers on the right (Y_T, t, f, Y_F), so the two output
# stages are alike at the two ends of the cell.
proc wolay::place_cell {description} {
    set halves [wolay::halves $description]
    if {$halves ne ""} {
        lassign $halves first second
        set plan {}
        foreach stage [lreverse $first] {
            lappend plan [list $stage left]
        }
        foreach stage $second {
            lappend plan [list $stage right]
        }
        return [wolay::place_stages $description $plan mirrored]
    }
    if {[llength [wolay::shared_inputs $description]]} {
        return [wolay::place_shared $description]
    }
    set stages [dict get $description stages]
    set plan [lmap stage $stages {list $stage right}]
    if {[llength $stages] > 1} {
        try {
            return [wolay::place_stages $description [lreplace $plan 0 0 [list [lindex $stages 0] left]]]
        } trap {WOLAY CROSSING} {} {}
    }
    return [wolay::place_stages $description $plan]
}


# mode is chain, mirrored or shared. A shared cell's outputs are left unrouted: each
# stage's output straps and join are returned under joins, for wolay::route_cell.
proc wolay::place_stages {description sequence {mode chain}} {
    set cell [dict get $description name]
    set mirrored [expr {$mode eq "mirrored"}]
    set last [expr {[llength $sequence] - 1}]
    set ports [wolay::cell_ports $description]
    set half [wolay::rule column_pitch]
    set sides [lmap entry $sequence {lindex $entry 1}]

    set kinds {n {} p {}}
    set heights {n {} p {}}
    set nets {n {} p {}}
    set contacts {n {} p {}}
    set straps {n {} p {}}
    set literals {}
    set names {}
    set risers {}
    set joins {}
    set offset 0
    set breakAfter 0
    set sharesEnd 0
    foreach entry $sequence index [lsearch -all $sequence *] {
        lassign $entry stage side
        set context [dict create riser $side]
        set outputPositions {}
        set bounds {}

        # A riser between two stages forces a break there; otherwise each row
        # should end on its rail so that the next stage can share the contact.
        set forced [expr {$index < $last && ($side eq "right" || [lindex $sides [expr {$index + 1}]] eq "left")}]
        if {$index < $last && !$forced} {
            dict set bounds n end VGND
            dict set bounds p end VPWR
        }
        # In a mirrored cell the two output stages put their outputs at the cell's
        # ends beside their risers, and the second half's empty columns go to the
        # left, so that the two ends are mirror images.
        if {$mirrored && $index == 0} {
            set output [dict get $stage output]
            dict set bounds n near_start $output
            dict set bounds p near_start $output
        }
        if {$mirrored && $index == $last} {
            set output [dict get $stage output]
            dict set bounds n near_end $output
            dict set bounds p near_end $output
        }
        if {$mirrored && $side eq "right"} {
            dict set context empties left
        }
        if {$mode eq "shared"} {
            dict set context reach 1
            if {$side eq "right"} {
                dict set context empties left
            }
            set output [dict get $stage output]
            foreach row {n p} {
                dict set bounds $row [expr {$side eq "left" ? "near_start" : "near_end"}] $output
            }
        }
        set shareLeft [expr {$index > 0 && !$breakAfter && $sharesEnd}]
        if {$shareLeft} {
            dict set bounds n start VGND
            dict set bounds p start VPWR
            set before {}
            foreach row {n p} {
                set kind [lindex [dict get $kinds $row] end]
                if {[lindex $kind 0] eq "gate"} {
                    dict set before $row [lindex $kind 1]
                }
            }
            dict set context before $before
        }
        if {[dict size $bounds]} {
            dict set context bounds $bounds
        }
        set plan [wolay::plan_stage $description $stage $context]
        set arrangement [dict get $plan order arrangement]
        set shared [expr {$shareLeft && [dict get $arrangement shares start]}]

        # columns of the whole cell
        if {$index > 0 && !$shared} {
            foreach row {n p} {
                dict lappend kinds $row gap gap
                dict lappend heights $row 0 0
                dict lappend nets $row ""
            }
            lappend literals "" ""
            incr offset 2
        }
        set base [llength $names]
        lappend names {*}[dict get $plan order names]
        foreach literal [dict get $arrangement literals] {
            lappend literals [expr {$literal eq "" ? "" : $base + $literal}]
        }
        foreach row {n p} {
            set rowInfo [dict get $arrangement $row]
            dict lappend kinds $row {*}[dict get $rowInfo kinds]
            dict lappend heights $row {*}[dict get $rowInfo heights]
            set stageNets [dict get $rowInfo nets]
            if {$shared} {
                set stageNets [lrange $stageNets 1 end]
            }
            dict lappend nets $row {*}$stageNets
            foreach contact [dict get $rowInfo contacts] {
                lassign $contact position net height
                set position [expr {$position + $offset}]
                set existing [lsearch -inline -index 0 [dict get $contacts $row] $position]
                if {$existing ne ""} {
                    if {[lindex $existing 1] ne $net} {
                        error "cell $cell: two nets meet at one contact"
                    }
                    continue
                }
                dict lappend contacts $row [list $position $net $height]
            }
            foreach strap [dict get $rowInfo straps] {
                lassign $strap net level positions
                set positions [lmap position $positions {expr {$position + $offset}}]
                if {$mode eq "shared" && $net eq [dict get $plan output]} {
                    dict set outputPositions $row $positions
                    continue
                }
                dict lappend straps $row [list $net $level $positions]
            }
        }

        # the stage's riser
        set output [dict get $plan output]
        set columns [dict get $arrangement columns]
        if {[dict get $arrangement riser] eq "left"} {
            set edge $offset
            set riserX [expr {[wolay::position_x $offset] - $half}]
        } else {
            set edge [expr {$offset + $columns}]
            set riserX [expr {[wolay::position_x [expr {$offset + $columns}]] + $half}]
        }
        if {$mode eq "shared"} {
            # An output with one contact in each row, at the edge by its join, is
            # joined in li1 there and leaves met1 free over the join.
            set kind met1
            if {[dict get $outputPositions n] eq $edge && [dict get $outputPositions p] eq $edge} {
                set kind li
            }
            lappend joins [dict create net $output x $riserX kind $kind stage $output \
                n [dict get $outputPositions n] p [dict get $outputPositions p]]
        } else {
            lappend risers [list $output $riserX]
        }
        set breakAfter $forced
        set sharesEnd [dict get $arrangement shares end]
        incr offset $columns
    }
    if {[llength [dict get $nets n]] != $offset + 1} {
        error "cell $cell: [llength [dict get $nets n]] positions for $offset columns"
    }

    if {$mode eq "shared"} {
        set arrangement [dict create columns $offset literals $literals names $names risers {} routes {} joins $joins \
            wires {} vias {} lijoins {} shared {}]
        foreach row {n p} rail {VGND VPWR} {
            dict set arrangement $row [dict create kinds [dict get $kinds $row] heights [dict get $heights $row] \
                nets [dict get $nets $row] contacts [dict get $contacts $row] straps [dict get $straps $row] rail $rail]
        }
        return $arrangement
    }

    # internal nets to their consumers' pads
    set routes {}
    foreach riser $risers {
        lassign $riser net riserX
        if {$net in [dict get $ports outputs]} {
            continue
        }
        foreach name $names literal [lsearch -all $names *] {
            if {$name ne $net} {
                continue
            }
            set padX [expr {[wolay::position_x [lsearch -exact $literals $literal]] + $half}]
            set level [lindex {pad_lower pad_upper} [expr {$literal % 2}]]
            foreach other $names otherLiteral [lsearch -all $names *] {
                set otherX [expr {[wolay::position_x [lsearch -exact $literals $otherLiteral]] + $half}]
                if {$other in [dict get $ports inputs] && $otherLiteral % 2 == $literal % 2
                        && $otherX > min($riserX, $padX) && $otherX < max($riserX, $padX)} {
                    return -code error -errorcode {WOLAY CROSSING} "cell $cell: net $net would cross the pad of input $other"
                }
            }
            foreach otherRiser $risers {
                set otherX [lindex $otherRiser 1]
                if {[lindex $otherRiser 0] ne $net && $otherX > min($riserX, $padX) && $otherX < max($riserX, $padX)} {
                    return -code error -errorcode {WOLAY CROSSING} "cell $cell: net $net would cross the riser of [lindex $otherRiser 0]"
                }
            }
            lappend routes [list $net $riserX $padX $level]
        }
    }

    set arrangement [dict create columns $offset literals $literals names $names risers $risers routes $routes \
        wires {} vias {} lijoins {} shared {}]
    foreach row {n p} rail {VGND VPWR} {
        dict set arrangement $row [dict create kinds [dict get $kinds $row] heights [dict get $heights $row] \
            nets [dict get $nets $row] contacts [dict get $contacts $row] straps [dict get $straps $row] rail $rail]
    }
    return $arrangement
}

# A part of an arrangement that template cells may leave out
proc wolay::part {arrangement key} {
    if {[dict exists $arrangement $key]} {
        return [dict get $arrangement $key]
    }
    return {}
}

# Row geometry: the diffusion of a finger of height h spans y0 to y1
proc wolay::row_span {row height} {
    if {$row eq "n"} {
        return [list [wolay::rule n_bottom] [expr {[wolay::rule n_bottom] + $height}]]
    }
    return [list [expr {[wolay::rule p_top] - $height}] [wolay::rule p_top]]
}

proc wolay::position_x {position} {
    return [expr {[wolay::rule first_contact] + $position * [wolay::rule site_width]}]
}

proc wolay::build_stage_cell {description} {
    set arrangement [wolay::place_cell $description]
    set columns [dict get $arrangement columns]
    set width [format %.3f [expr {[wolay::position_x $columns] + [wolay::rule site_width]}]]

    set layout [dict create name [dict get $description name] shapes {} pins {} hints {}]
    wolay::frame layout $width logic
    wolay::paint_diffusion layout $arrangement
    wolay::paint_gates layout $description $arrangement
    wolay::paint_contacts layout $description $arrangement
    return $layout
}

# Diffusion and transistors
# Every column that is not a gap gets diffusion from contact to contact, at its
# finger's height; an empty column takes the lower of its neighbours.
proc wolay::paint_diffusion {layoutName arrangement} {
    upvar 1 $layoutName layout
    set diffEnd [wolay::rule diff_end]
    set halfPoly [expr {[wolay::rule poly_width] / 2.0}]
    foreach row {n p} diff {ndiff pdiff} fet {nmoslvt pmos} {
        set info [dict get $arrangement $row]
        foreach kind [dict get $info kinds] height [dict get $info heights] column [lsearch -all [dict get $info kinds] *] {
            if {$kind eq "gap"} {
                continue
            }
            lassign [wolay::row_span $row $height] y0 y1
            wolay::shape layout $diff [expr {[wolay::position_x $column] - $diffEnd}] $y0 \
                [expr {[wolay::position_x [expr {$column + 1}]] + $diffEnd}] $y1
        }
        foreach kind [dict get $info kinds] column [lsearch -all [dict get $info kinds] *] {
            if {[lindex $kind 0] ne "gate"} {
                continue
            }
            lassign [wolay::row_span $row [lindex $kind 1]] y0 y1
            set gx [expr {[wolay::position_x $column] + [wolay::rule column_pitch]}]
            wolay::shape layout $fet [expr {$gx - $halfPoly}] $y0 [expr {$gx + $halfPoly}] $y1
        }
    }
}

# Gates, pads and input pins
# Each literal's fingers are joined by a poly bar at its pad level, and the levels
# alternate from literal to literal. A finger that has no gate in one row ends at
# the bar, so its poly never crosses that row's diffusion.
proc wolay::paint_gates {layoutName description arrangement} {
    upvar 1 $layoutName layout
    set names [dict get $arrangement names]
    set literals [dict get $arrangement literals]
    set ports [wolay::cell_ports $description]
    set overhang [wolay::rule poly_overhang]
    set padHalf [expr {[wolay::rule pad_poly_height] / 2.0}]
    set inputs {}
    foreach name $names position [lsearch -all $names *] {
        set levelName [lindex {pad_lower pad_upper} [expr {$position % 2}]]
        set level [wolay::rule $levelName]
        set gates [lsearch -all -exact $literals $position]
        foreach column $gates {
            set gx [expr {[wolay::position_x $column] + [wolay::rule column_pitch]}]
            set bottom [expr {$level - $padHalf}]
            set top [expr {$level + $padHalf}]
            set nKind [lindex [dict get $arrangement n kinds] $column]
            set pKind [lindex [dict get $arrangement p kinds] $column]
            if {[lindex $nKind 0] eq "gate"} {
                set bottom [expr {[lindex [wolay::row_span n [lindex $nKind 1]] 0] - $overhang}]
            }
            if {[lindex $pKind 0] eq "gate"} {
                set top [expr {[lindex [wolay::row_span p [lindex $pKind 1]] 1] + $overhang}]
            }
            wolay::shape layout poly [expr {$gx - [wolay::rule poly_width] / 2.0}] $bottom \
                [expr {$gx + [wolay::rule poly_width] / 2.0}] $top
        }

        set first [expr {[wolay::position_x [lindex $gates 0]] + [wolay::rule column_pitch]}]
        set last [expr {[wolay::position_x [lindex $gates end]] + [wolay::rule column_pitch]}]
        set padHalfWidth [expr {[wolay::rule pad_poly_width] / 2.0}]
        wolay::shape layout poly [expr {$first - $padHalfWidth}] [expr {$level - $padHalf}] \
            [expr {$last + $padHalfWidth}] [expr {$level + $padHalf}]
        wolay::centred layout polycont $first $level [wolay::rule licon_size] [wolay::rule licon_size]
        set liHalfWidth [expr {[wolay::rule pad_li_width] / 2.0}]
        set liLow [wolay::rule ${levelName}_li_low]
        set liHigh [wolay::rule ${levelName}_li_high]
        wolay::shape layout li [expr {$first - $liHalfWidth}] $liLow [expr {$first + $liHalfWidth}] $liHigh
        if {$name in $inputs} {
            if {![dict exists $arrangement shared] || $name ni [dict get $arrangement shared]} {
                error "cell [dict get $description name]: input $name reaches two gates but is not routed as a shared input"
            }
            continue
        }
        lappend inputs $name
        if {$name in [dict get $ports inputs]} {
            wolay::pin layout $name li [expr {$first - $liHalfWidth}] $liLow [expr {$first + $liHalfWidth}] $liHigh signal input
        }
    }
}

# Diffusion contacts, met1 straps and the output riser
# Rail contacts run to the rail in li1. Every other contact carries an mcon at its
# net's strap level, and its li1 is stretched to cover that mcon.
proc wolay::paint_contacts {layoutName description arrangement} {
    upvar 1 $layoutName layout
    set outputs [dict get [wolay::cell_ports $description] outputs]
    set half [expr {[wolay::rule licon_size] / 2.0}]
    set end [wolay::rule licon_diff_end]
    set liEnd [wolay::rule li_end]
    set mcon [wolay::rule mcon_size]
    set strapHeight [wolay::rule strap_height]
    set endOver [expr {$mcon / 2.0 + [wolay::rule m1_mcon_end]}]
    set riserOf {}
    set pinned {}
    foreach riser [dict get $arrangement risers] {
        dict set riserOf {*}$riser
    }
    foreach row {n p} contact {ndiffc pdiffc} {
        set info [dict get $arrangement $row]
        set rail [dict get $info rail]
        set levelOf {}
        foreach strap [dict get $info straps] {
            dict set levelOf [lindex $strap 0] [wolay::strap_y $row [lindex $strap 1]]
        }
        foreach entry [dict get $info contacts] {
            lassign $entry position net height
            set x [wolay::position_x $position]
            lassign [wolay::row_span $row $height] y0 y1
            wolay::shape layout $contact [expr {$x - $half}] [expr {$y0 + $end}] [expr {$x + $half}] [expr {$y1 - $end}]
            set liBottom [expr {$y0 + $end - $liEnd}]
            set liTop [expr {$y1 - $end + $liEnd}]
            if {$net eq $rail} {
                if {$row eq "n"} {
                    set liBottom 0
                } else {
                    set liTop [wolay::rule height]
                }
            } elseif {[dict exists $levelOf $net]} {
                set y [dict get $levelOf $net]
                set liBottom [expr {min($liBottom, $y - $mcon / 2.0)}]
                set liTop [expr {max($liTop, $y + $mcon / 2.0)}]
                wolay::centred layout mcon $x $y $mcon $mcon
            }
            wolay::shape layout li [expr {$x - $half}] $liBottom [expr {$x + $half}] $liTop
            if {$net in $outputs && $row eq "n" && ![dict exists $pinned $net]} {
                dict set pinned $net 1
                wolay::pin layout $net li [expr {$x - $half}] $liBottom [expr {$x + $half}] $liTop signal output
            }
        }
        foreach strap [dict get $info straps] {
            lassign $strap net level positions
            set y [wolay::strap_y $row $level]
            set left [expr {[wolay::position_x [lindex $positions 0]] - $endOver}]
            set right [expr {[wolay::position_x [lindex $positions end]] + $endOver}]
            if {[dict exists $riserOf $net]} {
                set riserX [dict get $riserOf $net]
                set left [expr {min($left, $riserX - [wolay::rule riser_width] / 2.0)}]
                set right [expr {max($right, $riserX + [wolay::rule riser_width] / 2.0)}]
                dict set riserY $net $row $y
            }
            wolay::shape layout metal1 $left [expr {$y - $strapHeight / 2.0}] $right [expr {$y + $strapHeight / 2.0}]
        }
    }

    # outputs joined in li1 beside their contacts, clear of the gate pads
    foreach join [wolay::part $arrangement lijoins] {
        lassign $join net joinX nPosition pPosition
        set span {}
        foreach row {n p} position [list $nPosition $pPosition] {
            set entry [lsearch -inline -index 0 [dict get $arrangement $row contacts] $position]
            set x [wolay::position_x $position]
            lassign [wolay::row_span $row [lindex $entry 2]] y0 y1
            set liBottom [expr {$y0 + $end - $liEnd}]
            set liTop [expr {$y1 - $end + $liEnd}]
            wolay::shape layout li [expr {min($x, $joinX) - $half}] $liBottom [expr {max($x, $joinX) + $half}] $liTop
            dict set span $row [list $liBottom $liTop]
        }
        wolay::shape layout li [expr {$joinX - $half}] [lindex [dict get $span n] 0] \
            [expr {$joinX + $half}] [lindex [dict get $span p] 1]
    }

    # risers, and internal nets along their consumers' pad tracks
    set halfRiser [expr {[wolay::rule riser_width] / 2.0}]
    dict for {net riserX} $riserOf {
        wolay::shape layout metal1 [expr {$riserX - $halfRiser}] [expr {[dict get $riserY $net n] - $strapHeight / 2.0}] \
            [expr {$riserX + $halfRiser}] [expr {[dict get $riserY $net p] + $strapHeight / 2.0}]
    }
    foreach wire [wolay::part $arrangement wires] {
        wolay::shape layout metal1 {*}[lrange $wire 1 end]
    }
    foreach via [wolay::part $arrangement vias] {
        wolay::centred layout mcon {*}$via $mcon $mcon
    }
    foreach route [dict get $arrangement routes] {
        lassign $route net riserX padX level
        set y [wolay::rule ${level}_track]
        wolay::shape layout metal1 [expr {min($riserX - $halfRiser, $padX - $endOver)}] [expr {$y - $strapHeight / 2.0}] \
            [expr {max($riserX + $halfRiser, $padX + $endOver)}] [expr {$y + $strapHeight / 2.0}]
        wolay::centred layout mcon $padX $y $mcon $mcon
    }
}
