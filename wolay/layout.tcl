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

# Stage order, columns and nets
proc wolay::plan_stage {description stage} {
    set cell [dict get $description name]
    set output [dict get $stage output]
    lassign [wolay::stage_networks $cell $stage] down up
    set drive [dict get $stage drive]
    set down [wolay::size_network $down $::wolay::wref_n $drive]
    set up [wolay::size_network $up $::wolay::wref_p $drive]
    set downEdges [wolay::network_edges $down $output VGND ${output}_n]
    set upEdges [wolay::network_edges $up $output VPWR ${output}_p]
    set order [wolay::common_order $downEdges $upEdges $output]
    return [dict create output $output down $downEdges up $upEdges order $order]
}

# Contact positions of one row: one entry per site edge between and around the
# gates, each a list of the nets met there (two at a diffusion break).
proc wolay::row_positions {trail} {
    set positions [list [list [lindex $trail 0 0]]]
    foreach step $trail previous [concat [list ""] [lrange $trail 0 end-1]] {
        lassign $step start finish
        if {$previous ne ""} {
            set last [lindex $positions end]
            if {[lindex $previous 1] ne $start} {
                lset positions end [list [lindex $last 0] $start]
            }
        }
        lappend positions [list $finish]
    }
    return $positions
}

proc wolay::widths_by_index {edges} {
    set widths {}
    foreach edge $edges {
        dict set widths [lindex $edge 0] [lindex $edge 2]
    }
    return $widths
}

