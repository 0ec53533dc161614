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

# Plan
# cells: dicts of cell (from char::read_cell), netlist and area, and optionally
# groups, the cell's arcs grouped by instance, which char::pairs gives
# otherwise. Returns the netlists, the arcs, the instances and the leakage
# vectors. Arcs and instances are numbered from 1 in list order. Each arc
# carries its instance and its place in the instance's windows: the offset of
# its edges and the span over which each edge is measured, in windows. A lone
# arc has offset 0 and span 1, the arcs of a pair offsets 0 and 0.5 and span
# 0.5. Each instance holds its arcs' numbers and the level of every input that
# none of them switches.

proc char::plan {cells} {
    set plan [dict create netlists {} arcs {} instances {} leaks {}]
    foreach entry $cells {
        set cell [dict get $entry cell]
        set name [dict get $cell name]
        set ports [char::netlist_ports [dict get $entry netlist] $name]
        if {$ports ne [dict get $cell ports]} {
            error "[dict get $entry netlist]: ports {$ports}, expected {[dict get $cell ports]}"
        }
        dict lappend plan netlists [dict get $entry netlist]
        if {[dict exists $entry groups]} {
            set groups [dict get $entry groups]
        } else {
            set groups [char::pairs $cell [char::arcs $cell]]
        }
        set first [char::add_instances plan $cell $groups]
        foreach vector [char::vectors [dict get $cell inputs]] {
            dict lappend plan leaks [dict create cell $name cell_data $cell vector $vector instance $first]
        }
    }
    return $plan
}

# Adds one instance for each group of a cell's arcs to the plan. Returns the
# number of the cell's first instance, or "" for a cell without arcs.
proc char::add_instances {planName cell groups} {
    upvar 1 $planName plan
    set first ""
    foreach group $groups {
        set instance [expr {[llength [dict get $plan instances]] + 1}]
        if {$first eq ""} {
            set first $instance
        }
        set span [expr {[llength $group] == 1 ? 1 : 0.5}]
        set values {}
        foreach input [dict get $cell inputs] {
            dict set values $input 0
        }
        set members {}
        foreach arc $group offset {0 0.5} {
            if {$arc eq ""} {
                continue
            }
            dict lappend plan arcs [dict merge $arc [dict create cell_data $cell drive [char::cell_drive $cell] \
                instance $instance offset $offset span $span]]
            lappend members [llength [dict get $plan arcs]]
            set values [dict merge $values [dict get $arc state]]
        }
        foreach arc $group {
            dict unset values [dict get $arc related]
        }
        dict lappend plan instances [dict create cell_data $cell arcs $members values $values]
    }
    return $first
}

# Run
# points: list of {row column} grid indices. given: a dict of point to the
# largest time step in s (step) and the window scale (scale) that the point
# must start from, as a run at a tenth of another's step takes them. Returns
# the arcs, the instances, the leakage in A of each vector, each arc's figures
# at each point, and the step and window scale of each point.

