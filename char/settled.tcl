# Settled-state check: every arc's edges from an operating point, against a Liberty file

source [file join [file dirname [file normalize [info script]]] converge.tcl]

namespace eval settled {
    # The specification's tolerance for Liberty against ngspice, in ns
    variable relative 0.05
    variable absolute 2e-3

    # The input holds the operating point's level until this time, in s
    variable hold 10e-12

    # Largest time step: the input ramp over steps_per_ramp, and never more than
    # largest_step, in s, for the internal nets of slow ramps
    variable steps_per_ramp 10
    variable largest_step 2e-12

    # The transient stops this long after the ramp ends, in s and s per farad
    # of the largest load. aoi31_1's B1 at ss_100C_1v60 comes within 2% of its
    # rail 4.3 ns after a fast edge into 185 fF.
    variable settle_base 1e-9
    variable settle_per_farad 50e3

    # An output within this share of VDD from its rail has settled
    variable settle_limit 0.02
}

proc settled::agrees {value reference} {
    variable relative
    variable absolute
    set difference [expr {abs($value - $reference)}]
    return [expr {$difference <= $absolute || $difference <= $relative * abs($reference)}]
}

# Cases
# One case per arc and input edge: the arc's side state held, the related
# input at its level before the edge in the operating point. arcs: {cell
# output related} triples to keep, or every arc of the cells given.

proc settled::cases {cells {arcs {}}} {
    set cases {}
    foreach cell $cells {
        set name [dict get $cell name]
        set held {}
        foreach input [dict get $cell inputs] {
            dict set held $input 0
        }
        foreach arc [char::arcs $cell] {
            set output [dict get $arc output]
            set related [dict get $arc related]
            if {[llength $arcs] && [list $name $output $related] ni $arcs} {
                continue
            }
            set values [dict merge $held [dict get $arc state]]
            foreach edge {rise fall} before {0 1} {
                set after [expr {1 - $before}]
                set from [dict get [char::evaluate $cell [dict merge $values [dict create $related $before]]] $output]
                set to [dict get [char::evaluate $cell [dict merge $values [dict create $related $after]]] $output]
                if {$from == $to} {
                    error "cell $name: $related does not switch $output in [char::when [dict keys $values] $values]"
                }
                lappend cases [dict create cell $name cell_data $cell output $output related $related \
                    when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}] values $values \
                    edge $edge before $before from $from to $to drive [char::cell_drive $cell]]
            }
        }
    }
    foreach triple $arcs {
        if {![llength [lsearch -all -inline -exact [lmap case $cases {
                list [dict get $case cell] [dict get $case output] [dict get $case related]
            }] $triple]]} {
            error "no arc [lindex $triple 2] to [lindex $triple 1] in cell [lindex $triple 0]"
        }
    }
    if {![llength $cases]} {
        error "no arc to simulate"
    }
    return $cases
}

# Deck
# Every case is an instance of its own on the common supply, with its input
# on a PWL source and its load on the arc's output alone.

proc settled::deck {title corner options netlists cases vdd} {
    set lines [char::deck_head $title $corner $options $netlists $vdd]
    set index 0
    foreach case $cases {
        incr index
        set cell [dict get $case cell_data]
        set level [expr {[dict get $case before] ? $vdd : 0}]
        set outputs [char::output_nodes $cell case $index]
        set values [dict merge [dict get $case values] [dict create [dict get $case related] in_$index]]
        lappend lines "" "* case $index: [dict get $case cell] [dict get $case output] from\
                [dict get $case related] ([dict get $case edge]), [char::when [dict keys $values] [dict get $case values]]" \
            "Vin_$index in_$index 0 PWL(0 $level 1 $level)" \
            "Xcase_$index [char::connect $cell vpwr $values $outputs] [dict get $case cell]" \
            "Cload_$index [dict get $outputs [dict get $case output]] 0 1f"
    }
    lappend lines "" ".end"
    return [join $lines \n]\n
}

