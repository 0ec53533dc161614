# Folding, empty columns, spacers and straps of the layout path

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::layout [interp create]
foreach part {rules network sizing euler placement layout route templates} {
    $::layout eval [list source [file join $::root wolay $part.tcl]]
}
$::layout eval {
    set ::wolay::wref_n 0.42
    set ::wolay::wref_p 1.475
    wolay::rules::place_rows 1.475

    proc stage_of {expression} {
        return [dict create output Y expression $expression drive 1 tree [wolay::parse $expression c Y]]
    }

    proc plan_of {expression} {
        set stage [stage_of $expression]
        return [wolay::plan_stage [dict create name c stages [list $stage] template ""] $stage]
    }

    # Arrangement for an order given by gate names, as the order search would see it
    proc arrangement_of {expression names} {
        set plan [plan_of $expression]
        set order {}
        foreach name $names {
            lappend order [lindex [lsearch -inline -index 1 [dict get $plan n edges] $name] 0]
        }
        set trails {}
        foreach row {n p} {
            set counts {}
            dict for {index fold} [dict get $plan $row folds] {
                dict set counts $index [lindex $fold 0]
            }
            lappend trails [lindex [wolay::row_trail [dict get $plan $row edges] $order Y $counts] 1]
        }
        lassign $trails down up
        return [wolay::arrange_stage $plan [dict create order $order down $down up $up]]
    }

    # Devices as {name count finger width} in literal order, for one row
    proc folds_of {expression row} {
        set plan [plan_of $expression]
        set result {}
        foreach edge [lsort -integer -index 0 [dict get $plan $row edges]] {
            lassign $edge index name width
            lassign [dict get $plan $row folds $index] count finger
            lappend result [list $name $count $finger $width]
        }
        return $result
    }

    # Nets of one row met at each position, as the trail gives them: gates split
    # pieces, empty columns join them, gaps hold nothing.
    proc pieces_of {arrangement row} {
        set kinds [dict get $arrangement $row kinds]
        set nets [dict get $arrangement $row nets]
        set pieces {}
        set piece {}
        foreach net $nets position [lsearch -all $nets *] {
            if {$position > 0 && [lindex $kinds [expr {$position - 1}]] ne "empty"} {
                if {[llength $piece]} {
                    lappend pieces $piece
                }
                set piece {}
            }
            if {$net ne ""} {
                lappend piece [list $position $net]
            }
        }
        if {[llength $piece]} {
            lappend pieces $piece
        }
        return $pieces
    }

    # Inner nets left in several pieces whose pieces are not all on the net's strap
    proc unstrapped {arrangement} {
        set missing {}
        foreach row {n p} {
            set rail [dict get $arrangement $row rail]
            set byNet {}
            foreach piece [pieces_of $arrangement $row] {
                dict lappend byNet [lindex $piece 0 1] [lmap entry $piece {lindex $entry 0}]
            }
            dict for {net pieces} $byNet {
                if {$net eq $rail || [llength $pieces] < 2} {
                    continue
                }
                set strap [lsearch -inline -index 0 [dict get $arrangement $row straps] $net]
                foreach positions $pieces {
                    set onStrap 0
                    foreach position $positions {
                        if {$position in [lindex $strap 2]} {
                            set onStrap 1
                        }
                    }
                    if {!$onStrap} {
                        lappend missing "$row $net $positions"
                    }
                }
            }
        }
        return $missing
    }
}

# Finger counts
# Each is {width largest least} and the expected {count finger}, or an error.
set folds {
    p-two        {2.95 1.475 0.42}  {2 1.475}
    p-three      {4.425 1.475 0.42} {3 1.475}
    n-two        {1.26 0.92 0.42}   {2 0.630}
    n-three      {2.1 0.92 0.42}    {3 0.700}
    at-largest   {0.92 0.92 0.42}   {1 0.920}
    past-largest {0.93 0.92 0.42}   {2 0.465}
    at-least     {0.84 0.80 0.42}   {2 0.420}
}
foreach {name arguments expected} $folds {
    test fold-$name "[lindex $arguments 0] um in a [lindex $arguments 1] um row" -body {
        $::layout eval [list wolay::fold {*}$arguments]
    } -result $expected
}

