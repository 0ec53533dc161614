# Step convergence: the characterisation again at a tenth of its step, and a Liberty file against it

source [file join [file dirname [file normalize [info script]]] characterise.tcl]
source [file join $char::root char verilog.tcl]

namespace eval converge {
    # The finer run divides the largest step by this
    variable refine 10

    # An entry agrees with the finer run within 1% or 0.5 ps
    variable relative 0.01
    variable absolute 0.5e-3

    variable kinds {cell_rise cell_fall rise_transition fall_transition}
}

proc converge::agrees {value reference} {
    variable relative
    variable absolute
    set difference [expr {abs($value - $reference)}]
    return [expr {$difference <= $absolute || $difference <= $relative * abs($reference)}]
}

# Finer run
# The largest step and the window scale of every grid point as the
# characterisation took them, from the steps and scales tables of its result
# file, as a dict of point to {step S scale K}, the step in s

proc converge::steps {path name} {
    if {![file isfile $path]} {
        error "no result file $path"
    }
    set result [fileutil::cat $path]
    if {[catch {dict size $result}] || ![dict exists $result corner]} {
        error "$path is not a result file"
    }
    if {[dict get $result corner] ne $name} {
        error "$path is a result of [dict get $result corner], not $name"
    }
    set points {}
    foreach key {steps scales} {
        if {![dict exists $result $key]} {
            error "$path has no $key"
        }
        set table [dict get $result $key]
        if {[catch {llength $table} count] || $count != [llength $char::slews]} {
            error "$path: $key must have [llength $char::slews] rows"
        }
        set row 0
        foreach values $table {
            if {[catch {llength $values} count] || $count != [llength $char::loads]} {
                error "$path: $key row $row must have [llength $char::loads] values"
            }
            set column 0
            foreach value $values {
                if {$key eq "steps" && (![string is double -strict $value] || !($value > 0 && $value < 1e-9))} {
                    error "$path: step '$value' at $row $column is not a positive number under 1 ns"
                }
                if {$key eq "scales" && (![string is integer -strict $value] || $value < 1)} {
                    error "$path: scale '$value' at $row $column is not a whole number from 1"
                }
                dict set points [list $row $column] [string range $key 0 end-1] $value
                incr column
            }
            incr row
        }
    }
    return $points
}

# Some rows of the grid at one corner at a tenth of the steps of a result
# file, each point starting from its window scale there, written as a dict of
# the corner, the largest-step divisor, the rows, the arcs' names, the leakage
# and the figures.

proc converge::run {name rows path {result ""}} {
    variable refine
    if {$result eq ""} {
        set result [file join build char $name result.tcl]
    }
    set corner [char::corner $char::limits $name]
    set options [char::spice_options $char::config]
    set cells [char::library_cells]
    set points {}
    foreach row $rows {
        if {![string is integer -strict $row] || $row < 0 || $row >= [llength $char::slews]} {
            error "row '$row' is not on the grid"
        }
        for {set column 0} {$column < [llength $char::loads]} {incr column} {
            lappend points [list $row $column]
        }
    }
    set given [dict filter [converge::steps $result $name] script {point -} {expr {$point in $points}}]
    set finer [dict map {point entry} $given {
        dict set entry step [char::number [expr {[dict get $entry step] / $refine}]]
    }]
    set directory [file join build converge $name [join $rows _]]
    file delete -force $directory
    set run [char::run $corner $options $cells $directory $points "tclsh char/converge.tcl run" $finer]
    set part [dict create corner $name refine $refine rows $rows arcs [converge::arc_names [dict get $run arcs]] \
        leakage [dict get $run leakage] figures [dict get $run figures]]
    char::write_text $path $part\n
}

proc converge::arc_names {arcs} {
    return [lmap arc $arcs {list [dict get $arc cell] [dict get $arc output] [dict get $arc related] [dict get $arc state]}]
}

