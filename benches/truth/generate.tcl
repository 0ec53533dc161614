# Truth-table bench: one ngspice deck from hand-written tables

package require fileutil

namespace eval truth {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable tables tests/cases/truth
    variable deck benches/truth/truth.sp
    variable rails {VGND VNB VPB VPWR}

    # Fractions of the supply that a right output must pass
    variable high 0.9
    variable low 0.1
}

proc truth::write_text {path text} {
    file mkdir [file dirname $path]
    fileutil::writeFile -translation lf $path $text
}

# Table reading
# Returns a dict of inputs, outputs and rows. Each row is {vector values line},
# where vector and values are lists of 0 and 1 in the table's column order.
# dual is 1 when the outputs are rail pairs, and precharge names the input that
# precharges them, or is empty when the inputs are rail pairs too.

proc truth::split_row {text where} {
    set sides [split $text :]
    if {[llength $sides] != 2} {
        error "$where: expected 'inputs : outputs', found '$text'"
    }
    return [lmap side $sides {regexp -all -inline {\S+} $side}]
}

# Rail pairs of one side of a dual-rail header, in order of first appearance.
# Each pair is {name true_column false_column}.
proc truth::rail_pairs {names side where} {
    set columns [dict create]
    set column 0
    foreach name $names {
        if {![regexp {^(.+)_([TF])$} $name - base rail]} {
            error "$where: $name is not a rail name (X_T or X_F) in a dual-rail table"
        }
        dict set columns $base $rail $column
        incr column
    }
    set pairs {}
    dict for {base rails} $columns {
        foreach {rail other} {T F F T} {
            if {![dict exists $rails $other]} {
                error "$where: ${base}_$rail has no partner ${base}_$other among the $side"
            }
        }
        lappend pairs [list $base [dict get $rails T] [dict get $rails F]]
    }
    return $pairs
}

# Output rails of one row: every rail low in precharge, and exactly one rail of
# every pair high in evaluation
proc truth::check_outputs {output_pairs values precharge where} {
    foreach pair $output_pairs {
        lassign $pair base true false
        if {$precharge} {
            foreach rail {T F} column [list $true $false] {
                if {[lindex $values $column]} {
                    error "$where: output ${base}_$rail is high in precharge"
                }
            }
            continue
        }
        switch -- [expr {[lindex $values $true] + [lindex $values $false]}] {
            0 { error "$where: neither ${base}_T nor ${base}_F is high in evaluation" }
            2 { error "$where: output rails ${base}_T and ${base}_F are both high" }
        }
    }
}

# A dual-rail row is either the precharge vector, with every rail low, or an
# evaluation vector, with one rail of every pair high.
proc truth::check_dual_row {input_pairs output_pairs vector values where} {
    set idle {}
    foreach pair $input_pairs {
        lassign $pair base true false
        set rails [list [lindex $vector $true] [lindex $vector $false]]
        if {$rails eq {1 1}} {
            error "$where: input rails ${base}_T and ${base}_F are both high"
        }
        if {$rails eq {0 0}} {
            lappend idle $base
        }
    }
    if {[llength $idle] && [llength $idle] < [llength $input_pairs]} {
        error "$where: vector {$vector} is partly precharged, with both rails of [join $idle {, }] low"
    }
    truth::check_outputs $output_pairs $values [expr {[llength $idle] > 0}] $where
}

# Every vector a table must list, in its column order
proc truth::single_rail_vectors {inputs} {
    set width [llength $inputs]
    set vectors {}
    for {set index 0} {$index < (1 << $width)} {incr index} {
        lappend vectors [expr {$width ? [split [format %0*b $width $index] {}] : {}}]
    }
    return $vectors
}

proc truth::dual_rail_vectors {inputs pairs} {
    set precharge [lrepeat [llength $inputs] 0]
    set vectors [list $precharge]
    set count [llength $pairs]
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector $precharge
        foreach pair $pairs bit [split [format %0*b $count $index] {}] {
            lassign $pair - true false
            lset vector $true $bit
            lset vector $false [expr {!$bit}]
        }
        lappend vectors $vector
    }
    return $vectors
}

