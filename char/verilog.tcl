# Verilog writer: one model per cell, read from our own committed Liberty

package require fileutil

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Every path delay is the cell_rise or cell_fall entry at the grid point
    # nearest 0.1 ns of input slew and 0.01 pF of load. Each axis is taken on
    # its own by absolute distance, and a tie goes to the lower index value.
    variable target_slew 0.1
    variable target_load 0.01

    # Groups that the reader knows, by the kind of their parent
    variable known {
        file                {library}
        library             {operating_conditions lu_table_template power_lut_template cell}
        operating_conditions {}
        lu_table_template   {}
        power_lut_template  {}
        cell                {leakage_power pg_pin pin}
        leakage_power       {}
        pg_pin              {}
        pin                 {timing internal_power}
        timing              {cell_rise cell_fall rise_transition fall_transition}
        internal_power      {rise_power fall_power}
        cell_rise           {}
        cell_fall           {}
        rise_transition     {}
        fall_transition     {}
        rise_power          {}
        fall_power          {}
    }
}

source [file join $verilog::root char function.tcl]

# Liberty reading
# Groups are dicts of kind, names, line, attributes (simple, name to value),
# complex (a list of {name values}) and groups. Comments go, a backslash joins
# lines, and any token out of place is refused with its line.

proc verilog::tokens {text} {
    set tokens {}
    set line 1
    set at 0
    set length [string length $text]
    while {$at < $length} {
        set char [string index $text $at]
        if {$char eq "\n"} {
            incr line
            incr at
        } elseif {[string is space $char]} {
            incr at
        } elseif {$char eq "\\" && [regexp -start $at -indices {\A\\[ \t\r]*\n} $text span]} {
            incr line
            set at [expr {[lindex $span 1] + 1}]
        } elseif {[string range $text $at [expr {$at + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$at + 2}]]
            if {$end < 0} {
                error "line $line: comment without an end"
            }
            incr line [regexp -all \n [string range $text $at $end]]
            set at [expr {$end + 2}]
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$at + 1}]]
            if {$end < 0} {
                error "line $line: string without an end"
            }
            set body [string range $text [expr {$at + 1}] [expr {$end - 1}]]
            lappend tokens [list string $body $line]
            incr line [regexp -all \n $body]
            set at [expr {$end + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list $char $char $line]
            incr at
        } elseif {[regexp -start $at -indices {\A[A-Za-z0-9_.+\-]+} $text span]} {
            set word [string range $text {*}$span]
            lappend tokens [list word $word $line]
            set at [expr {[lindex $span 1] + 1}]
        } else {
            error "line $line: cannot read '$char'"
        }
    }
    return $tokens
}

proc verilog::read_liberty {path} {
    variable known
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set tokens [verilog::tokens [fileutil::cat $path]]
    set at 0
    set stack [list [dict create kind file names {} line 0 attributes {} complex {} groups {}]]

    while {$at < [llength $tokens]} {
        lassign [lindex $tokens $at] type word line
        incr at
        set parent [lindex $stack end]
        if {$type eq "\}"} {
            if {[llength $stack] == 1} {
                error "line $line: one \} too many"
            }
            set stack [lrange $stack 0 end-1]
            set outer [lindex $stack end]
            dict lappend outer groups $parent
            lset stack end $outer
            continue
        }
        if {$type ne "word"} {
            error "line $line: expected a name, found '$word'"
        }
        lassign [lindex $tokens $at] next
        if {$next eq ":"} {
            # name : value ;
            lassign [lindex $tokens [expr {$at + 1}]] valueType value
            lassign [lindex $tokens [expr {$at + 2}]] end
            if {$valueType ni {word string} || $end ne ";"} {
                error "line $line: attribute $word is not 'name : value ;'"
            }
            if {[dict exists $parent attributes $word]} {
                error "line $line: attribute $word is given twice"
            }
            dict set parent attributes $word $value
            lset stack end $parent
            incr at 3
        } elseif {$next eq "("} {
            # name ( values ) followed by ; or by a group body
            incr at
            set values {}
            set expecting value
            while 1 {
                lassign [lindex $tokens $at] valueType value
                incr at
                if {$valueType eq ")" && $expecting ne "after comma"} {
                    break
                } elseif {$valueType in {word string} && $expecting ne "comma"} {
                    lappend values $value
                    set expecting comma
                } elseif {$valueType eq "," && $expecting eq "comma"} {
                    set expecting "after comma"
                } else {
                    error "line $line: cannot read the values of $word"
                }
            }
            lassign [lindex $tokens $at] after
            incr at
            if {$after eq ";"} {
                dict lappend parent complex [list $word $values]
                lset stack end $parent
            } elseif {$after eq "\{"} {
                set kind [dict get $parent kind]
                if {$word ni [dict get $known $kind]} {
                    error "line $line: group $word in $kind is not read here"
                }
                lappend stack [dict create kind $word names $values line $line attributes {} complex {} groups {}]
            } else {
                error "line $line: $word (...) is followed by neither ; nor \{"
            }
        } else {
            error "line $line: expected ':' or '(' after $word"
        }
    }
    if {[llength $stack] != 1} {
        error "the file ends inside [dict get [lindex $stack end] kind], opened at line [dict get [lindex $stack end] line]"
    }
    set libraries [dict get [lindex $stack 0] groups]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, expected one"
    }
    return [lindex $libraries 0]
}

