# Characteriser: figures of each grid point, tables and the result file

namespace eval char {
    # Pin capacitance is taken at the grid point nearest these, in ns and pF
    variable capacitance_slew 0.1
    variable capacitance_load 0.01
}

# Settling
# Every output of every instance must be within the limit of its expected rail
# at each of the instance's checks: before each input edge and at the stop
# time. Returns the outputs that are not, as text.

proc char::unsettled {arcs instances values vdd} {
    variable settle_limit
    set late {}
    set instance 0
    foreach entry $instances {
        incr instance
        set cell [dict get $entry cell_data]
        set members [lmap index [dict get $entry arcs] {lindex $arcs [expr {$index - 1}]}]
        set levels [char::instance_levels $cell $members [dict get $entry values]]
        set position 0
        foreach output [dict get $cell outputs] {
            set what "instance $instance ([dict get $cell name] $output)"
            foreach index [dict get $entry arcs] arc $members {
                if {[dict get $arc output] eq $output} {
                    set what "arc $index ([dict get $cell name] $output from [dict get $arc related])"
                }
            }
            dict for {label outputs} $levels {
                set name level_${instance}_${label}_[string tolower $output]
                if {![dict exists $values $name]} {
                    error "measurement $name is missing"
                }
                set expected [expr {[lindex $outputs $position] * $vdd}]
                set level [dict get $values $name]
                if {abs($level - $expected) > $settle_limit * $vdd} {
                    lappend late "$what at $level V at the $label check, expected $expected V"
                }
            }
            incr position
        }
    }
    return $late
}

# Energy of one output edge in pJ. drawn is the charge in C taken from the
# instance's supply over the edge's span of width s, leakage the supply
# current in A that the instance draws when quiet, and loaded the charge in C
# that the supply put into load capacitors over the span.
proc char::edge_energy {vdd drawn leakage width loaded} {
    return [expr {($vdd * ($drawn - $leakage * $width) - $vdd * $loaded) * 1e12}]
}

# Figures of one arc at one grid point: for each output edge its delay and
# transition in ns and energy in pJ, and the input's capacitance in pF for
# each input edge. Charges come from the meters in pC, positive where drawn
# from the source, each over the arc's own span. A lone arc's leakage is its
# instance's current over the quiet interval before each edge, and where its
# output rises its load takes C VDD. An arc of a pair comes with terms, which
# give for each edge the leakage and the charge put into the loads over its
# span (char::pair_terms).
proc char::arc_figures {index arc values vdd window load {terms {}}} {
    set span [dict get [char::schedule $arc $window] span]
    set figures {}
    foreach edge {rise fall} {
        set rises [dict get $arc [expr {$edge eq "rise" ? "high" : "low"}]]
        set output [expr {$rises ? "rise" : "fall"}]
        set tag ${index}_$edge
        if {[dict exists $terms $edge]} {
            set leakage [dict get $terms $edge leakage]
            set loaded [dict get $terms $edge loaded]
        } else {
            set leakage [expr {[dict get $values quiet_$tag] * 1e-12 / [dict get $window quiet]}]
            set loaded [expr {$rises ? $load * 1e-12 * $vdd : 0}]
        }
        dict set figures $output delay [expr {[dict get $values delay_$tag] * 1e9}]
        dict set figures $output transition [expr {[dict get $values slew_$tag] * 1e9}]
        dict set figures $output energy [char::edge_energy $vdd \
            [expr {[dict get $values drawn_$tag] * 1e-12}] $leakage $span $loaded]
    }
    set rise [expr {[dict get $values input_${index}_rise] / $vdd}]
    set fall [expr {[dict get $values input_${index}_fall] / $vdd}]
    if {$rise <= 0 || $fall <= 0} {
        error "arc $index ([dict get $arc cell] from [dict get $arc related]): input charge of the wrong sign, rise $rise pF, fall $fall pF"
    }
    dict set figures capacitance [dict create rise $rise fall $fall]
    return $figures
}

# Slowest side state
# candidates: dicts with at least a delay. The first of equal delays is kept.

proc char::slowest {candidates} {
    if {![llength $candidates]} {
        error "no side state to choose from"
    }
    set chosen [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate delay] > [dict get $chosen delay]} {
            set chosen $candidate
        }
    }
    return $chosen
}

proc char::nearest {values target} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index] - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
    }
    return $best
}

# Tables of one cell
# figures: dict of arc index (in the run's arc list) to a dict of "row column"
# to that arc's figures. Returns the result's entry for the cell.