proc wolay::build_stage_cell {description} {
    set stages [dict get $description stages]
    if {[llength $stages] != 1} {
        error "cell [dict get $description name]: multi-stage cells are not placed yet"
    }
    set plan [wolay::plan_stage $description [lindex $stages 0]]
    set output [dict get $plan output]
    set order [dict get $plan order]
    set gates [dict get $order order]
    set names [dict get $order names]
    set rows [dict create \
        n [dict create trail [dict get $order down] rail VGND widths [wolay::widths_by_index [dict get $plan down]] \
            finger [wolay::rule n_finger] diff ndiff contact ndiffc fet nmoslvt] \
        p [dict create trail [dict get $order up] rail VPWR widths [wolay::widths_by_index [dict get $plan up]] \
            finger [wolay::rule p_finger] diff pdiff contact pdiffc fet pmos]]

    # finger heights
    foreach row {n p} {
        set widths [dict get $rows $row widths]
        set largest [tcl::mathfunc::max {*}[dict values $widths]]
        if {$largest > [dict get $rows $row finger] + 1e-9} {
            error "cell [dict get $description name]: $row device of $largest um is wider than the row's [dict get $rows $row finger] um finger, and folding is not built yet"
        }
        if {[llength [lsort -unique [dict values $widths]]] > 1} {
            error "cell [dict get $description name]: unequal widths in the $row row are not placed yet"
        }
        if {$row eq "n"} {
            dict set rows n y0 [wolay::rule n_bottom]
            dict set rows n y1 [expr {[wolay::rule n_bottom] + $largest}]
        } else {
            dict set rows p y0 [expr {[wolay::rule p_top] - $largest}]
            dict set rows p y1 [wolay::rule p_top]
        }
        dict set rows $row positions [wolay::row_positions [dict get $rows $row trail]]
    }

    # columns
    set site [wolay::rule site_width]
    set half [wolay::rule column_pitch]
    set x [wolay::rule first_contact]
    set contactX [list [list $x]]
    set gateX {}
    for {set gate 0} {$gate < [llength $gates]} {incr gate} {
        lappend gateX [expr {$x + $half}]
        set x [expr {$x + $site}]
        set next [expr {$gate + 1}]
        set broken 0
        foreach row {n p} {
            if {[llength [lindex [dict get $rows $row positions] $next]] > 1} {
                set broken 1
            }
        }
        if {$broken && $next < [llength $gates]} {
            lappend contactX [list $x [expr {$x + 2 * $site}]]
            set x [expr {$x + 2 * $site}]
        } else {
            lappend contactX [list $x]
        }
    }
    set lastContact $x
    set riserX [expr {$lastContact + $half}]
    set width [expr {$lastContact + $site}]

    set layout [dict create name [dict get $description name] shapes {} pins {} hints {}]
    wolay::frame layout $width logic

    # diffusion, gates and contacts per row
    set straps {n {} p {}}
    foreach row {n p} {
        set info [dict get $rows $row]
        set y0 [dict get $info y0]
        set y1 [dict get $info y1]
        set rail [dict get $info rail]
        set positions [dict get $info positions]
        set diffEnd [wolay::rule diff_end]

        # diffusion runs between breaks
        set runStart [lindex $contactX 0 0]
        for {set position 1} {$position < [llength $positions]} {incr position} {
            set xs [lindex $contactX $position]
            set nets [lindex $positions $position]
            set last [expr {$position == [llength $positions] - 1}]
            if {$last || [llength $nets] > 1} {
                wolay::shape layout [dict get $info diff] [expr {$runStart - $diffEnd}] $y0 [expr {[lindex $xs 0] + $diffEnd}] $y1
                set runStart [lindex $xs end]
            }
        }

        # nets that need contacts
        set seen {}
        foreach nets $positions {
            foreach net $nets {
                dict incr seen $net
            }
        }
        for {set position 0} {$position < [llength $positions]} {incr position} {
            set nets [lindex $positions $position]
            set xs [lindex $contactX $position]
            set places [list [list [lindex $nets 0] [lindex $xs 0]]]
            if {[llength $nets] > 1} {
                lappend places [list [lindex $nets 1] [lindex $xs end]]
            }
            foreach place $places {
                lassign $place net cx
                if {$net ne $rail && $net ne $output && [dict get $seen $net] < 2} {
                    continue
                }
                set strip [wolay::contact_strip layout $info $cx $y0 $y1 [expr {$net eq $rail}]]
                if {$net eq $output && $row eq "n" && ![info exists outputPin]} {
                    set outputPin $strip
                    wolay::pin layout $output li {*}$strip signal output
                }
                if {$net ne $rail} {
                    dict lappend straps $row [list $net $cx]
                }
            }
        }
    }

    # gates, pads and pins
    set padLevels {pad_lower pad_upper}
    set polyBottom [expr {[dict get $rows n y0] - [wolay::rule poly_overhang]}]
    set polyTop [expr {[dict get $rows p y1] + [wolay::rule poly_overhang]}]
    set inputs {}
    foreach gate $gates name $names gx $gateX position [lsearch -all $gates *] {
        wolay::centred layout poly $gx [expr {($polyBottom + $polyTop) / 2.0}] [wolay::rule poly_width] [expr {$polyTop - $polyBottom}]
        foreach row {n p} {
            set info [dict get $rows $row]
            wolay::shape layout [dict get $info fet] [expr {$gx - [wolay::rule poly_width] / 2.0}] [dict get $info y0] \
                [expr {$gx + [wolay::rule poly_width] / 2.0}] [dict get $info y1]
        }
        set levelName [lindex $padLevels [expr {$position % 2}]]
        set level [wolay::rule $levelName]
        wolay::centred layout poly $gx $level [wolay::rule pad_poly_width] [wolay::rule pad_poly_height]
        wolay::centred layout polycont $gx $level [wolay::rule licon_size] [wolay::rule licon_size]
        set liHalfWidth [expr {[wolay::rule pad_li_width] / 2.0}]
        set liLow [wolay::rule ${levelName}_li_low]
        set liHigh [wolay::rule ${levelName}_li_high]
        wolay::shape layout li [expr {$gx - $liHalfWidth}] $liLow [expr {$gx + $liHalfWidth}] $liHigh
        if {$name in $inputs} {
            error "cell [dict get $description name]: input $name drives two gates, which needs routing that is not built yet"
        }
        lappend inputs $name
        wolay::pin layout $name li [expr {$gx - $liHalfWidth}] $liLow [expr {$gx + $liHalfWidth}] $liHigh signal input
    }

    # met1 straps and the output riser
    wolay::route_straps layout $straps $output $riserX [dict get $rows n y1] [dict get $rows p y0]
    return $layout
}