proc verilog::children {group kind} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

proc verilog::attribute {group name what} {
    if {![dict exists $group attributes $name]} {
        error "$what has no $name"
    }
    return [dict get $group attributes $name]
}

proc verilog::complex {group name what} {
    set found {}
    foreach pair [dict get $group complex] {
        if {[lindex $pair 0] eq $name} {
            lappend found [lindex $pair 1]
        }
    }
    if {[llength $found] != 1} {
        error "$what must have one $name"
    }
    return [lindex $found 0]
}

proc verilog::number {value what} {
    variable decimal
    set value [string trim $value]
    if {![regexp $decimal $value] || abs(double($value)) == Inf} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Units, as factors to ns and pF
proc verilog::units {library} {
    set time [verilog::attribute $library time_unit library]
    if {![regexp {^(1|10|100)(ns|ps)$} $time - count prefix]} {
        error "time_unit '$time' is not read here"
    }
    set to_ns [expr {$count * ($prefix eq "ns" ? 1.0 : 0.001)}]
    set load [verilog::complex $library capacitive_load_unit library]
    if {[llength $load] != 2 || [lindex $load 1] ni {pf ff}} {
        error "capacitive_load_unit ([join $load {, }]) is not read here"
    }
    set to_pf [expr {[verilog::number [lindex $load 0] capacitive_load_unit] * ([lindex $load 1] eq "pf" ? 1.0 : 0.001)}]
    return [list $to_ns $to_pf]
}

# Table reading
# The template must put the input slew on index_1 and the load on index_2,
# because a transposed table would pick the wrong entry without a word.

proc verilog::templates {library} {
    set templates {}
    foreach template [verilog::children $library lu_table_template] {
        set name [lindex [dict get $template names] 0]
        set axes {}
        foreach variable {variable_1 variable_2} {
            lappend axes [expr {[dict exists $template attributes $variable] ? [dict get $template attributes $variable] : ""}]
        }
        dict set templates $name $axes
    }
    return $templates
}

proc verilog::index {table name what} {
    set given [verilog::complex $table $name $what]
    if {[llength $given] != 1} {
        error "$what: $name must be one quoted list"
    }
    set values {}
    foreach value [split [lindex $given 0] ,] {
        set value [verilog::number $value "$what $name value"]
        if {[llength $values] && $value <= [lindex $values end]} {
            error "$what: $name must rise"
        }
        lappend values $value
    }
    return $values
}

proc verilog::table {table templates what} {
    set template [lindex [dict get $table names] 0]
    if {![dict exists $templates $template]
            || [dict get $templates $template] ne {input_net_transition total_output_net_capacitance}} {
        error "$what: template '$template' is not an lu_table_template of input_net_transition by total_output_net_capacitance"
    }
    set slews [verilog::index $table index_1 $what]
    set loads [verilog::index $table index_2 $what]
    set rows [verilog::complex $table values $what]
    if {[llength $rows] != [llength $slews]} {
        error "$what: [llength $rows] rows for [llength $slews] slews"
    }
    set values {}
    foreach row $rows {
        set entries [split $row ,]
        if {[llength $entries] != [llength $loads]} {
            error "$what: a row of [llength $entries] values for [llength $loads] loads"
        }
        lappend values [lmap entry $entries {verilog::number $entry "$what value"}]
    }
    return [dict create slews $slews loads $loads values $values]
}

# Position of the index value nearest the target; the first wins a tie
proc verilog::nearest {values target} {
    set best 0
    set distance Inf
    set position 0
    foreach value $values {
        set here [expr {abs($value - $target)}]
        if {$here < $distance} {
            set best $position
            set distance $here
        }
        incr position
    }
    return $best
}

# Cell reading
# Returns a dict of name, ports {name direction}, functions {output tree} and
# paths, each {related output rise fall slew load conditions} in ns and pF,
# conditions being the `when` of each timing group that the path takes.

proc verilog::cell {group templates units} {
    variable target_slew
    variable target_load
    lassign $units to_ns to_pf
    set name [lindex [dict get $group names] 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "cell '$name' is no Verilog name"
    }
    set ports {}
    set functions {}
    set paths {}
    set inputs {}
    foreach pin [verilog::children $group pin] {
        set pin_name [lindex [dict get $pin names] 0]
        set what "cell $name, pin $pin_name"
        if {[llength [dict get $pin names]] != 1 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin_name]} {
            error "$what: one Verilog name per pin group is read here"
        }
        set direction [verilog::attribute $pin direction $what]
        if {$direction eq "input"} {
            lappend inputs $pin_name
        } elseif {$direction ne "output"} {
            error "$what: direction $direction is not read here"
        }
        lappend ports $pin_name $direction
    }

    foreach pin [verilog::children $group pin] {
        set output [lindex [dict get $pin names] 0]
        set what "cell $name, pin $output"
        if {[dict get $pin attributes direction] ne "output"} {
            if {[llength [verilog::children $pin timing]]} {
                error "$what: an input with timing is not read here"
            }
            continue
        }
        if {[catch {function::parse [verilog::attribute $pin function $what]} tree]} {
            error "$what: $tree"
        }
        foreach used [function::names $tree] {
            if {$used ni $inputs} {
                error "$what: the function uses $used, which is no input"
            }
        }
        dict set functions $output $tree

        # Timing groups of one related pin that differ in their `when` give one
        # path, whose rise and fall are each the largest of theirs.
        set related_seen {}
        set conditions {}
        set taken {}
        foreach timing [verilog::children $pin timing] {
            set related [verilog::attribute $timing related_pin "$what timing"]
            set arc "cell $name, $related to $output"
            set when [expr {[dict exists $timing attributes when] ? [dict get $timing attributes when] : ""}]
            if {$when ne ""} {
                append arc " when $when"
            }
            if {$related ni $inputs} {
                error "$arc: related_pin $related is no input"
            }
            if {$related in $related_seen && ($when eq "" || "" in [dict get $conditions $related]
                    || $when in [dict get $conditions $related])} {
                error "$arc: timing is given twice"
            }
            if {$related ni $related_seen} {
                lappend related_seen $related
            }
            dict lappend conditions $related $when
            if {[dict exists $timing attributes timing_type] && [dict get $timing attributes timing_type] ne "combinational"} {
                error "$arc: timing_type [dict get $timing attributes timing_type] is not read here"
            }
            foreach kind {cell_rise cell_fall} {
                set tables [verilog::children $timing $kind]
                if {[llength $tables] != 1} {
                    error "$arc: expected one $kind table"
                }
                set table [verilog::table [lindex $tables 0] $templates "$arc $kind"]
                set slews [lmap value [dict get $table slews] {expr {$value * $to_ns}}]
                set loads [lmap value [dict get $table loads] {expr {$value * $to_pf}}]
                set row [verilog::nearest $slews $target_slew]
                set column [verilog::nearest $loads $target_load]
                set delay [expr {[lindex [dict get $table values] $row $column] * $to_ns}]
                if {$delay <= 0} {
                    error "$arc: $kind is $delay ns at the chosen point, and a path delay must be above 0"
                }
                if {![dict exists $taken $related $kind] || $delay > [dict get $taken $related $kind]} {
                    dict set taken $related $kind $delay
                }
                set point [list [lindex $slews $row] [lindex $loads $column]]
                if {[dict exists $taken $related point] && [dict get $taken $related point] ne $point} {
                    error "$arc: $kind is read at $point, and another table of $related at [dict get $taken $related point]"
                }
                dict set taken $related point $point
            }
        }
        foreach related $related_seen {
            lappend paths [list $related $output [dict get $taken $related cell_rise] [dict get $taken $related cell_fall] \
                {*}[dict get $taken $related point] [lsearch -all -inline -not -exact [dict get $conditions $related] ""]]
        }
        foreach used [function::names $tree] {
            if {$used ni $related_seen} {
                error "cell $name: no timing from $used to $output"
            }
        }
    }
    return [dict create name $name ports $ports functions $functions paths $paths]
}