proc char::cell_result {cell area leakage arcs figures vdd} {
    variable slews
    variable loads
    variable capacitance_slew
    variable capacitance_load
    set name [dict get $cell name]
    set drive [char::cell_drive $cell]
    set own_loads [lmap load $loads {char::number [expr {$load * $drive}]}]

    set mine {}
    set index 0
    foreach arc $arcs {
        incr index
        if {[dict get $arc cell] eq $name} {
            dict set mine $index $arc
        }
    }

    # Capacitance
    set point "[char::nearest $slews $capacitance_slew] [char::nearest $own_loads $capacitance_load]"
    set capacitance {}
    foreach input [dict get $cell inputs] {
        set largest {}
        dict for {index arc} $mine {
            if {[dict get $arc related] ne $input} {
                continue
            }
            foreach edge {rise fall} {
                set value [dict get $figures $index $point capacitance $edge]
                if {![dict exists $largest $edge] || $value > [dict get $largest $edge]} {
                    dict set largest $edge $value
                }
            }
        }
        if {![dict size $largest]} {
            error "cell $name: input $input switches no output"
        }
        dict set capacitance $input [dict create rise [char::number [dict get $largest rise]] \
            fall [char::number [dict get $largest fall]]]
    }

    # Timing and energy tables
    # Arcs with a `when` keep a table each, and the others of one output and
    # related input share one, which holds their slowest side state.
    set tables {}
    foreach output [dict get $cell outputs] {
        foreach related [dict get $cell inputs] {
            set groups {}
            dict for {index arc} $mine {
                if {[dict get $arc output] eq $output && [dict get $arc related] eq $related} {
                    dict lappend groups [expr {[dict exists $arc when] ? [dict get $arc when] : ""}] $index
                }
            }
            dict for {when states} $groups {
                lappend tables [char::arc_tables $output $related $when \
                    [char::sense [lmap index $states {dict get $mine $index}] $output $related] $states $figures]
            }
        }
    }

    return [dict create area $area inputs [dict get $cell inputs] outputs [dict get $cell outputs] \
        functions [char::functions $cell] capacitance $capacitance leakage $leakage \
        loads [expr {[llength [dict get $cell inputs]] ? $own_loads : {}}] arcs $tables]
}

# One result arc from the figures of the given arc indices, each table entry
# from the slowest of them at that grid point
proc char::arc_tables {output related when sense states figures} {
    variable slews
    variable loads
    set entry [dict create output $output related $related]
    if {$when ne ""} {
        dict set entry when $when
    }
    dict set entry sense $sense
    foreach edge {rise fall} {
        set delay {}
        set transition {}
        set energy {}
        for {set row 0} {$row < [llength $slews]} {incr row} {
            set delays {}
            set transitions {}
            set energies {}
            for {set column 0} {$column < [llength $loads]} {incr column} {
                set chosen [char::slowest [lmap index $states {
                    dict get $figures $index "$row $column" $edge
                }]]
                lappend delays [char::number [dict get $chosen delay]]
                lappend transitions [char::number [dict get $chosen transition]]
                lappend energies [char::number [dict get $chosen energy]]
            }
            lappend delay $delays
            lappend transition $transitions
            lappend energy $energies
        }
        dict set entry cell_$edge $delay
        dict set entry ${edge}_transition $transition
        dict set entry ${edge}_power $energy
    }
    return $entry
}

# Result file
# One dict. Its first key says how it was made, so the first line names the
# command and the file still reads as a dict.

proc char::result_text {command corner options cells {steps {}} {scales {}}} {
    variable slews
    variable loads
    set lines [list "generated [list "by $command; do not edit"]" \
        "corner [dict get $corner name]" \
        "process [dict get $corner process]" \
        "vdd [dict get $corner vdd]" \
        "temp [dict get $corner temp]" \
        "options [list $options]" \
        "slews [list $slews]" \
        "loads [list $loads]"]
    foreach key {steps scales} table [list $steps $scales] {
        if {[dict size $table]} {
            lappend lines "$key \{"
            for {set row 0} {$row < [llength $slews]} {incr row} {
                lappend lines "  [list [lmap column [lsearch -all $loads *] {dict get $table [list $row $column]}]]"
            }
            lappend lines "\}"
        }
    }
    lappend lines "cells \{"
    dict for {name result} $cells {
        lappend lines "  $name \{"
        dict for {key value} $result {
            if {$key eq "arcs"} {
                lappend lines "    arcs \{"
                foreach arc $value {
                    lappend lines "      \{"
                    dict for {field table} $arc {
                        lappend lines "        $field [list $table]"
                    }
                    lappend lines "      \}"
                }
                lappend lines "    \}"
            } else {
                lappend lines "    $key [list $value]"
            }
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