test fold-past-least "fingers under the least width are refused" -body {
    list [catch {$::layout eval {wolay::fold 0.83 0.80 0.42}} message] $message
} -result {1 {a device of 0.83 um has no equal fingers of 0.42 to 0.80 um on the 0.005 um grid}}

test fold-off-grid "fingers off the 0.005 um grid are refused" -body {
    # 1.475 um in two fingers is 0.7375 um; three are under the grid as well
    list [catch {$::layout eval {wolay::fold 1.475 0.92 0.42}} message] $message
} -result {1 {a device of 1.475 um has no equal fingers of 0.42 to 0.92 um on the 0.005 um grid}}

# Each device folds by its own count
test fold-aoi21 "aoi21_1: every pMOS takes two fingers, every nMOS one" -body {
    list [$::layout eval {folds_of A1*A2+B1 n}] [$::layout eval {folds_of A1*A2+B1 p}]
} -result {{{A1 1 0.840 0.840} {A2 1 0.840 0.840} {B1 1 0.420 0.420}} {{A1 2 1.475 2.950} {A2 2 1.475 2.950} {B1 2 1.475 2.950}}}

test fold-aoi31 "aoi31_1: the A stack folds in two, B1's nMOS keeps one finger" -body {
    list [$::layout eval {folds_of A1*A2*A3+B1 n}] [$::layout eval {folds_of A1*A2*A3+B1 p}]
} -result {{{A1 2 0.630 1.260} {A2 2 0.630 1.260} {A3 2 0.630 1.260} {B1 1 0.420 0.420}} {{A1 2 1.475 2.950} {A2 2 1.475 2.950} {A3 2 1.475 2.950} {B1 2 1.475 2.950}}}

test fold-nor3 "a three-high pMOS stack takes three fingers" -body {
    $::layout eval {folds_of A+B+C p}
} -result {{A 3 1.475 4.425} {B 3 1.475 4.425} {C 3 1.475 4.425}}

foreach expression {A1*A2+B1 A1*A2*A3+B1 (A1+A2)*B1 A+B+C} {
    test fold-sums-$expression "$expression: fingers sum to W, none under 0.42 um or over the row" -body {
        set bad {}
        foreach row {n p} largest {0.920 1.475} {
            foreach device [$::layout eval [list folds_of $expression $row]] {
                lassign $device name count finger width
                if {abs($count * $finger - $width) > 1e-9 || $finger < 0.42 || $finger > $largest} {
                    lappend bad "$row $device"
                }
            }
        }
        set bad
    } -result {}
}

# Trails through folded stacks
test stack-even "a NOR's series pMOS fold in two and keep one trail" -body {
    set arrangement [$::layout eval {arrangement_of A+B {A B}}]
    dict get $arrangement p nets
} -result {Y_p1 Y Y_p1 VPWR Y_p1}

test stack-odd "a three-high stack folded in three keeps one trail" -body {
    set arrangement [$::layout eval {arrangement_of A+B+C {A B C}}]
    list [dict get $arrangement p nets] [lsearch -all [dict get $arrangement p kinds] gap]
} -result {{Y Y_p1 Y Y_p1 Y_p2 Y_p1 Y_p2 VPWR Y_p2 VPWR} {}}

# Inner nodes in pieces are strapped
foreach {expression names} {
    A1*A2+B1      {A1 B1 A2}
    A1*A2*A3+B1   {A2 A3 B1 A1}
    A+B+C         {A B C}
    (A1+A2)*B1    {A1 A2 B1}
} {
    test strap-pieces-$expression-[join $names ""] "$expression in the order $names: every piece of an inner net is on its strap" -body {
        set arrangement [$::layout eval [list arrangement_of $expression $names]]
        if {$arrangement eq ""} {
            return "not routed"
        }
        $::layout eval [list unstrapped $arrangement]
    } -result {}
}

test strap-aoi31-stack-order "aoi31_1 in the order A1 A2 A3 B1 needs a third n strap level and is not routed" -body {
    $::layout eval {arrangement_of A1*A2*A3+B1 {A1 A2 A3 B1}}
} -result {}