proc char::run {corner options cells directory {points all} {command char::run} {given {}}} {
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

    set plan [char::plan $cells]
    set arcs [dict get $plan arcs]
    set instances [dict get $plan instances]
    set leaks [dict get $plan leaks]
    set title "Characterisation deck for [dict get $corner name], generated by $command"
    set session [char::session_open $directory [char::deck $title $corner $options $plan $vdd]]
    try {
        # Leakage
        # The operating points' plots would stay in memory through the first
        # transient, so they go once the currents are read.
        set reply [char::session_exchange session [char::leakage_commands $leaks $arcs $instances $vdd]]
        set leakage [char::parse_measures $reply [char::leakage_names [llength $leaks]]]
        set currents [char::pair_currents $arcs $instances $leaks $leakage]
        char::session_exchange session [list {destroy all} [char::save_command $arcs $instances]]

        # Grid points
        # Each point starts from the edge and the window scale of the point at
        # the next faster slew and the same load, where that has run.
        set figures {}
        set done {}
        foreach point $points {
            lassign $point row column
            set guide {}
            set before [list [expr {$row - 1}] $column]
            if {[dict exists $done $before]} {
                set guide [dict filter [dict get $done $before] key edge scale]
            }
            if {[dict exists $given $point]} {
                set guide [dict create forced [dict get $given $point step] scale [dict get $given $point scale]]
            }
            set outcome [char::run_point session $arcs $instances $currents $row $column $vdd $guide]
            dict for {index arc_figures} [dict get $outcome figures] {
                dict set figures $index $point $arc_figures
            }
            dict set done $point [dict remove $outcome figures]
        }
    } on error {message details} {
        char::session_abandon session
        return -options $details $message
    }
    char::session_close session

    set leakage_by_vector [lmap leak $leaks name [char::leakage_names [llength $leaks]] {
        list [dict get $leak cell] [dict get $leak vector] [dict get $leakage $name]
    }]
    return [dict create arcs $arcs instances $instances leakage $leakage_by_vector figures $figures points $points \
        steps [dict map {point outcome} $done {dict get $outcome step}] \
        scales [dict map {point outcome} $done {dict get $outcome scale}]]
}

# Leakage of each arc of a pair over its two spans, as a dict of arc index to
# {rise A fall A}. The first arc's spans end at the checks rise_1 and fall_1,
# the second's at rise_2 and fall_2, and each span holds the input vector of
# the check that ends it. Every instance of a cell leaks as its first does.
proc char::pair_currents {arcs instances leaks leakage} {
    set byVector {}
    foreach leak $leaks name [char::leakage_names [llength $leaks]] {
        set cell [dict get $leak cell_data]
        dict set byVector [dict get $leak cell] [char::when [dict get $cell inputs] [dict get $leak vector]] \
            [dict get $leakage $name]
    }
    set currents {}
    foreach entry $instances {
        set members [dict get $entry arcs]
        if {[llength $members] != 2} {
            continue
        }
        set cell [dict get $entry cell_data]
        set inputs [char::instance_inputs [lmap index $members {lindex $arcs [expr {$index - 1}]}] \
            [dict get $entry values]]
        foreach index $members place {1 2} {
            foreach edge {rise fall} {
                set when [char::when [dict get $cell inputs] [dict get $inputs ${edge}_$place]]
                dict set currents $index $edge [dict get $byVector [dict get $cell name] $when]
            }
        }
    }
    return $currents
}

# Energy terms of each arc of a pair at one grid point, as a dict of arc index
# to {rise {leakage A loaded C} fall {...}}. A load that is still charging when
# the first arc's span ends draws the rest of its charge in the second arc's
# span. So loaded counts the charge that the supply put into both
# loads over the span, each load's capacitance times its output's rise between
# the checks around the span, and a falling output counts nothing. levels are
# the check levels in V, loads the arcs' loads in pF.
proc char::pair_terms {arcs instances currents levels loads} {
    set terms {}
    set instance 0
    foreach entry $instances {
        incr instance
        set members [dict get $entry arcs]
        if {[llength $members] != 2} {
            continue
        }
        set labels [lmap check [char::checks 2] {lindex $check 0}]
        foreach index $members place {0 1} {
            foreach edge {rise fall} first [list $place [expr {$place + 3}]] {
                set loaded 0.0
                foreach other $members {
                    set node [string tolower [dict get [lindex $arcs [expr {$other - 1}]] output]]
                    set before [dict get $levels level_${instance}_[lindex $labels $first]_$node]
                    set after [dict get $levels level_${instance}_[lindex $labels [expr {$first + 1}]]_$node]
                    set capacitance [expr {[lindex $loads [expr {$other - 1}]] * 1e-12}]
                    set loaded [expr {$loaded + $capacitance * max(0.0, $after - $before)}]
                }
                dict set terms $index $edge [dict create leakage [dict get $currents $index $edge] loaded $loaded]
            }
        }
    }
    return $terms
}