# Commands of one grid point: slew in ns, load in pF for drive 1
proc settled::point_commands {cases slew load vdd} {
    variable hold
    variable steps_per_ramp
    variable largest_step
    variable settle_base
    variable settle_per_farad
    set ramp [char::ramp $slew]
    set most [tcl::mathfunc::max {*}[lmap case $cases {expr {$load * [dict get $case drive]}}]]
    set stop [expr {$hold + $ramp + $settle_base + $settle_per_farad * $most * 1e-12}]
    set step [char::number [expr {min($ramp / $steps_per_ramp, $largest_step)}]]
    set half [char::number [expr {$vdd / 2.0}]]
    set low [char::number [expr {0.2 * $vdd}]]
    set high [char::number [expr {0.8 * $vdd}]]

    set lines {}
    set index 0
    foreach case $cases {
        incr index
        lassign [expr {[dict get $case before] ? [list $vdd 0] : [list 0 $vdd]}] from to
        lappend lines "alter @vin_$index\[pwl\] = \[ 0 $from [char::time $hold] $from [char::time [expr {$hold + $ramp}]] $to \]" \
            "alter cload_$index = [char::number [expr {$load * [dict get $case drive] * 1e-12}]]"
    }
    lappend lines "tran $step [char::time [expr {$stop + $hold}]] 0 $step"
    set index 0
    foreach case $cases {
        incr index
        set node v([char::node case $index [dict get $case output]])
        set direction [expr {[dict get $case to] ? "rise" : "fall"}]
        lassign [expr {$direction eq "rise" ? [list $low $high] : [list $high $low]}] first second
        lappend lines \
            "meas tran delay_$index trig v(in_$index) val=$half [dict get $case edge]=1 targ $node val=$half $direction=1" \
            "meas tran slew_$index trig $node val=$first $direction=1 targ $node val=$second $direction=1" \
            "meas tran start_$index find $node at=[char::time $hold]" \
            "meas tran end_$index find $node at=[char::time $stop]"
    }
    return $lines
}

# Figures of one grid point from the measured values: each case's delay and
# transition in ns. An output that is not at its rail before the edge or at the
# stop fails the point.
proc settled::point_figures {cases values vdd where} {
    variable settle_limit
    set figures {}
    set index 0
    foreach case $cases {
        incr index
        foreach check {start end} level [list [dict get $case from] [dict get $case to]] {
            set value [dict get $values ${check}_$index]
            if {abs($value - $level * $vdd) > $settle_limit * $vdd} {
                error "$where: case $index ([dict get $case cell] [dict get $case output] from [dict get $case related],\
                    input [dict get $case edge]) is at $value V at its $check, expected [char::number [expr {$level * $vdd}]] V"
            }
        }
        dict set figures $index [dict create delay [expr {[dict get $values delay_$index] * 1e9}] \
            transition [expr {[dict get $values slew_$index] * 1e9}]]
    }
    return $figures
}

# Run
# points: {row column} of char::slews and char::loads. Returns the figures of
# each case (from 1) at each point.

proc settled::run {corner options cells cases directory points} {
    set vdd [dict get $corner vdd]
    set netlists [lsort -unique [lmap entry $cells {dict get $entry netlist}]]
    foreach entry $cells {
        set name [dict get $entry cell name]
        set ports [char::netlist_ports [dict get $entry netlist] $name]
        if {$ports ne [dict get $entry cell ports]} {
            error "[dict get $entry netlist]: ports {$ports}, expected {[dict get $entry cell ports]}"
        }
    }
    set title "Settled-state deck for [dict get $corner name], generated by tclsh char/settled.tcl"
    set session [char::session_open $directory [settled::deck $title $corner $options $netlists $cases $vdd]]
    set figures {}
    try {
        foreach point $points {
            lassign $point row column
            set slew [lindex $char::slews $row]
            set load [lindex $char::loads $column]
            if {$slew eq "" || $load eq ""} {
                error "grid point $row $column is not on the grid"
            }
            set commands [settled::point_commands $cases $slew $load $vdd]
            set reply [char::session_exchange session $commands]
            char::session_exchange session {{destroy all}}
            set where "grid point $row $column (slew $slew ns, load $load pF)"
            if {[catch {char::parse_measures $reply [char::measure_names $commands]} values]} {
                error "$where: $values"
            }
            dict for {index case_figures} [settled::point_figures $cases $values $vdd $where] {
                dict set figures $index $point $case_figures
            }
        }
    } on error {message details} {
        char::session_abandon session
        return -options $details $message
    }
    char::session_close session
    return $figures
}

# Comparison
# Each table entry against the slowest side state of its arc at that point,
# by delay, with that state's own transition. tables: from converge::tables.
# Where complete is set, every table of the cells simulated must be reached.
# Returns one entry per compared value: {cell pin related kind row column
# table settled}, in ns.

