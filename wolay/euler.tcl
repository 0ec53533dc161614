# Common Euler order of the pull-down and pull-up rows

namespace eval wolay {}

# Edges of a sized network between two nets, as {index name width from to}.
# Series children run from the output (top) towards the rail (bottom).
proc wolay::network_edges {network top bottom prefix} {
    set counter 0
    return [wolay::edges_between $network $top $bottom $prefix counter]
}

proc wolay::edges_between {network top bottom prefix counterName} {
    upvar 1 $counterName counter
    switch -- [lindex $network 0] {
        dev {
            lassign $network - index name width
            return [list [list $index $name $width $top $bottom]]
        }
        parallel {
            set edges {}
            foreach child [lrange $network 1 end] {
                lappend edges {*}[wolay::edges_between $child $top $bottom $prefix counter]
            }
            return $edges
        }
        series {
            set edges {}
            set children [lrange $network 1 end]
            set upper $top
            set last [expr {[llength $children] - 1}]
            foreach child $children position [lsearch -all $children *] {
                if {$position == $last} {
                    set lower $bottom
                } else {
                    set lower ${prefix}[incr counter]
                }
                lappend edges {*}[wolay::edges_between $child $upper $lower $prefix counter]
                set upper $lower
            }
            return $edges
        }
    }
    error "unknown network node '[lindex $network 0]'"
}

# Nets met by the fingers of one device, from the start net. An even count of
# fingers ends where it started, an odd count on the other net.
proc wolay::finger_nets {from to start count} {
    set other [expr {$start eq $from ? $to : $from}]
    set nets [list $start]
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend nets [expr {$finger % 2 ? $other : $start}]
    }
    return $nets
}

proc wolay::count_of {counts index} {
    if {[dict exists $counts $index]} {
        return [dict get $counts $index]
    }
    return 1
}

# Best trail through one row for a fixed device order, by dynamic programming over
# the net where each device's fingers end. Each device either continues from that
# net or breaks the diffusion. The cost is {breaks output_contacts}, compared in
# that order, and ties go to the lower net name. bounds may ask for a start net and
# an end net, where a neighbouring stage is to share a contact; the first device
# then starts there when it can, and a trail that ends there is preferred.
proc wolay::row_trail {edges order output {counts {}} {bounds {}}} {
    foreach edge $edges {
        set byIndex([lindex $edge 0]) $edge
    }
    set states [dict create "" [list {0 0} {}]]
    foreach index $order {
        lassign $byIndex($index) - - - from to
        set count [wolay::count_of $counts $index]
        set starts [list $from $to]
        if {$index eq [lindex $order 0] && [dict exists $bounds start] && [dict get $bounds start] in $starts} {
            set starts [list [dict get $bounds start]]
        }
        set next {}
        foreach end [lsort [dict keys $states]] {
            lassign [dict get $states $end] cost path
            lassign $cost breaks outputs
            foreach start $starts {
                set nets [wolay::finger_nets $from $to $start $count]
                set stepBreaks $breaks
                if {$start eq $end} {
                    set nets [lrange $nets 1 end]
                } elseif {$end ne ""} {
                    incr stepBreaks
                }
                set stepCost [list $stepBreaks [expr {$outputs + [llength [lsearch -all -exact $nets $output]]}]]
                wolay::keep_state next [lindex $nets end] $stepCost \
                    [concat $path [list [list $start [lindex $nets end]]]]
            }
        }
        set states $next
    }
    if {[dict exists $bounds end] && [dict exists $states [dict get $bounds end]]} {
        return [dict get $states [dict get $bounds end]]
    }
    set best ""
    foreach end [lsort [dict keys $states]] {
        lassign [dict get $states $end] cost path
        set rank [concat $cost [wolay::trail_leaning $path $bounds]]
        if {$best eq "" || [wolay::cost_less $rank [lindex $best 2]]} {
            set best [list $cost $path $rank]
        }
    }
    return [lrange $best 0 1]
}