# Parts of one corner joined into a result file, every grid point from
# exactly one part
proc converge::merge {name paths out} {
    variable refine
    set corner [char::corner $char::limits $name]
    set options [char::spice_options $char::config]
    set cells [char::library_cells]
    set arcs [dict get [char::plan $cells] arcs]
    set names [converge::arc_names $arcs]
    set figures {}
    set covered {}
    set leakage ""
    foreach path $paths {
        if {![file isfile $path]} {
            error "no part $path"
        }
        set part [fileutil::cat $path]
        if {[catch {dict size $part}] || ![dict exists $part corner] || ![dict exists $part figures]} {
            error "$path is not a part of a finer run"
        }
        if {[dict get $part corner] ne $name} {
            error "$path is a part of [dict get $part corner], not $name"
        }
        if {[dict get $part refine] != $refine} {
            error "$path was run at a step divided by [dict get $part refine], not $refine"
        }
        if {[dict get $part arcs] ne $names} {
            error "$path has other arcs than cells/ gives"
        }
        foreach row [dict get $part rows] {
            if {[dict exists $covered $row]} {
                error "row $row is in [dict get $covered $row] and $path"
            }
            dict set covered $row $path
        }
        if {$leakage eq ""} {
            set leakage [dict get $part leakage]
        }
        dict for {index points} [dict get $part figures] {
            dict for {point values} $points {
                dict set figures $index $point $values
            }
        }
    }
    for {set row 0} {$row < [llength $char::slews]} {incr row} {
        if {![dict exists $covered $row]} {
            error "no part holds row $row"
        }
    }
    set results [char::results $cells $leakage $arcs $figures [dict get $corner vdd]]
    set command "tclsh char/converge.tcl merge -corner $name -out $out [join $paths]"
    char::write_text $out [char::result_text $command $corner $options $results]
}

# Comparison
# Every delay and transition table of a Liberty file, keyed by cell, pin,
# related pin and kind, each a dict of slews, loads and values in ns.

proc converge::tables {path} {
    variable kinds
    set library [verilog::read_liberty $path]
    lassign [verilog::units $library] to_ns
    set templates [verilog::templates $library]
    set tables {}
    foreach cell [verilog::children $library cell] {
        set cell_name [lindex [dict get $cell names] 0]
        foreach pin [verilog::children $cell pin] {
            set pin_name [lindex [dict get $pin names] 0]
            foreach timing [verilog::children $pin timing] {
                set related [verilog::attribute $timing related_pin "cell $cell_name, pin $pin_name timing"]
                foreach kind $kinds {
                    set what "cell $cell_name, $related to $pin_name $kind"
                    set found [verilog::children $timing $kind]
                    if {[llength $found] != 1} {
                        error "$what: [llength $found] tables"
                    }
                    set table [verilog::table [lindex $found 0] $templates $what]
                    dict set table values [lmap row [dict get $table values] {
                        lmap value $row {expr {$value * $to_ns}}
                    }]
                    set key [list $cell_name $pin_name $related $kind]
                    if {[dict exists $tables $key]} {
                        error "$what is given twice"
                    }
                    dict set tables $key $table
                }
            }
        }
    }
    if {![dict size $tables]} {
        error "$path has no delay or transition table"
    }
    return $tables
}