# A column of diffusion contacts with its li1, taken to the rail when asked
proc wolay::contact_strip {layoutName info x y0 y1 toRail} {
    upvar 1 $layoutName layout
    set half [expr {[wolay::rule licon_size] / 2.0}]
    set end [wolay::rule licon_diff_end]
    set liEnd [wolay::rule li_end]
    wolay::shape layout [dict get $info contact] [expr {$x - $half}] [expr {$y0 + $end}] [expr {$x + $half}] [expr {$y1 - $end}]
    set liBottom [expr {$y0 + $end - $liEnd}]
    set liTop [expr {$y1 - $end + $liEnd}]
    if {$toRail} {
        if {[dict get $info rail] eq "VGND"} {
            set liBottom 0
        } else {
            set liTop [wolay::rule height]
        }
    }
    wolay::shape layout li [expr {$x - $half}] $liBottom [expr {$x + $half}] $liTop
    return [list [expr {$x - $half}] $liBottom [expr {$x + $half}] $liTop]
}

# Each non-rail net of a row gets a met1 strap over the row at its own height, with
# an mcon on each of its contact columns. The output's straps reach the riser.
proc wolay::route_straps {layoutName straps output riserX nTop pBottom} {
    upvar 1 $layoutName layout
    set mcon [wolay::rule mcon_size]
    set strapHeight [wolay::rule strap_height]
    set endOver [expr {$mcon / 2.0 + [wolay::rule m1_mcon_end]}]
    set outputY {}
    foreach row {n p} {
        set byNet {}
        foreach entry [dict get $straps $row] {
            lassign $entry net x
            dict lappend byNet $net $x
        }
        set nets [lsort [dict keys $byNet]]
        if {$output in $nets} {
            set nets [concat [list $output] [lsearch -all -inline -exact -not $nets $output]]
        }
        set level 0
        foreach net $nets {
            if {$row eq "n"} {
                set y [expr {[wolay::rule strap_low] + $level * [wolay::rule strap_pitch]}]
                set limitOk [expr {$y + $mcon / 2.0 <= $nTop + [wolay::rule li_end] - [wolay::rule licon_diff_end]}]
            } else {
                set y [expr {[wolay::rule strap_high] - $level * [wolay::rule strap_pitch]}]
                set limitOk [expr {$y - $mcon / 2.0 >= $pBottom - [wolay::rule li_end] + [wolay::rule licon_diff_end]}]
            }
            if {!$limitOk} {
                error "net $net: no room for another met1 strap over the $row row"
            }
            incr level
            set xs [lsort -real [dict get $byNet $net]]
            set left [expr {[lindex $xs 0] - $endOver}]
            set right [expr {[lindex $xs end] + $endOver}]
            if {$net eq $output} {
                set right [expr {max($right, $riserX + [wolay::rule riser_width] / 2.0)}]
                dict set outputY $row $y
            } elseif {[llength $xs] < 2} {
                error "net $net has a single contact in the $row row"
            }
            wolay::shape layout metal1 $left [expr {$y - $strapHeight / 2.0}] $right [expr {$y + $strapHeight / 2.0}]
            foreach x $xs {
                wolay::centred layout mcon $x $y $mcon $mcon
            }
        }
    }
    if {![dict exists $outputY n] || ![dict exists $outputY p]} {
        error "output $output has no contact in one of the rows"
    }
    set half [expr {[wolay::rule riser_width] / 2.0}]
    set bottom [expr {[dict get $outputY n] - $strapHeight / 2.0}]
    set top [expr {[dict get $outputY p] + $strapHeight / 2.0}]
    wolay::shape layout metal1 [expr {$riserX - $half}] $bottom [expr {$riserX + $half}] $top
}
