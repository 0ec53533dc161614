# Characteriser: timing, energy, pin capacitance and leakage of every cell at one corner

package require fileutil

source [file join [file dirname [file normalize [info script]]] cells.tcl]
source [file join $char::root char deck.tcl]
source [file join $char::root char session.tcl]
source [file join $char::root char tables.tcl]

namespace eval char {
    variable limits signoff/wolay.limits.toml
    variable config signoff/wolay.toml
}

# Configuration
# A small reader for the TOML that signoff takes: tables, arrays of tables and
# one-line key = value pairs. Returns a list of {header keys}, where header is
# the table's name (with [[ ]] for an array entry) and keys a dict of the raw
# values. Anything else in the file is refused, so a line we cannot read never
# drops a setting unseen.

proc char::read_toml {path} {
    if {![file isfile $path]} {
        error "no configuration $path"
    }
    set sections [list [list "" {}]]
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line - open name]} {
            lappend sections [list [expr {$open eq "\[\[" ? "\[\[$name\]\]" : $name}] {}]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line - key value]} {
            error "$path:$number: cannot read '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $value - text]} {
            set value [string map {\\" \" \\\\ \\} $text]
        } elseif {[regexp {^([-+]?[0-9][0-9_.eE+-]*|true|false)\s*(#.*)?$} $value - text]} {
            set value $text
        } elseif {[regexp {^[\[{].*[\]}]\s*(#.*)?$} $value]} {
            # Arrays and inline tables are kept as text; we read none of them.
        } else {
            error "$path:$number: cannot read the value of $key"
        }
        set last [lindex $sections end]
        lset sections end 1 [dict replace [lindex $last 1] $key $value]
    }
    return $sections
}

proc char::corner {path name} {
    set found {}
    foreach section [char::read_toml $path] {
        lassign $section header keys
        if {$header eq {[[corner]]} && [dict exists $keys name] && [dict get $keys name] eq $name} {
            lappend found $keys
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] corners named $name, expected 1"
    }
    set corner [lindex $found 0]
    foreach key [dict keys $corner] {
        if {$key ni {name process vdd temp}} {
            error "$path: corner $name sets $key, which the characteriser does not apply"
        }
    }
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: corner $name has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path: corner $name: $key is not a number"
        }
    }
    return $corner
}

# The [spice] options, applied as they are. Other [spice] keys would change
# signoff's simulation in ways we do not copy, so they are refused.
proc char::spice_options {path} {
    set options ""
    foreach section [char::read_toml $path] {
        lassign $section header keys
        if {$header ne "spice"} {
            continue
        }
        dict for {key value} $keys {
            if {$key ne "options"} {
                error "$path: \[spice\] $key is not applied by the characteriser"
            }
            set options $value
        }
    }
    return $options
}

# Netlists
# The extracted subcircuit's ports must come in the order that the deck
# connects, or every instance would be wired wrongly without an error.

proc char::netlist_ports {path name} {
    if {![file isfile $path]} {
        error "no extracted netlist $path; run make extract first"
    }
    set ports {}
    set found 0
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line - subckt rest] && $subckt eq $name} {
            incr found
            set ports [regexp -all -inline {\S+} $rest]
        }
    }
    if {$found != 1} {
        error "$path: $found subcircuits named $name, expected 1"
    }
    return $ports
}

# Run
# cells: dicts of cell (from char::read_cell), netlist and area. points: list
# of {row column} grid indices. Returns the arcs, the leakage in A of each
# vector and each arc's figures at each point.

proc char::run {corner options cells directory {points all} {command char::run}} {
    variable slews
    variable loads
    set vdd [dict get $corner vdd]
    if {$points eq "all"} {
        set points {}
        for {set row 0} {$row < [llength $slews]} {incr row} {
            for {set column 0} {$column < [llength $loads]} {incr column} {
                lappend points [list $row $column]
            }
        }
    }

    set arcs {}
    set leaks {}
    set netlists {}
    foreach entry $cells {
        set cell [dict get $entry cell]
        set name [dict get $cell name]
        set ports [char::netlist_ports [dict get $entry netlist] $name]
        if {$ports ne [dict get $cell ports]} {
            error "[dict get $entry netlist]: ports {$ports}, expected {[dict get $cell ports]}"
        }
        lappend netlists [dict get $entry netlist]
        foreach arc [char::arcs $cell] {
            lappend arcs [dict merge $arc [dict create cell_data $cell drive [char::cell_drive $cell]]]
        }
        foreach vector [char::vectors [dict get $cell inputs]] {
            lappend leaks [dict create cell $name cell_data $cell vector $vector]
        }
    }

    set title "Characterisation deck for [dict get $corner name], generated by $command"
    set session [char::session_open $directory [char::deck $title $corner $options $netlists $arcs $leaks $vdd]]
    try {
        # Leakage
        set reply [char::session_exchange session [char::leakage_commands [llength $leaks]]]
        set leakage [char::parse_measures $reply [char::leakage_names [llength $leaks]]]

        # Grid points
        set figures {}
        foreach point $points {
            lassign $point row column
            dict for {index arc_figures} [char::run_point session $arcs $row $column $vdd] {
                dict set figures $index $point $arc_figures
            }
        }
    } on error {message details} {
        char::session_abandon session
        return -options $details $message
    }
    char::session_close session

    set leakage_by_vector [lmap leak $leaks name [char::leakage_names [llength $leaks]] {
        list [dict get $leak cell] [dict get $leak vector] [dict get $leakage $name]
    }]
    return [dict create arcs $arcs leakage $leakage_by_vector figures $figures points $points]
}

# One grid point, rerun with a doubled window while any output has not
# settled. Returns a dict of arc index to the arc's figures.
proc char::run_point {sessionName arcs row column vdd} {
    upvar 1 $sessionName session
    variable slews
    variable loads
    variable reruns
    set slew [lindex $slews $row]
    set arc_loads [lmap arc $arcs {expr {[lindex $loads $column] * [dict get $arc drive]}}]
    set where "grid point $row $column (slew $slew ns)"
    set scale 1
    for {set attempt 0} {1} {incr attempt} {
        set window [char::window $slew [tcl::mathfunc::min {*}$arc_loads] [tcl::mathfunc::max {*}$arc_loads] $scale]
        set commands [char::point_commands $arcs $slew $arc_loads $window $vdd]
        set names [char::measure_names $commands]
        set reply [char::session_exchange session $commands]
        char::session_exchange session {{destroy all}}

        # Levels first, because a measurement may fail only for want of time
        set levels [lsearch -all -inline -glob $names level_*]
        set read [char::read_reply $reply $levels]
        if {[dict size [dict get $read values]] != [llength $levels]} {
            error "$where: output levels are missing, ngspice reported: [lrange [dict get $read problems] 0 1]"
        }
        set late [char::unsettled $arcs [dict get $read values] $vdd]
        if {![llength $late]} {
            break
        }
        if {$attempt == $reruns} {
            error "$where has not settled after $reruns reruns: [lindex $late 0]"
        }
        set scale [expr {2 * $scale}]
        puts "char: grid point $row $column not settled ([llength $late] outputs), rerun with $scale times the window"
    }
    if {[catch {char::parse_measures $reply $names} values]} {
        error "$where: $values"
    }
    set figures {}
    set index 0
    foreach arc $arcs load $arc_loads {
        incr index
        dict set figures $index [char::arc_figures $index $arc $values $vdd $window $load]
    }
    return $figures
}

# Leakage entries of one cell: {when value} with the value in nW
proc char::cell_leakage {cell leakage vdd} {
    set entries {}
    foreach item $leakage {
        lassign $item name vector current
        if {$name eq [dict get $cell name]} {
            lappend entries [list [char::when [dict get $cell inputs] $vector] \
                [char::number [expr {$vdd * $current * 1e9}]]]
        }
    }
    return $entries
}

# Command line

proc char::main {arguments} {
    variable root
    variable limits
    variable config
    set usage "usage: tclsh char/characterise.tcl -corner NAME"
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-corner"} {
        error $usage
    }
    set name [lindex $arguments 1]
    cd $root
    set corner [char::corner $limits $name]
    set options [char::spice_options $config]

    set paths [lsort [glob -nocomplain cells/*.tcl]]
    if {![llength $paths]} {
        error "no cell descriptions in cells/"
    }
    set cells {}
    foreach path $paths {
        set cell [char::read_cell $path]
        set cell_name [dict get $cell name]
        lappend cells [dict create cell $cell netlist build/extracted/$cell_name.spice \
            area [char::lef_area build/lef/$cell_name.lef $cell_name]]
    }

    set directory [file join build char $name]
    file delete -force $directory
    set command "tclsh char/characterise.tcl -corner $name"
    set run [char::run $corner $options $cells $directory all $command]

    set vdd [dict get $corner vdd]
    set results {}
    foreach entry $cells {
        set cell [dict get $entry cell]
        dict set results [dict get $cell name] [char::cell_result $cell [dict get $entry area] \
            [char::cell_leakage $cell [dict get $run leakage] $vdd] \
            [dict get $run arcs] [dict get $run figures] $vdd]
    }
    char::write_text [file join $directory result.tcl] [char::result_text $command $corner $options $results]
    puts "char: wrote [file join $directory result.tcl]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
