# Series-rule sizing: W = drive x N x Wref

namespace eval wolay {}

proc wolay::longest_path {network} {
    switch -- [lindex $network 0] {
        dev { return 1 }
        series {
            set total 0
            foreach child [lrange $network 1 end] {
                incr total [wolay::longest_path $child]
            }
            return $total
        }
        parallel {
            set most 0
            foreach child [lrange $network 1 end] {
                set most [expr {max($most, [wolay::longest_path $child])}]
            }
            return $most
        }
    }
    error "unknown network node '[lindex $network 0]'"
}

# Devices on the longest rail-to-output path through each device, as a dict index -> N.
# Crossing a series node adds the longest path of every sibling.
proc wolay::path_depths {network {outside 0}} {
    switch -- [lindex $network 0] {
        dev {
            return [dict create [lindex $network 1] [expr {$outside + 1}]]
        }
        parallel {
            set depths {}
            foreach child [lrange $network 1 end] {
                set depths [dict merge $depths [wolay::path_depths $child $outside]]
            }
            return $depths
        }
        series {
            set children [lrange $network 1 end]
            set lengths [lmap child $children {wolay::longest_path $child}]
            set total [tcl::mathop::+ {*}$lengths]
            set depths {}
            foreach child $children length $lengths {
                set depths [dict merge $depths \
                    [wolay::path_depths $child [expr {$outside + $total - $length}]]]
            }
            return $depths
        }
    }
    error "unknown network node '[lindex $network 0]'"
}

# Widths in um on the 0.005 um grid, written into each device as {dev INDEX NAME WIDTH}.
proc wolay::size_network {network wref drive} {
    set depths [wolay::path_depths $network]
    return [wolay::apply_widths $network $depths $wref $drive]
}

proc wolay::apply_widths {network depths wref drive} {
    if {[lindex $network 0] eq "dev"} {
        lassign $network - index name
        set steps [expr {round($drive * [dict get $depths $index] * $wref / 0.005)}]
        return [list dev $index $name [format %.3f [expr {$steps * 0.005}]]]
    }
    set node [list [lindex $network 0]]
    foreach child [lrange $network 1 end] {
        lappend node [wolay::apply_widths $child $depths $wref $drive]
    }
    return $node
}

# Folding
# The least number of equal fingers, each on the 0.005 um grid, no wider than the
# row holds and no narrower than the least width. Returns {count finger}.
proc wolay::fold {width largest least} {
    set steps [expr {round($width / 0.005)}]
    for {set count 1} {$count <= $steps} {incr count} {
        set finger [expr {$steps * 0.005 / $count}]
        if {$finger < $least - 1e-9} {
            break
        }
        if {$steps % $count == 0 && $finger <= $largest + 1e-9} {
            return [list $count [format %.3f $finger]]
        }
    }
    error "a device of $width um has no equal fingers of $least to $largest um on the 0.005 um grid"
}