# One grid point. It runs again with a doubled window while any output has
# not settled, and with a smaller step while its fastest edge has fewer than
# steps_per_edge steps. A pair's half window must hold the whole input ramp,
# because the output levels cannot show a ramp that is still running, so where
# the ramp is longer the point starts with the window doubled as often as that
# needs. guide: the fastest edge (edge) and the window scale (scale) of the
# point at the next faster slew and the same load, where that has run, and a
# step that the point must take (forced). Returns the figures (arc index to
# the arc's figures), the fastest edge measured, the step and the window scale.
proc char::run_point {sessionName arcs instances currents row column vdd {guide {}}} {
    upvar 1 $sessionName session
    variable slews
    variable loads
    variable reruns
    variable step_margin
    variable steps_per_edge
    set slew [lindex $slews $row]
    set arc_loads [lmap arc $arcs {expr {[lindex $loads $column] * [dict get $arc drive]}}]
    set where "grid point $row $column (slew $slew ns)"
    set most [tcl::mathfunc::max {*}$arc_loads]
    if {[dict exists $guide forced]} {
        set edge [expr {$steps_per_edge * [dict get $guide forced]}]
    } elseif {[dict exists $guide edge]} {
        set edge [expr {$step_margin * [dict get $guide edge]}]
    } else {
        set edge [char::fastest_edge $arcs $slew $arc_loads]
    }
    set scale [char::first_scale $arcs $slew $edge $most]
    if {[dict exists $guide scale]} {
        set scale [expr {max($scale, [dict get $guide scale])}]
    }
    for {set attempt 0} {1} {incr attempt} {
        set window [char::window $slew $edge $most $scale]
        set outcome [char::point_once session $arcs $instances $currents $slew $arc_loads $window $vdd $where]
        if {[dict exists $outcome late]} {
            set late [dict get $outcome late]
            set failure [list "has not settled" [lindex $late 0]]
            set scale [expr {2 * $scale}]
            set reason "not settled ([llength $late] outputs), rerun with $scale times the window"
        } elseif {![dict exists $guide forced] && ![char::step_holds [dict get $window step] [dict get $outcome edge]]} {
            set measured [dict get $outcome edge]
            set failure [list "has an edge under $steps_per_edge steps" \
                "an edge of [char::number $measured] s at a step of [dict get $window step] s"]
            set edge [expr {$step_margin * $measured}]
            set reason "has an edge under $steps_per_edge steps, rerun with a step of [char::number [expr {$edge / $steps_per_edge}]] s"
        } else {
            return [dict merge $outcome [dict create step [dict get $window step] scale $scale]]
        }
        if {$attempt == $reruns} {
            error "$where [lindex $failure 0] after $reruns reruns: [lindex $failure 1]"
        }
        puts "char: grid point $row $column $reason"
    }
}

# One run of a grid point: a transient for the related inputs' rising edges
# and one for their falling edges, each from its own operating point. Returns
# the outputs that have not settled (late), or the figures and the fastest edge
# measured.
proc char::point_once {sessionName arcs instances currents slew arc_loads window vdd where} {
    upvar 1 $sessionName session
    set replies {}
    set levels {}
    foreach edge {rise fall} {
        set commands [char::point_commands $arcs $instances $slew $arc_loads $window $vdd $edge]
        set names [char::measure_names $commands]
        set reply [char::session_exchange session $commands]
        char::session_exchange session {{destroy all}}
        lappend replies $reply $names

        # Levels first, because a measurement may fail only for want of time
        set wanted [lsearch -all -inline -glob $names level_*]
        set read [char::read_reply $reply $wanted]
        if {[dict size [dict get $read values]] != [llength $wanted]} {
            error "$where: output levels are missing, ngspice reported: [lrange [dict get $read problems] 0 1]"
        }
        set levels [dict merge $levels [dict get $read values]]
    }
    set late [char::unsettled $arcs $instances $levels $vdd]
    if {[llength $late]} {
        return [dict create late $late]
    }
    set values {}
    foreach {reply names} $replies {
        if {[catch {char::parse_measures $reply $names} parsed]} {
            error "$where: $parsed"
        }
        set values [dict merge $values $parsed]
    }
    set terms [char::pair_terms $arcs $instances $currents $levels $arc_loads]
    set figures {}
    set index 0
    foreach arc $arcs load $arc_loads {
        incr index
        set arc_terms [expr {[dict exists $terms $index] ? [dict get $terms $index] : {}}]
        dict set figures $index [char::arc_figures $index $arc $values $vdd $window $load $arc_terms]
    }
    return [dict create figures $figures edge [char::measured_edge $figures]]
}

