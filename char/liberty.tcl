# Liberty writer: one library per corner from the characteriser's result

package require fileutil

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable senses {positive_unate negative_unate non_unate}
}

source [file join $liberty::root char function.tcl]
source [file join $liberty::root wolay network.tcl]
source [file join $liberty::root wolay templates.tcl]

# Values

proc liberty::number {value what {least ""}} {
    variable decimal
    if {![regexp $decimal $value] || abs($value) == Inf} {
        error "$what is not a number: '$value'"
    }
    if {$least eq "positive" && $value <= 0} {
        error "$what must be above 0, found $value"
    }
    if {$least eq "zero" && $value < 0} {
        error "$what must not be negative, found $value"
    }
    return [expr {double($value)}]
}

proc liberty::axis {values what} {
    if {[catch {llength $values} count] || $count < 2} {
        error "$what must list at least two values"
    }
    set previous ""
    foreach value $values {
        liberty::number $value "$what value" positive
        if {$previous ne "" && $value <= $previous} {
            error "$what must rise, found $previous then $value"
        }
        set previous $value
    }
    return $values
}

proc liberty::table {rows width height what {least ""}} {
    if {[catch {llength $rows} count] || $count != $height} {
        error "$what must have $height rows"
    }
    set index 0
    foreach row $rows {
        incr index
        if {[catch {llength $row} count] || $count != $width} {
            error "$what row $index must have $width values"
        }
        foreach value $row {
            liberty::number $value "$what row $index value" $least
        }
    }
    return $rows
}

# Every wanted key must be there, an optional one may be, and no other is allowed.
proc liberty::keys {value wanted what {optional {}}} {
    if {[catch {dict size $value}]} {
        error "$what is not a dict"
    }
    foreach key $wanted {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni $wanted && $key ni $optional} {
            error "$what has an unknown key '$key'"
        }
    }
}

# Names and corner

proc liberty::pin_name {name what} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$what '$name' is not a pin name"
    }
    if {$name in $::wolay::port_rails} {
        error "$what $name is a supply"
    }
    return $name
}

# The name states process, temperature and supply (tt_025C_1v80, ss_n40C_1v60),
# and must agree with the values given beside it.
proc liberty::check_corner {result} {
    set corner [dict get $result corner]
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $corner - process minus degrees whole fraction]} {
        error "corner '$corner' is not named like tt_025C_1v80"
    }
    set vdd [liberty::number [dict get $result vdd] vdd positive]
    set temp [liberty::number [dict get $result temp] temp]
    if {$process ne [dict get $result process]} {
        error "corner $corner has process [dict get $result process]"
    }
    set named [expr {($minus eq "n" ? -1 : 1) * [scan $degrees %d]}]
    if {$temp != $named} {
        error "corner $corner has temp $temp"
    }
    if {abs($vdd - double("$whole.$fraction")) > 1e-9} {
        error "corner $corner has vdd $vdd"
    }
}

# Result reading

