# Delay and energy of our cells beside the kit's sky130_fd_sc_hd cells at one table point

package require fileutil

namespace eval compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Liberty text
# Only the pieces needed here are read: a cell's group, the groups inside it, and
# the index and value lists of a table. Comments and line continuations go first.

proc compare::clean {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    return $text
}

# Groups KIND directly or deeper inside text, as a list of {argument body}
proc compare::groups {text kind} {
    set found {}
    set start 0
    while {[regexp -indices -start $start "(?:^|\[^A-Za-z0-9_\])${kind}\\s*\\((\[^)\]*)\\)\\s*\\\{" $text match argument]} {
        set open [lindex $match 1]
        set depth 0
        set close -1
        for {set at $open} {$at < [string length $text]} {incr at} {
            set char [string index $text $at]
            if {$char eq "\{"} {
                incr depth
            } elseif {$char eq "\}"} {
                incr depth -1
                if {$depth == 0} {
                    set close $at
                    break
                }
            }
        }
        if {$close < 0} {
            error "group $kind has no closing brace"
        }
        set name [string trim [string range $text {*}$argument] " \""]
        lappend found [list $name [string range $text [expr {$open + 1}] [expr {$close - 1}]]]
        set start [expr {$close + 1}]
    }
    return $found
}

proc compare::simple {body name} {
    if {![regexp "(?:^|\[^A-Za-z0-9_\])${name}\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $body - value]} {
        error "no $name"
    }
    return [string trim $value]
}

proc compare::numbers {text what} {
    variable number
    set values {}
    foreach item [split [string map {\" ""} $text] ,] {
        set item [string trim $item]
        if {![regexp "^$number\$" $item]} {
            error "$what: '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# A table group's body as {index_1 index_2 rows}
proc compare::table {body what} {
    foreach name {index_1 index_2 values} {
        if {![regexp "${name}\\s*\\((\[^)\]*)\\)" $body - list($name)]} {
            error "$what has no $name"
        }
    }
    set first [compare::numbers $list(index_1) "$what index_1"]
    set second [compare::numbers $list(index_2) "$what index_2"]
    set flat [compare::numbers $list(values) "$what values"]
    if {[llength $flat] != [llength $first] * [llength $second]} {
        error "$what has [llength $flat] values for a [llength $first] by [llength $second] table"
    }
    set rows {}
    for {set row 0} {$row < [llength $first]} {incr row} {
        lappend rows [lrange $flat [expr {$row * [llength $second]}] [expr {($row + 1) * [llength $second] - 1}]]
    }
    return [list $first $second $rows]
}

# Bilinear interpolation
# Both indices must rise, and the point must lie inside the table.

proc compare::bracket {index value what} {
    for {set at 1} {$at < [llength $index]} {incr at} {
        if {[lindex $index $at] <= [lindex $index [expr {$at - 1}]]} {
            error "$what index does not rise"
        }
    }
    if {$value < [lindex $index 0] - 1e-12 || $value > [lindex $index end] + 1e-12} {
        error "$what: $value lies outside [lindex $index 0] to [lindex $index end]"
    }
    for {set at 1} {$at < [llength $index] - 1 && $value > [lindex $index $at]} {incr at} {}
    set low [lindex $index [expr {$at - 1}]]
    set high [lindex $index $at]
    return [list [expr {$at - 1}] [expr {($value - $low) / ($high - $low)}]]
}

proc compare::interpolate {table slew load what} {
    lassign $table first second rows
    lassign [compare::bracket $first $slew "$what slew"] row u
    lassign [compare::bracket $second $load "$what load"] column v
    set a [lindex $rows $row $column]
    set b [lindex $rows $row [expr {$column + 1}]]
    set c [lindex $rows [expr {$row + 1}] $column]
    set d [lindex $rows [expr {$row + 1}] [expr {$column + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# One cell's figures for each related pin of one output: delays in ns and energies
# in pJ, interpolated at one slew and load.
proc compare::cell_figures {text cell output slew load} {
    set cells [compare::groups $text cell]
    set match [lsearch -inline -index 0 -exact $cells $cell]
    if {$match eq ""} {
        error "no cell $cell"
    }
    set pin [lsearch -inline -index 0 -exact [compare::groups [lindex $match 1] pin] $output]
    if {$pin eq ""} {
        error "$cell has no pin $output"
    }
    set body [lindex $pin 1]
    set figures {}
    foreach {kind tables} {timing {cell_rise cell_fall} internal_power {rise_power fall_power}} {
        foreach group [compare::groups $body $kind] {
            set related [compare::simple [lindex $group 1] related_pin]
            foreach name $tables {
                set found [compare::groups [lindex $group 1] $name]
                if {[llength $found] != 1} {
                    error "$cell $output from $related: [llength $found] $name tables"
                }
                set what "$cell $output from $related $name"
                dict set figures $related $name \
                    [compare::interpolate [compare::table [lindex $found 0 1] $what] $slew $load $what]
            }
        }
    }
    if {![dict size $figures]} {
        error "$cell $output has no timing"
    }
    return $figures
}

# The cell's text alone, so that a large library is not searched as a whole
proc compare::cell_text {path cell} {
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set text [fileutil::cat $path]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        set start [string first "cell ($cell)" $text]
    }
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set next [string first "\n    cell (" $text [expr {$start + 1}]]
    if {$next < 0} {
        set next end
    }
    return [compare::clean [string range $text $start $next]]
}

# Command line
# compare.tcl OURS KIT SLEW LOAD CELL:KITCELL:OUTPUT ... prints one table row per arc.

proc compare::main {arguments} {
    if {[llength $arguments] < 5} {
        error "usage: tclsh char/compare.tcl OUR_LIBERTY KIT_LIBERTY SLEW_NS LOAD_PF CELL:KIT_CELL:OUTPUT..."
    }
    lassign $arguments ours kit slew load
    foreach value [list $slew $load] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a positive number"
        }
    }
    puts "| Cell | Related pin | Delay rise / fall (ps) | hd delay rise / fall (ps) | Energy rise + fall (fJ) | hd energy rise + fall (fJ) |"
    puts "|---|---|---|---|---|---|"
    foreach triple [lrange $arguments 4 end] {
        lassign [split $triple :] cell kitCell output
        set our [compare::cell_figures [compare::cell_text $ours $cell] $cell $output $slew $load]
        set their [compare::cell_figures [compare::cell_text $kit $kitCell] $kitCell $output $slew $load]
        dict for {related tables} $our {
            if {![dict exists $their $related]} {
                error "$kitCell has no arc from $related"
            }
            set other [dict get $their $related]
            puts [format "| %s | %s | %.1f / %.1f | %.1f / %.1f | %.2f | %.2f |" $cell $related \
                [expr {1000 * [dict get $tables cell_rise]}] [expr {1000 * [dict get $tables cell_fall]}] \
                [expr {1000 * [dict get $other cell_rise]}] [expr {1000 * [dict get $other cell_fall]}] \
                [expr {1000 * ([dict get $tables rise_power] + [dict get $tables fall_power])}] \
                [expr {1000 * ([dict get $other rise_power] + [dict get $other fall_power])}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
