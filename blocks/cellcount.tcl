# Instances of each cell in a block's final netlist against its structural one

proc fail {message} {
    puts stderr "cellcount: $message"
    exit 2
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tokens of a gate-level Verilog file, comments dropped. An escaped identifier
# runs from its backslash to the next white space.
proc tokens {path text} {
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first "/*" $text] >= 0} {
        fail "$path: a comment is not closed"
    }
    regsub -all {//[^\n]*} $text "" text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bodhBODH][0-9a-fA-FxzXZ_]+|[0-9]+|[()\[\]{},;:.=#]|\S}
    return [regexp -all -inline $pattern $text]
}

# {instance cell ...} of the one module in a netlist. Every instance must be of
# a cell in the library, and any statement that is neither a declaration, an
# assign nor an instance is refused.
proc instances {path library} {
    set words [tokens $path [read_text $path]]
    set statements {}
    set statement {}
    foreach word $words {
        if {$word eq "endmodule"} {
            if {$statement ne {}} {
                fail "$path: statement before endmodule has no ';'"
            }
            lappend statements endmodule
            continue
        }
        lappend statement $word
        if {$word eq ";"} {
            lappend statements $statement
            set statement {}
        }
    }
    if {$statement ne {}} {
        fail "$path: text after the last statement: [lrange $statement 0 5]"
    }

    set modules 0
    set inside 0
    set found {}
    foreach statement $statements {
        set head [lindex $statement 0]
        if {$head eq "module"} {
            if {$inside} {
                fail "$path: module inside a module"
            }
            incr modules
            set inside 1
            continue
        }
        if {$head eq "endmodule"} {
            if {!$inside} {
                fail "$path: endmodule without a module"
            }
            set inside 0
            continue
        }
        if {!$inside} {
            fail "$path: statement outside a module: [lrange $statement 0 5]"
        }
        if {$head in {input output inout wire tri supply0 supply1 assign}} {
            continue
        }
        if {![regexp {^[A-Za-z_]} $head] || $head ni $library} {
            fail "$path: '$head' is not a cell of the library"
        }
        set name [lindex $statement 1]
        if {[lindex $statement 2] ne "(" || $name in {( ; #}} {
            fail "$path: instance of $head is garbled: [lrange $statement 0 5]"
        }
        if {[dict exists $found $name]} {
            fail "$path: instance $name is given twice"
        }
        dict set found $name $head
    }
    if {$inside} {
        fail "$path: module has no endmodule"
    }
    if {$modules != 1} {
        fail "$path: expected one module, found $modules"
    }
    if {[dict size $found] == 0} {
        fail "$path: no instances"
    }
    return $found
}

# Arguments
set library views/lef
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-library"} {
        incr index
        if {$index >= [llength $argv]} {
            fail "-library needs a folder"
        }
        set library [lindex $argv $index]
    } elseif {[string match -* $word]} {
        fail "unknown option $word"
    } else {
        lappend files $word
    }
}
if {[llength $files] != 2} {
    fail "usage: cellcount.tcl ?-library DIR? STRUCTURAL.v FINAL.v"
}
lassign $files structuralPath finalPath

# Cells of the library, one LEF each
set cells {}
foreach path [glob -nocomplain -directory $library *.lef] {
    set name [file rootname [file tail $path]]
    if {$name ne "wolay_site"} {
        lappend cells $name
    }
}
if {$cells eq {}} {
    fail "no cell LEF in $library"
}

set structural [instances $structuralPath $cells]
set final [instances $finalPath $cells]

# Counts by cell
set counts {}
foreach {side found} [list structural $structural final $final] {
    foreach cell [dict values $found] {
        dict update counts $cell entry {
            dict incr entry $side
        }
    }
}
set problems {}
puts [format "%-12s %10s %6s" cell structural final]
foreach cell [lsort [dict keys $counts]] {
    set entry [dict get $counts $cell]
    set before [expr {[dict exists $entry structural] ? [dict get $entry structural] : 0}]
    set after [expr {[dict exists $entry final] ? [dict get $entry final] : 0}]
    puts [format "%-12s %10d %6d" $cell $before $after]
    if {$before != $after} {
        lappend problems "$cell: $before in the structural netlist, $after in the final one"
    }
}

# Instances by name
# Equal counts could still hide a removed cell and an added one of the same kind.
dict for {name cell} $structural {
    if {![dict exists $final $name]} {
        lappend problems "instance $name ($cell) is missing from the final netlist"
    } elseif {[dict get $final $name] ne $cell} {
        lappend problems "instance $name is [dict get $final $name] in the final netlist, $cell in the structural one"
    }
}
dict for {name cell} $final {
    if {![dict exists $structural $name]} {
        lappend problems "instance $name ($cell) was added by the flow"
    }
}

foreach problem $problems {
    puts "cellcount: $problem"
}
if {$problems ne {}} {
    exit 1
}
puts "cellcount: [dict size $final] instances, every one as in the structural netlist"