test strap-aoi31-levels "aoi31_1: the output takes the inner level and shares it with a net clear of it" -body {
    set arrangement [$::layout eval {arrangement_of A1*A2*A3+B1 {A2 A3 B1 A1}}]
    lmap strap [dict get $arrangement n straps] {lrange $strap 0 1}
} -result {{Y_n1 0} {Y_n2 1} {Y 1}}

test strap-levels "two strap levels fit over the n row and four over the p row" -body {
    $::layout eval {list [llength [wolay::strap_levels n]] [llength [wolay::strap_levels p]]}
} -result {2 4}

test strap-too-many "a stage whose n row needs a third strap level is refused" -body {
    # Folded in two, the nand3 stack leaves n1, n2 and the output each in pieces
    # that overlap, whatever the order.
    list [catch {$::layout eval {plan_of A*B*C}} message] $message
} -result {1 {stage Y: none of the 6 literal orders can be routed}}

# Empty columns and spacers
test empty-height-left "an empty column takes the lower neighbour, wider gate on the left" -body {
    set arrangement [$::layout eval {arrangement_of A1*A2+B1 {A2 A1 B1}}]
    list [dict get $arrangement n kinds] [dict get $arrangement n heights]
} -result {{{gate 0.840} empty {gate 0.840} empty {gate 0.420} gap} {0.840 0.840 0.840 0.420 0.420 0}}

test empty-height-right "an empty column takes the lower neighbour, wider gate on the right" -body {
    set arrangement [$::layout eval {arrangement_of A1*A2+B1 {B1 A1 A2}}]
    list [dict get $arrangement n kinds] [dict get $arrangement n heights]
} -result {{{gate 0.420} empty {gate 0.840} empty {gate 0.840} gap} {0.420 0.420 0.840 0.840 0.840 0}}

# Literals of two columns each: W and V fill both columns with 0.84 um nMOS
# fingers, Z has one 0.42 um finger and X one 0.84 um finger, so each of Z and X
# has one empty column in the n row.
proc empties {order} {
    set rows [dict create \
        n [dict create count {0 2 1 1 2 2 3 1} finger {0 0.840 1 0.420 2 0.840 3 0.840} \
            breaks [lrepeat [llength $order] 0]] \
        p [dict create count {0 2 1 2 2 2 3 2} finger {0 1.475 1 1.475 2 1.475 3 1.475} \
            breaks [lrepeat [llength $order] 0]]]
    $::layout eval [list wolay::place_empties $order {0 2 1 2 2 2 3 2} $rows]
}

test empties-wide-narrow "after a full literal, the narrow one puts its empty column on the left" -body {
    empties {0 1}
} -result {{0 0} {{0 0} {1 0}}}

test empties-narrow-wide "before a full literal, the narrow one puts its empty column on the right" -body {
    empties {1 0}
} -result {{0 0} {{0 0} {0 0}}}

test empties-between "a narrow literal between two full ones needs one spacer" -body {
    tcl::mathop::+ {*}[lindex [empties {0 1 2}] 0]
} -result 1

test empties-equal "literals of equal fingers need no spacer" -body {
    lindex [empties {0 3 2}] 0
} -result {0 0 0}

test empties-break "a break separates unequal fingers without a spacer" -body {
    set rows [dict create \
        n [dict create count {0 2 1 1} finger {0 0.840 1 0.420} breaks {0 1}] \
        p [dict create count {0 2 1 2} finger {0 1.475 1 1.475} breaks {0 0}]]
    $::layout eval [list wolay::place_empties {0 1} {0 2 1 2} $rows]
} -result {{0 0} {{0 0} {0 0}}}

test spacer-aoi31 "aoi31_1 in the chosen order has one spacer column" -body {
    set arrangement [$::layout eval {arrangement_of A1*A2*A3+B1 {A2 A3 B1 A1}}]
    list [dict get $arrangement spacers] [dict get $arrangement columns]
} -result {1 11}

interp delete $::layout
cleanupTests