proc liberty::read_result {path} {
    variable tables
    variable senses
    if {![file isfile $path]} {
        error "no result file $path"
    }
    set result [fileutil::cat $path]
    liberty::keys $result {corner process vdd temp options slews loads cells} "the result" {generated steps scales}
    liberty::check_corner $result
    set slews [liberty::axis [dict get $result slews] slews]
    set loads [liberty::axis [dict get $result loads] loads]
    set cells [dict get $result cells]
    if {[catch {dict size $cells} count] || $count == 0} {
        error "cells must be a dict of at least one cell"
    }

    dict for {name cell} $cells {
        set what "cell $name"
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "cell name '$name' is not a lower-case identifier"
        }
        liberty::keys $cell {area inputs outputs functions capacitance leakage loads arcs} $what
        liberty::number [dict get $cell area] "$what area" positive

        # Pins
        set inputs [dict get $cell inputs]
        set outputs [dict get $cell outputs]
        foreach pin [concat $inputs $outputs] {
            liberty::pin_name $pin "$what pin"
        }
        if {[llength [lsort -unique [concat $inputs $outputs]]] != [llength $inputs] + [llength $outputs]} {
            error "$what names a pin twice"
        }
        liberty::keys [dict get $cell functions] $outputs "$what functions"
        dict for {output text} [dict get $cell functions] {
            set tree [function::parse $text]
            foreach used [function::names $tree] {
                if {$used ni $inputs} {
                    error "$what: the function of $output uses $used, which is no input"
                }
            }
        }
        liberty::keys [dict get $cell capacitance] $inputs "$what capacitance"
        dict for {pin edges} [dict get $cell capacitance] {
            liberty::keys $edges {rise fall} "$what capacitance of $pin"
            foreach edge {rise fall} {
                liberty::number [dict get $edges $edge] "$what $edge capacitance of $pin" positive
            }
        }

        # Leakage, one state per input vector
        set vectors {}
        foreach state [dict get $cell leakage] {
            if {[catch {llength $state} count] || $count != 2} {
                error "$what: leakage state '$state' is not {when value}"
            }
            lassign $state when value
            liberty::number $value "$what leakage at '$when'" zero
            set vector [liberty::vector $when $inputs "$what leakage"]
            if {$vector in $vectors} {
                error "$what: leakage state '$when' is given twice"
            }
            lappend vectors $vector
        }
        if {[llength $vectors] != (1 << [llength $inputs])} {
            error "$what: [llength $vectors] leakage states for [llength $inputs] inputs, expected [expr {1 << [llength $inputs]}]"
        }

        # Arcs
        # A cell without arcs (tap_1, fill_1, a tie cell) may leave its loads empty.
        set cell_loads [dict get $cell loads]
        if {![llength $outputs] && [llength [dict get $cell arcs]]} {
            error "$what has no output, so it takes no arcs"
        }
        if {[llength $cell_loads] || [llength [dict get $cell arcs]]} {
            liberty::axis $cell_loads "$what loads"
            if {[llength $cell_loads] != [llength $loads]} {
                error "$what has [llength $cell_loads] loads, and the library [llength $loads]"
            }
        }
        set pairs {}
        set given {}
        foreach arc [dict get $cell arcs] {
            liberty::keys $arc [list output related sense {*}$tables] "$what arc" {when}
            set output [dict get $arc output]
            set related [dict get $arc related]
            set arc_what "$what arc $related to $output"
            if {$output ni $outputs} {
                error "$arc_what: $output is no output"
            }
            if {$related ni $inputs} {
                error "$arc_what: $related is no input"
            }
            if {[dict get $arc sense] ni $senses} {
                error "$arc_what: sense '[dict get $arc sense]' is none of [join $senses {, }]"
            }

            # An arc with a `when` names every other input, as the leakage states do
            set when ""
            if {[dict exists $arc when]} {
                set when [dict get $arc when]
                set others [lsearch -all -inline -exact -not $inputs $related]
                if {![llength $others]} {
                    error "$arc_what: a when needs another input"
                }
                liberty::vector $when $others $arc_what
                append arc_what " when $when"
            }
            set key [list $output $related]
            if {[dict exists $given $key] && ($when eq "" || "" in [dict get $given $key] || $when in [dict get $given $key])} {
                error "$arc_what is given twice"
            }
            dict lappend given $key $when
            lappend pairs $key
            foreach kind $tables {
                set least [expr {[string match *transition $kind] ? "positive" : ""}]
                liberty::table [dict get $arc $kind] [llength $cell_loads] [llength $slews] "$arc_what $kind" $least
            }
        }
        dict for {output text} [dict get $cell functions] {
            foreach used [function::names [function::parse $text]] {
                if {[list $output $used] ni $pairs} {
                    error "$what: no arc from $used to $output"
                }
            }
        }
    }
    return $result
}

# A `when` string names every input once, in input order, each bare or after !
proc liberty::vector {when inputs what} {
    if {$when eq ""} {
        set terms {}
    } else {
        set terms [split $when &]
    }
    if {[llength $terms] != [llength $inputs]} {
        error "$what: '$when' does not name each of [join $inputs {, }] in order"
    }
    set vector ""
    foreach term $terms input $inputs {
        if {$term eq $input} {
            append vector 1
        } elseif {$term eq "!$input"} {
            append vector 0
        } else {
            error "$what: '$when' does not name each of [join $inputs {, }] in order"
        }
    }
    return $vector
}

