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

# Best trail through one row for a fixed device order. Each step either continues from
# the net where the previous device ended or breaks the diffusion. The cost is
# {breaks output_contacts}, compared in that order, and ties go to the lower net name.
proc wolay::row_trail {edges order output} {
    foreach edge $edges {
        set byIndex([lindex $edge 0]) $edge
    }
    set states {}
    set first $byIndex([lindex $order 0])
    lassign $first - - - from to
    foreach {start end} [list $from $to $to $from] {
        set cost [list 0 [expr {($start eq $output) + ($end eq $output)}]]
        wolay::keep_state states $end $cost [list [list $start $end]]
    }
    foreach index [lrange $order 1 end] {
        lassign $byIndex($index) - - - from to
        set next {}
        foreach end [lsort [dict keys $states]] {
            lassign [dict get $states $end] cost path
            lassign $cost breaks outputs
            foreach {start finish} [list $from $to $to $from] {
                if {$start eq $end} {
                    set stepCost [list $breaks [expr {$outputs + ($finish eq $output)}]]
                } else {
                    set stepCost [list [expr {$breaks + 1}] \
                        [expr {$outputs + ($start eq $output) + ($finish eq $output)}]]
                }
                wolay::keep_state next $finish $stepCost [concat $path [list [list $start $finish]]]
            }
        }
        set states $next
    }
    set best ""
    foreach end [lsort [dict keys $states]] {
        lassign [dict get $states $end] cost path
        if {$best eq "" || [wolay::cost_less $cost [lindex $best 0]]} {
            set best [list $cost $path]
        }
    }
    return $best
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
# Returns a dict with order, names, cost and the trail of each row as a list of
# {start end} steps, one per device.
proc wolay::common_order {downEdges upEdges output} {
    set indices [lsort -integer [lmap edge $downEdges {lindex $edge 0}]]
    if {[llength $indices] > 6} {
        error "stage $output has [llength $indices] literals, more than the six the order search takes"
    }
    foreach edge $downEdges {
        set names([lindex $edge 0]) [lindex $edge 1]
    }
    set best ""
    foreach order [wolay::permutations $indices] {
        lassign [wolay::row_trail $downEdges $order $output] downCost downPath
        lassign [wolay::row_trail $upEdges $order $output] upCost upPath
        set cost [list [expr {[lindex $downCost 0] + [lindex $upCost 0]}] \
                       [expr {[lindex $downCost 1] + [lindex $upCost 1]}]]
        set label [join [lmap index $order {string cat $names($index) "#" $index}] " "]
        set candidate [dict create order $order label $label cost $cost \
            down $downPath up $upPath \
            names [lmap index $order {set names($index)}]]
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
    return $best
}