# Module text

proc verilog::module {cell command library} {
    variable target_slew
    variable target_load
    set name [dict get $cell name]
    set lines [list "// Generated by: $command" "// $name, from Liberty library $library"]
    if {[llength [dict get $cell paths]]} {
        lappend lines "// Path delays are cell_rise and cell_fall at the grid point nearest $target_slew ns of slew and $target_load pF of load:"
        foreach path [dict get $cell paths] {
            lassign $path related output - - slew load conditions
            set when [expr {[llength $conditions] ? " when [join $conditions { or }]" : ""}]
            lappend lines [format "//   %s to %s%s at %.6g ns and %.6g pF" $related $output $when $slew $load]
        }
    } elseif {![llength [dict get $cell ports]]} {
        lappend lines "// No logic pins, so the module is empty."
    }
    lappend lines "" "`timescale 1ns/1ps" "" "`celldefine"

    set ports [dict get $cell ports]
    if {![llength $ports]} {
        lappend lines "module $name;" "endmodule" "`endcelldefine"
        return [join $lines \n]\n
    }
    set declarations [lmap {port direction} $ports {string cat "    " $direction " " $port}]
    lappend lines "module $name (" [join $declarations ",\n"] ");"

    dict for {output tree} [dict get $cell functions] {
        lappend lines "    assign $output = [function::print $tree verilog];"
    }
    if {[llength [dict get $cell paths]]} {
        lappend lines "" "    specify"
        foreach path [dict get $cell paths] {
            lassign $path related output rise fall
            lappend lines [format "        (%s => %s) = (%.3f, %.3f);" $related $output $rise $fall]
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# Command line

proc verilog::main {arguments} {
    set options [dict create -lib "" -out ""]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option]} {
            error "unknown option '$option'"
        }
        if {![llength $arguments]} {
            error "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    set path [dict get $options -lib]
    set out [dict get $options -out]
    if {$path eq "" || $out eq ""} {
        error "usage: tclsh char/verilog.tcl -lib LIBERTY -out DIRECTORY"
    }

    if {[catch {
        set library [verilog::read_liberty $path]
        set units [verilog::units $library]
        set templates [verilog::templates $library]
        set cells {}
        foreach group [verilog::children $library cell] {
            lappend cells [verilog::cell $group $templates $units]
        }
        if {![llength $cells]} {
            error "no cell"
        }
    } message]} {
        error "$path: $message"
    }

    set names [lmap cell $cells {dict get $cell name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a cell is given twice"
    }
    set command "tclsh char/verilog.tcl -lib $path -out $out"
    set library_name [lindex [dict get $library names] 0]
    file mkdir $out
    foreach cell $cells {
        fileutil::writeFile -translation lf [file join $out [dict get $cell name].v] \
            [verilog::module $cell $command $library_name]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