# Cell descriptions
# Each cell's supply pins are its own rails, so tap_1 has VPWR and VGND only.
# Its signal pins must be those that the result gives. Returns {rails template}.

proc liberty::describe {directory name cell} {
    set path [file join $directory $name.tcl]
    if {![file isfile $path]} {
        error "no cell description $path"
    }
    if {[catch {wolay::read_cell $path} description]} {
        error "$path: $description"
    }
    set ports [wolay::layout_ports $description]
    set signals {}
    foreach port $ports {
        if {$port ni $::wolay::port_rails} {
            lappend signals $port
        }
    }
    set given [concat [dict get $cell inputs] [dict get $cell outputs]]
    if {[lsort $signals] ne [lsort $given]} {
        error "cell $name has pins [join $given {, }] in the result and [join $signals {, }] in $path"
    }
    set rails {}
    foreach rail {VPWR VGND VPB VNB} {
        if {$rail in $ports} {
            lappend rails $rail
        }
    }
    return [list $rails [dict get $description template]]
}

# Printing

proc liberty::figure {value} {
    set text [format %.10f $value]
    if {[regexp {^-0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc liberty::quoted_list {values} {
    return "\"[join [lmap value $values {liberty::figure $value}] {, }]\""
}

proc liberty::emit {linesName depth text} {
    upvar 1 $linesName lines
    lappend lines "[string repeat {    } $depth]$text"
}

proc liberty::lookup {linesName depth kind template slews loads rows} {
    upvar 1 $linesName lines
    liberty::emit lines $depth "$kind (\"$template\") \{"
    liberty::emit lines [expr {$depth + 1}] "index_1 ([liberty::quoted_list $slews]);"
    liberty::emit lines [expr {$depth + 1}] "index_2 ([liberty::quoted_list $loads]);"
    set quoted [lmap row $rows {liberty::quoted_list $row}]
    set last [expr {[llength $quoted] - 1}]
    set index 0
    foreach row $quoted {
        set lead [expr {$index == 0 ? "values (" : "        "}]
        set tail [expr {$index == $last ? ");" : ", \\"}]
        liberty::emit lines [expr {$depth + 1}] "$lead$row$tail"
        incr index
    }
    liberty::emit lines $depth "\}"
}

proc liberty::header {linesName result name} {
    upvar 1 $linesName lines
    set corner [dict get $result corner]
    set vdd [liberty::figure [dict get $result vdd]]
    set temp [liberty::figure [dict get $result temp]]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set size "[llength $slews]x[llength $loads]"

    liberty::emit lines 0 "library (\"$name\") \{"
    foreach line [list \
            "technology (\"cmos\");" \
            "delay_model : \"table_lookup\";" \
            "bus_naming_style : \"%s\[%d\]\";" \
            "" \
            "time_unit : \"1ns\";" \
            "voltage_unit : \"1V\";" \
            "current_unit : \"1mA\";" \
            "leakage_power_unit : \"1nW\";" \
            "pulling_resistance_unit : \"1kohm\";" \
            "capacitive_load_unit (1, \"pf\");" \
            "" \
            "input_threshold_pct_rise : 50.0;" \
            "input_threshold_pct_fall : 50.0;" \
            "output_threshold_pct_rise : 50.0;" \
            "output_threshold_pct_fall : 50.0;" \
            "slew_lower_threshold_pct_rise : 20.0;" \
            "slew_lower_threshold_pct_fall : 20.0;" \
            "slew_upper_threshold_pct_rise : 80.0;" \
            "slew_upper_threshold_pct_fall : 80.0;" \
            "slew_derate_from_library : 1.0;" \
            "" \
            "nom_process : 1.0;" \
            "nom_voltage : $vdd;" \
            "nom_temperature : $temp;" \
            "operating_conditions (\"$corner\") \{" \
            "    process : 1.0;" \
            "    voltage : $vdd;" \
            "    temperature : $temp;" \
            "    tree_type : \"balanced_tree\";" \
            "\}" \
            "default_operating_conditions : \"$corner\";" \
            "" \
            "default_cell_leakage_power : 0.0;" \
            "default_leakage_power_density : 0.0;" \
            "default_fanout_load : 1.0;" \
            "default_input_pin_cap : 0.0;" \
            "default_inout_pin_cap : 0.0;" \
            "default_output_pin_cap : 0.0;" \
            "default_max_transition : [liberty::figure [lindex $slews end]];" \
            "" \
            "voltage_map (\"VPWR\", $vdd);" \
            "voltage_map (\"VGND\", 0.0);" \
            "voltage_map (\"VPB\", $vdd);" \
            "voltage_map (\"VNB\", 0.0);" \
            "" \
            "lu_table_template (\"delay_$size\") \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([liberty::quoted_list $slews]);" \
            "    index_2 ([liberty::quoted_list $loads]);" \
            "\}" \
            "power_lut_template (\"power_$size\") \{" \
            "    variable_1 : input_transition_time;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([liberty::quoted_list $slews]);" \
            "    index_2 ([liberty::quoted_list $loads]);" \
            "\}"] {
        if {$line eq ""} {
            lappend lines ""
        } else {
            liberty::emit lines 1 $line
        }
    }
}

proc liberty::pg_pins {linesName rails} {
    upvar 1 $linesName lines
    set kinds {VPWR {primary_power VPB} VGND {primary_ground VNB} VPB {nwell ""} VNB {pwell ""}}
    foreach rail $rails {
        lassign [dict get $kinds $rail] type bias
        liberty::emit lines 2 "pg_pin (\"$rail\") \{"
        liberty::emit lines 3 "pg_type : $type;"
        liberty::emit lines 3 "voltage_name : \"$rail\";"
        if {$bias eq ""} {
            liberty::emit lines 3 "physical_connection : device_layer;"
        } elseif {$bias in $rails} {
            liberty::emit lines 3 "related_bias_pin : \"$bias\";"
        }
        liberty::emit lines 2 "\}"
    }
}

# Tap and fill cells carry no logic pins. They get dont_touch, dont_use and
# Liberty's is_tap_cell or is_filler_cell. OpenSTA and Yosys read all four
# without a warning, and of them OpenSTA acts on dont_use only.
proc liberty::cell {linesName result name cell described} {
    upvar 1 $linesName lines
    lassign $described rails template
    set slews [dict get $result slews]
    set loads [dict get $cell loads]
    set size "[llength $slews]x[llength [dict get $result loads]]"
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set power [expr {"VPWR" in $rails ? "VPWR" : ""}]
    set ground [expr {"VGND" in $rails ? "VGND" : ""}]

    lappend lines ""
    liberty::emit lines 1 "cell (\"$name\") \{"
    liberty::emit lines 2 "area : [liberty::figure [dict get $cell area]];"
    if {$template in {tap fill}} {
        liberty::emit lines 2 "dont_touch : true;"
        liberty::emit lines 2 "dont_use : true;"
        liberty::emit lines 2 "[dict get {tap is_tap_cell fill is_filler_cell} $template] : true;"
    }

    # Leakage
    set states [dict get $cell leakage]
    set total 0.0
    foreach state $states {
        set total [expr {$total + [lindex $state 1]}]
    }
    liberty::emit lines 2 "cell_leakage_power : [liberty::figure [expr {$total / [llength $states]}]];"
    foreach state $states {
        lassign $state when value
        liberty::emit lines 2 "leakage_power () \{"
        if {$when ne ""} {
            liberty::emit lines 3 "when : \"$when\";"
        }
        liberty::emit lines 3 "value : [liberty::figure $value];"
        liberty::emit lines 2 "\}"
    }

    liberty::pg_pins lines $rails

    # Inputs
    foreach pin $inputs {
        set rise [dict get $cell capacitance $pin rise]
        set fall [dict get $cell capacitance $pin fall]
        liberty::emit lines 2 "pin (\"$pin\") \{"
        liberty::emit lines 3 "direction : input;"
        liberty::emit lines 3 "capacitance : [liberty::figure [expr {($rise + $fall) / 2.0}]];"
        liberty::emit lines 3 "rise_capacitance : [liberty::figure $rise];"
        liberty::emit lines 3 "fall_capacitance : [liberty::figure $fall];"
        liberty::emit lines 3 "related_power_pin : \"$power\";"
        liberty::emit lines 3 "related_ground_pin : \"$ground\";"
        liberty::emit lines 2 "\}"
    }

    # Outputs, with arcs in input order
    foreach pin $outputs {
        set tree [function::parse [dict get $cell functions $pin]]
        liberty::emit lines 2 "pin (\"$pin\") \{"
        liberty::emit lines 3 "direction : output;"
        liberty::emit lines 3 "function : \"[function::print $tree liberty]\";"
        if {[llength $loads]} {
            liberty::emit lines 3 "max_capacitance : [liberty::figure [lindex $loads end]];"
        }
        liberty::emit lines 3 "related_power_pin : \"$power\";"
        liberty::emit lines 3 "related_ground_pin : \"$ground\";"
        foreach related $inputs {
            foreach arc [dict get $cell arcs] {
                if {[dict get $arc output] ne $pin || [dict get $arc related] ne $related} {
                    continue
                }
                set when ""
                if {[dict exists $arc when]} {
                    set when "when : \"[dict get $arc when]\";"
                }
                liberty::emit lines 3 "timing () \{"
                liberty::emit lines 4 "related_pin : \"$related\";"
                if {$when ne ""} {
                    liberty::emit lines 4 $when
                }
                liberty::emit lines 4 "timing_sense : [dict get $arc sense];"
                liberty::emit lines 4 "timing_type : combinational;"
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    liberty::lookup lines 4 $kind delay_$size $slews $loads [dict get $arc $kind]
                }
                liberty::emit lines 3 "\}"
                liberty::emit lines 3 "internal_power () \{"
                liberty::emit lines 4 "related_pin : \"$related\";"
                if {$when ne ""} {
                    liberty::emit lines 4 $when
                }
                foreach kind {rise_power fall_power} {
                    liberty::lookup lines 4 $kind power_$size $slews $loads [dict get $arc $kind]
                }
                liberty::emit lines 3 "\}"
            }
        }
        liberty::emit lines 2 "\}"
    }
    liberty::emit lines 1 "\}"
}

proc liberty::library {result command cells_directory} {
    set name wolay__[dict get $result corner]
    set cells [dict get $result cells]
    set described {}
    foreach cell [dict keys $cells] {
        dict set described $cell [liberty::describe $cells_directory $cell [dict get $cells $cell]]
    }

    set lines [list "/* Generated by: $command */"]
    liberty::header lines $result $name
    foreach cell [lsort [dict keys $cells]] {
        liberty::cell lines $result $cell [dict get $cells $cell] [dict get $described $cell]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Command line

proc liberty::main {arguments} {
    variable root
    set options [dict create -result "" -out "" -cells [file join $root cells]]
    set given [dict create -cells ""]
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
        dict set given $option $value
    }
    if {[dict get $options -result] eq "" || [dict get $options -out] eq ""} {
        error "usage: tclsh char/liberty.tcl -result build/char/CORNER/result.tcl -out build/lib/wolay__CORNER.lib ?-cells DIRECTORY?"
    }

    set path [dict get $options -result]
    if {[catch {liberty::read_result $path} result]} {
        error "$path: $result"
    }
    set command "tclsh char/liberty.tcl -result $path -out [dict get $options -out]"
    if {[dict get $given -cells] ne ""} {
        append command " -cells [dict get $given -cells]"
    }
    if {[catch {liberty::library $result $command [dict get $options -cells]} text]} {
        error "$path: $text"
    }

    set out [dict get $options -out]
    file mkdir [file dirname $out]
    fileutil::writeFile -translation lf $out $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