proc truth::read_table {path} {
    variable rails
    if {![file isfile $path]} {
        error "no truth table $path"
    }
    set header {}
    set dual 0
    set precharge ""
    set rows {}
    set seen {}
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set text [string trim [regsub {#.*} $line {}]]
        if {$text eq ""} {
            continue
        }
        set where "$path:$number"

        # Directives
        if {$header eq "" && ($text eq "dual-rail" || [regexp {^precharge\s+(\S+)$} $text - name])} {
            set directive [expr {$text eq "dual-rail" ? "dual-rail" : "precharge"}]
            set given [expr {$precharge ne "" ? "precharge" : ($dual ? "dual-rail" : "")}]
            if {$given eq $directive} {
                error "$where: $directive is given twice"
            }
            if {$given ne ""} {
                error "$where: a table is either dual-rail or has a precharge input, not both"
            }
            set dual 1
            if {$directive eq "precharge"} {
                set precharge $name
            }
            continue
        }
        lassign [truth::split_row $text $where] left right

        # Header
        if {$header eq ""} {
            set header [list $left $right]
            if {![llength $right]} {
                error "$where: the header needs at least one output"
            }
            set names {}
            foreach name [concat $left $right] {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                    error "$where: '$name' is not a port name"
                }
                if {[string toupper $name] in $rails} {
                    error "$where: $name is a supply port, not a logic port"
                }
                if {[string tolower $name] in $names} {
                    error "$where: port $name is named twice"
                }
                lappend names [string tolower $name]
            }
            if {$precharge ne ""} {
                if {$precharge ni $left} {
                    error "$where: precharge input $precharge is not among the inputs"
                }
                if {[llength $left] < 2} {
                    error "$where: a precharge table needs a data input besides $precharge"
                }
                set output_pairs [truth::rail_pairs $right outputs $where]
            } elseif {$dual} {
                if {![llength $left]} {
                    error "$where: a dual-rail table needs at least one input pair"
                }
                set input_pairs [truth::rail_pairs $left inputs $where]
                set output_pairs [truth::rail_pairs $right outputs $where]
            }
            continue
        }

        # Vector row
        lassign $header inputs outputs
        if {[llength $left] != [llength $inputs] || [llength $right] != [llength $outputs]} {
            error "$where: expected [llength $inputs] inputs and [llength $outputs] outputs,\
                found [llength $left] and [llength $right]"
        }
        foreach value [concat $left $right] {
            if {$value ni {0 1}} {
                error "$where: value '$value' is neither 0 nor 1"
            }
        }
        if {$precharge ne ""} {
            truth::check_outputs $output_pairs $right [lindex $left [lsearch -exact $inputs $precharge]] $where
        } elseif {$dual} {
            truth::check_dual_row $input_pairs $output_pairs $left $right $where
        }
        if {[dict exists $seen $left]} {
            error "$where: vector {$left} is listed again, first at line [dict get $seen $left]"
        }
        dict set seen $left $number
        lappend rows [list $left $right $number]
    }
    if {$header eq ""} {
        error "$path: no header line"
    }

    # Every vector once
    lassign $header inputs outputs
    if {$dual && $precharge eq ""} {
        set vectors [truth::dual_rail_vectors $inputs $input_pairs]
    } else {
        set vectors [truth::single_rail_vectors $inputs]
    }
    foreach vector $vectors {
        if {![dict exists $seen $vector]} {
            error "$path: vector {$vector} of {$inputs} is missing"
        }
    }
    return [dict create inputs $inputs outputs $outputs rows $rows dual $dual precharge $precharge]
}

# Deck pieces
# Instances take the ports as inputs (sorted), rails, outputs (sorted), and each is
# named by its input values in that sorted order.

proc truth::instances {cell table} {
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set sorted_inputs [lsort $inputs]
    set sorted_outputs [lsort $outputs]
    set rail_nodes {0 0 vpwr vpwr}

    set vectors {}
    foreach row [dict get $table rows] {
        lassign $row vector values
        set by_name [dict create]
        foreach name $inputs value $vector {
            dict set by_name $name $value
        }
        set sorted_vector [lmap name $sorted_inputs {dict get $by_name $name}]
        dict set vectors [join $sorted_vector {}] [list $sorted_vector $values]
    }

    set lines [list "* $cell: [join $sorted_inputs] : [join $sorted_outputs]"]
    set checks {}
    foreach tag [lsort [dict keys $vectors]] {
        lassign [dict get $vectors $tag] sorted_vector values
        set expected [dict create]
        foreach name $outputs value $values {
            dict set expected $name $value
        }
        set input_nodes [lmap value $sorted_vector {expr {$value ? "vpwr" : "0"}}]
        set instance [expr {$tag eq "" ? $cell : "${cell}_$tag"}]
        set output_nodes [lmap name $sorted_outputs {string tolower "${instance}_$name"}]
        lappend lines "X$instance [join [concat $input_nodes $rail_nodes $output_nodes]] $cell"
        lappend checks [lmap name $sorted_outputs node $output_nodes {
            list $node [dict get $expected $name]
        }]
    }
    return [list $lines $checks]
}

# A vector counts as right only when every comparison comes out true, so a
# missing or NaN node voltage counts as a mismatch, never as a pass.
proc truth::counts {cell checks} {
    variable high
    variable low
    set right right_$cell
    set lines [list "let $right = 0"]
    foreach vector $checks {
        set tests {}
        foreach check $vector {
            lassign $check node value
            if {$value} {
                lappend tests "(v($node) gt ($high * v(vpwr)))"
            } else {
                lappend tests "(v($node) lt ($low * v(vpwr)))"
            }
        }
        lappend lines "let $right = $right + [join $tests { * }]"
    }
    lappend lines "let mismatches_$cell = [llength $checks] - $right" "print mismatches_$cell"
    return $lines
}

proc truth::deck {command cells tables} {
    set lines [list "* Truth-table bench, generated by: $command" "" "Vpwr vpwr 0 {vdd}"]
    set control {}
    foreach cell $cells {
        lassign [truth::instances $cell [dict get $tables $cell]] instance_lines checks
        lappend lines "" {*}$instance_lines
        lappend control {*}[truth::counts $cell $checks]
    }
    lappend lines "" ".control" "op" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# Command line

proc truth::main {arguments} {
    variable root
    variable tables
    variable deck
    set table_directory ""
    set out [file join $root $deck]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            -tables - -out {
                if {![llength $arguments]} {
                    error "$argument needs a value"
                }
                set arguments [lassign $arguments value]
                if {$argument eq "-tables"} {
                    set table_directory $value
                } else {
                    set out $value
                }
            }
            -* {
                error "unknown option $argument"
            }
            default {
                if {![regexp {^[a-z][a-z0-9_]*$} $argument]} {
                    error "'$argument' is not a cell name"
                }
                if {$argument in $cells} {
                    error "cell $argument is named twice"
                }
                lappend cells $argument
            }
        }
    }
    if {![llength $cells]} {
        error "usage: tclsh benches/truth/generate.tcl ?-tables DIR? ?-out FILE? CELL..."
    }

    set command "tclsh benches/truth/generate.tcl"
    if {$table_directory eq ""} {
        set table_directory [file join $root $tables]
    } else {
        append command " -tables $table_directory"
    }
    set read [dict create]
    foreach cell $cells {
        dict set read $cell [truth::read_table [file join $table_directory $cell.truth]]
    }

    append command " [join $cells]"
    truth::write_text $out [truth::deck $command $cells $read]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {truth::main $argv} message]} {
        puts stderr "generate: $message"
        exit 1
    }
}