# Among trails of equal cost, bounds may lean towards one that starts (near_start)
# or ends (near_end) on a given net, as an output stage at a cell's end does.
# Returns 0 where the trail does so or nothing is asked, else 1.
proc wolay::trail_leaning {path bounds} {
    if {[dict exists $bounds near_start] && [lindex $path 0 0] ne [dict get $bounds near_start]} {
        return 1
    }
    if {[dict exists $bounds near_end] && [lindex $path end 1] ne [dict get $bounds near_end]} {
        return 1
    }
    return 0
}

proc wolay::keep_state {statesName end cost path} {
    upvar 1 $statesName states
    if {![dict exists $states $end] || [wolay::cost_less $cost [lindex [dict get $states $end] 0]]} {
        dict set states $end [list $cost $path]
    }
}

proc wolay::cost_less {left right} {
    foreach a $left b $right {
        if {$a < $b} { return 1 }
        if {$a > $b} { return 0 }
    }
    return 0
}

proc wolay::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [wolay::permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}

# Every order of the stage's devices is tried; stages have at most six literals.
# folds gives each row's {count finger} by device index. Each order's trails go to
# the command arrange, which places the columns and routes them, and returns a dict
# with its own cost terms spacers and straps, or an empty string where the order
# cannot be routed. The cost is {breaks spacers output_contacts straps}, where a
# boundary that bounds asks to share and the arrangement cannot counts as a break,
# and then the lexically first order wins. Returns the winning candidate: a dict with order,
# names, label, cost, the trail of each row (down, up) as a list of {start end}
# steps, one per device, and the arrangement.
proc wolay::common_order {downEdges upEdges output folds arrange {bounds {}}} {
    set indices [lsort -integer [lmap edge $downEdges {lindex $edge 0}]]
    if {[llength $indices] > 6} {
        error "stage $output has [llength $indices] literals, more than the six the order search takes"
    }
    foreach edge $downEdges {
        set names([lindex $edge 0]) [lindex $edge 1]
    }
    set counts [dict create n {} p {}]
    foreach row {n p} {
        foreach index $indices {
            dict set counts $row $index [lindex [dict get $folds $row $index] 0]
        }
    }

    set best ""
    set tried 0
    foreach order [wolay::permutations $indices] {
        set rowBounds [dict create n {} p {}]
        foreach row {n p} {
            if {[dict exists $bounds $row]} {
                dict set rowBounds $row [dict get $bounds $row]
            }
        }
        lassign [wolay::row_trail $downEdges $order $output [dict get $counts n] [dict get $rowBounds n]] downCost downPath
        lassign [wolay::row_trail $upEdges $order $output [dict get $counts p] [dict get $rowBounds p]] upCost upPath
        set label [join [lmap index $order {string cat $names($index) "#" $index}] " "]
        set candidate [dict create order $order label $label down $downPath up $upPath \
            names [lmap index $order {set names($index)}]]
        set arrangement [{*}$arrange $candidate]
        incr tried
        if {$arrangement eq ""} {
            continue
        }
        set cost [list [expr {[lindex $downCost 0] + [lindex $upCost 0] + [dict get $arrangement misses]}] \
                       [dict get $arrangement spacers] \
                       [expr {[lindex $downCost 1] + [lindex $upCost 1]}] \
                       [dict get $arrangement straps]]
        if {[dict exists $arrangement reach]} {
            lappend cost [dict get $arrangement reach]
        }
        dict set candidate cost $cost
        dict set candidate arrangement $arrangement
        if {$best eq ""} {
            set best $candidate
            continue
        }
        set bestCost [dict get $best cost]
        if {[wolay::cost_less $cost $bestCost]
                || ($cost eq $bestCost && [string compare $label [dict get $best label]] < 0)} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "stage $output: none of the $tried literal orders can be routed"
    }
    return $best
}