# The least power of two by which the window must grow for every arc's span to
# hold its input ramp
proc char::first_scale {arcs slew edge most} {
    set span 1
    foreach arc $arcs {
        set span [expr {min($span, [dict get $arc span])}]
    }
    set scale 1
    while {1} {
        set window [char::window $slew $edge $most $scale]
        if {$span * [dict get $window width] >= [dict get $window ramp]} {
            return $scale
        }
        set scale [expr {2 * $scale}]
    }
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
# Every cell by default. -only, -netlists, -lef and -out serve a trial run of a
# few cells on other netlists (schematics, say) into a folder of its own.

proc char::main {arguments} {
    variable root
    variable limits
    variable config
    set usage "usage: tclsh char/characterise.tcl -corner NAME ?-only CELLS? ?-netlists DIRECTORY? ?-lef DIRECTORY? ?-out DIRECTORY?"
    set options [dict create -corner "" -only "" -netlists build/extracted -lef build/lef -out ""]
    set command "tclsh char/characterise.tcl"
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option] || ![llength $arguments]} {
            error $usage
        }
        set arguments [lassign $arguments value]
        if {$value eq ""} {
            error $usage
        }
        if {$option in {-netlists -lef -out}} {
            set value [file normalize $value]
        }
        dict set options $option $value
        append command " $option [list $value]"
    }
    set name [dict get $options -corner]
    if {$name eq ""} {
        error $usage
    }
    cd $root
    set corner [char::corner $limits $name]
    set spice [char::spice_options $config]

    set cells [char::library_cells [dict get $options -only] [dict get $options -netlists] [dict get $options -lef]]

    set directory [dict get $options -out]
    if {$directory eq ""} {
        set directory [file join build char $name]
    }
    # Only the run's own files go, since -out may name a folder that holds others
    foreach file {deck.sp .spiceinit commands.txt ngspice.log result.tcl} {
        file delete [file join $directory $file]
    }
    set run [char::run $corner $spice $cells $directory all $command]
    set results [char::results $cells [dict get $run leakage] [dict get $run arcs] [dict get $run figures] \
        [dict get $corner vdd]]
    char::write_text [file join $directory result.tcl] \
        [char::result_text $command $corner $spice $results [dict get $run steps] [dict get $run scales]]
    puts "char: wrote [file join $directory result.tcl]"
}

# The cells named, or every cell in cells/, each with its extracted netlist and
# its area from the LEF
proc char::library_cells {{names {}} {netlists build/extracted} {lef build/lef}} {
    if {[llength $names]} {
        set paths {}
        foreach name $names {
            set path cells/$name.tcl
            if {$path in $paths} {
                error "cell $name is named twice"
            }
            lappend paths $path
        }
    } else {
        set paths [lsort [glob -nocomplain cells/*.tcl]]
        if {![llength $paths]} {
            error "no cell descriptions in cells/"
        }
    }
    set cells {}
    foreach path $paths {
        set cell [char::read_cell $path]
        set name [dict get $cell name]
        lappend cells [dict create cell $cell netlist [file join $netlists $name.spice] \
            area [char::lef_area [file join $lef $name.lef] $name]]
    }
    return $cells
}

proc char::results {cells leakage arcs figures vdd} {
    set results {}
    foreach entry $cells {
        set cell [dict get $entry cell]
        dict set results [dict get $cell name] [char::cell_result $cell [dict get $entry area] \
            [char::cell_leakage $cell $leakage $vdd] $arcs $figures $vdd]
    }
    return $results
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