proc settled::compare {tables cases figures points {complete 1}} {
    set groups {}
    set index 0
    foreach case $cases {
        incr index
        set direction [expr {[dict get $case to] ? "rise" : "fall"}]
        dict lappend groups [list [dict get $case cell] [dict get $case output] [dict get $case related] \
            [dict get $case when] $direction] $index
    }
    set entries {}
    set compared {}
    dict for {group members} $groups {
        lassign $group cell output related when direction
        foreach kind [list cell_$direction ${direction}_transition] figure {delay transition} {
            set key [list $cell $output $related $kind]
            if {![dict exists $tables $key]} {
                error "the Liberty has no $kind table for $related to $output of $cell"
            }
            if {[dict exists $compared $key]} {
                error "two side-state groups of $cell reach its $kind table for $related to $output"
            }
            dict set compared $key 1
            set table [dict get $tables $key]
            set drive [dict get [lindex $cases [expr {[lindex $members 0] - 1}]] drive]
            foreach point $points {
                lassign $point row column
                set slew [lindex [dict get $table slews] $row]
                set load [lindex [dict get $table loads] $column]
                if {$slew eq "" || $load eq "" || abs($slew - [lindex $char::slews $row]) > 1e-9
                        || abs($load - $drive * [lindex $char::loads $column]) > 1e-9} {
                    error "$cell $related to $output $kind: the table's point $row $column is not the grid's"
                }
                set chosen [char::slowest [lmap member $members {dict get $figures $member $point}]]
                lappend entries [list $cell $output $related $kind $row $column \
                    [lindex [dict get $table values] $row $column] [dict get $chosen $figure]]
            }
        }
    }
    if {$complete} {
        set cells [lsort -unique [lmap case $cases {dict get $case cell}]]
        foreach key [dict keys $tables] {
            lassign $key cell output related kind
            if {$cell in $cells && ![dict exists $compared $key]} {
                error "no arc of ours reaches the $kind table of $cell for $related to $output"
            }
        }
    }
    return $entries
}

proc settled::outside {entries} {
    return [lmap entry $entries {
        lassign $entry - - - - - - table value
        if {[settled::agrees $table $value]} continue
        set entry
    }]
}

# Report: the largest share off each cell's table kinds, then every entry
# outside the tolerance
proc settled::report {entries} {
    set worst {}
    foreach entry $entries {
        lassign $entry cell pin related kind row column table value
        set share [expr {$value == 0 ? Inf : abs($table - $value) / abs($value)}]
        set key [list $cell $kind]
        if {![dict exists $worst $key] || $share > [lindex [dict get $worst $key] 0]} {
            dict set worst $key [list $share $entry]
        }
    }
    set lines [list "| Cell | Table | Largest share (%) | At | Liberty (ps) | Settled (ps) |" "|---|---|---|---|---|---|"]
    dict for {key item} $worst {
        lassign $item share entry
        lassign $entry cell pin related kind row column table value
        lappend lines [format "| %s | %s | %.2f | %s to %s, %d %d | %.1f | %.1f |" $cell $kind [expr {100 * $share}] \
            $related $pin $row $column [expr {1000 * $table}] [expr {1000 * $value}]]
    }
    set outside [settled::outside $entries]
    lappend lines "" "settled: [llength $outside] of [llength $entries] entries outside 5% or 2 ps"
    foreach entry $outside {
        lassign $entry cell pin related kind row column table value
        lappend lines [format "outside: %s %s %s to %s at %d %d: %.4f ns against %.4f ns settled" \
            $cell $kind $related $pin $row $column $table $value]
    }
    return [join $lines \n]
}

# Command line

proc settled::main {arguments} {
    set usage "usage: tclsh char/settled.tcl -corner NAME -lib LIBERTY -rows ROWS ?-only CELLS? ?-arcs ARCS?\
        ?-netlists DIRECTORY? ?-out DIRECTORY?"
    set options [dict create -corner "" -lib "" -rows "" -only "" -arcs "" -netlists build/extracted -out ""]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option] || ![llength $arguments]} {
            error $usage
        }
        set arguments [lassign $arguments value]
        if {$option in {-lib -netlists -out}} {
            set value [file normalize $value]
        }
        dict set options $option $value
    }
    foreach option {-corner -lib -rows} {
        if {[dict get $options $option] eq ""} {
            error $usage
        }
    }
    cd $char::root
    set name [dict get $options -corner]
    set corner [char::corner $char::limits $name]
    set spice [char::spice_options $char::config]
    set points {}
    foreach row [dict get $options -rows] {
        if {![string is integer -strict $row] || $row < 0 || $row >= [llength $char::slews]} {
            error "row '$row' is not on the grid"
        }
        for {set column 0} {$column < [llength $char::loads]} {incr column} {
            lappend points [list $row $column]
        }
    }
    set cells [lmap entry [char::library_cells [dict get $options -only] [dict get $options -netlists] build/lef] {
        if {![llength [char::arcs [dict get $entry cell]]]} continue
        set entry
    }]
    set cases [settled::cases [lmap entry $cells {dict get $entry cell}] [dict get $options -arcs]]
    set tables [converge::tables [dict get $options -lib]]
    set directory [dict get $options -out]
    if {$directory eq ""} {
        set directory [file join build settled $name]
    }
    set figures [settled::run $corner $spice $cells $cases $directory $points]
    set entries [settled::compare $tables $cases $figures $points [expr {[dict get $options -arcs] eq ""}]]
    puts [settled::report $entries]
    set outside [llength [settled::outside $entries]]
    if {$outside} {
        error "$outside entries are outside 5% or 2 ps of the settled state"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {settled::main $::argv} message]} {
        puts stderr "settled: $message"
        exit 1
    }
}