# Worst differences of one library against the finer run's, for each cell and
# kind: {cell kind} to a dict of entries, abs (largest difference in ns and
# where), relative (largest share and where) and outside (entries that do not
# agree, each {pin related row column value reference}). Both must hold the
# same tables on the same axes.
proc converge::differences {ours reference} {
    set worst {}
    foreach {one other side} [list $reference $ours "the library compared" $ours $reference "the finer run"] {
        foreach key [dict keys $one] {
            if {![dict exists $other $key]} {
                lassign $key cell pin related kind
                error "cell $cell, $related to $pin $kind is not in $side"
            }
        }
    }
    dict for {key table} $reference {
        lassign $key cell pin related kind
        set mine [dict get $ours $key]
        foreach axis {slews loads} {
            if {[dict get $mine $axis] ne [dict get $table $axis]} {
                error "$cell $related to $pin $kind: $axis differ"
            }
        }
        set group [list $cell $kind]
        if {![dict exists $worst $group]} {
            dict set worst $group [dict create entries 0 abs {-1} relative {-1} outside {}]
        }
        set entry [dict get $worst $group]
        set row 0
        foreach values [dict get $mine values] references [dict get $table values] {
            set column 0
            foreach value $values reference_value $references {
                set difference [expr {$value - $reference_value}]
                set share [expr {$reference_value == 0 ? Inf : abs($difference / $reference_value)}]
                set place [list $pin $related $row $column $value $reference_value]
                dict incr entry entries
                if {abs($difference) > [lindex [dict get $entry abs] 0]} {
                    dict set entry abs [list [expr {abs($difference)}] {*}$place]
                }
                if {$share > [lindex [dict get $entry relative] 0]} {
                    dict set entry relative [list $share {*}$place]
                }
                if {![converge::agrees $value $reference_value]} {
                    dict lappend entry outside $place
                }
                incr column
            }
            incr row
        }
        dict set worst $group $entry
    }
    return $worst
}

proc converge::report {worst} {
    set lines [list "| Cell | Table | Entries | Largest difference (ps) | At | Largest share (%) | At | Outside |" \
        "|---|---|---|---|---|---|---|---|"]
    set outside 0
    set entries 0
    dict for {group entry} $worst {
        lassign $group cell kind
        lassign [dict get $entry abs] difference pin related row column
        set at_abs "$related to $pin, $row $column"
        lassign [dict get $entry relative] share pin related row column
        set at_share "$related to $pin, $row $column"
        set count [llength [dict get $entry outside]]
        lappend lines [format "| %s | %s | %d | %.3f | %s | %.2f | %s | %d |" $cell $kind [dict get $entry entries] \
            [expr {1000 * $difference}] $at_abs [expr {100 * $share}] $at_share $count]
        incr outside $count
        incr entries [dict get $entry entries]
    }
    lappend lines "" "converge: $outside of $entries entries outside 1% or 0.5 ps"
    dict for {group entry} $worst {
        foreach place [dict get $entry outside] {
            lassign $place pin related row column value reference
            lappend lines [format "outside: %s %s %s to %s at %d %d: %.4f ns against %.4f ns" \
                {*}$group $related $pin $row $column $value $reference]
        }
    }
    return [join $lines \n]
}

# Command line

proc converge::main {arguments} {
    set usage "usage: tclsh char/converge.tcl run -corner NAME -rows ROWS -out PART ?-result RESULT?\
        | merge -corner NAME -out RESULT PART... | compare LIBERTY FINER_LIBERTY"
    set arguments [lassign $arguments mode]
    switch -- $mode {
        run - merge {
            set options [dict create -corner "" -rows "" -out ""]
            if {$mode eq "run"} {
                dict set options -result ""
            }
            while {[llength $arguments] && [string match -* [lindex $arguments 0]]} {
                set arguments [lassign $arguments option value]
                if {![dict exists $options $option] || $value eq ""} {
                    error $usage
                }
                dict set options $option $value
            }
            cd $char::root
            if {$mode eq "run"} {
                if {[llength $arguments] || "" in [dict values [dict remove $options -result]]} {
                    error $usage
                }
                converge::run [dict get $options -corner] [dict get $options -rows] [dict get $options -out] \
                    [dict get $options -result]
            } else {
                if {![llength $arguments] || [dict get $options -corner] eq "" || [dict get $options -out] eq ""
                        || [dict get $options -rows] ne ""} {
                    error $usage
                }
                converge::merge [dict get $options -corner] $arguments [dict get $options -out]
            }
        }
        compare {
            if {[llength $arguments] != 2} {
                error $usage
            }
            lassign $arguments ours finer
            puts [converge::report [converge::differences [converge::tables $ours] [converge::tables $finer]]]
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {converge::main $::argv} message]} {
        puts stderr "converge: $message"
        exit 1
    }
}
