# Device-count bench: merged MOS devices of each extracted cell less 2N

package require fileutil

namespace eval count {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable models {^sky130_fd_pr__[np]fet_[a-z0-9_]+$}
    variable value {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?[a-z]*$}
}

source [file join $count::root wolay network.tcl]

# Cell descriptions
# Twice the literal occurrences over every stage: one nMOS and one pMOS each.

proc count::twice_literals {path} {
    set description [wolay::read_cell $path]
    set cell [file rootname [file tail $path]]
    if {[dict get $description name] ne $cell} {
        error "$path describes cell [dict get $description name], not $cell"
    }
    set literals 0
    foreach stage [dict get $description stages] {
        incr literals [llength [wolay::literals [dict get $stage tree]]]
    }
    return [expr {2 * $literals}]
}

# Netlist cards
# Joins continuation lines and drops comments. Each card is {line-number text}.

proc count::cards {path} {
    set cards {}
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set text [string trim [regsub {\s[$;].*$} $line {}]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $text 1 end]"
            continue
        }
        lappend cards [list $number $text]
    }
    return $cards
}

# One MOS device as its merge key {model gate length bulk {diffusion diffusion}}.
# Fingers of one folded device share the key, whichever way round their
# diffusion nets are written. SPICE folds case, so the key does too.
proc count::device {words} {
    variable models
    set names {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters]} {
            error "'$word' after the parameters"
        } else {
            lappend names [string tolower $word]
        }
    }
    set model [lindex $names end]
    set nets [lrange $names 0 end-1]
    if {![regexp $models $model]} {
        error "no sky130_fd_pr__ nfet or pfet model"
    }
    if {[llength $nets] != 4} {
        error "[llength $nets] nets before the model, not drain, gate, source and bulk"
    }

    set length ""
    foreach parameter $parameters {
        lassign [count::parameter $parameter] key value
        if {[string tolower $key] eq "l"} {
            if {![string is double -strict $value]} {
                error "l=$value is not a plain number"
            }
            set length [format %.6g $value]
        }
    }
    if {$length eq ""} {
        error "no l= parameter"
    }
    lassign $nets drain gate source bulk
    return [list $model $gate $length $bulk [lsort [list $drain $source]]]
}

proc count::parameter {word} {
    if {![regexp {^([^=]+)=([^=]+)$} $word - key value]} {
        error "parameter '$word' is not key=value"
    }
    return [list $key $value]
}

proc count::parasitic {words} {
    variable value
    if {[llength $words] < 4} {
        error "a parasitic needs two nets and a value"
    }
    if {![regexp -nocase $value [lindex $words 3]]} {
        error "'[lindex $words 3]' is not a value"
    }
    foreach word [lrange $words 4 end] {
        if {[string first = $word] < 0} {
            error "'$word' after the value"
        }
        count::parameter $word
    }
}

# Netlist reading
# Returns a dict of subcircuit name -> {keys problems}, where keys holds one merge
# key per device line. A problem outside any subcircuit leaves the whole file
# unread, and a problem inside one leaves that subcircuit unread.

proc count::read_netlist {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set circuits [dict create]
    set open ""
    foreach card [count::cards $path] {
        lassign $card number text
        set where $path:$number
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]

        # Subcircuit bounds
        switch -- $first {
            .subckt {
                if {$open ne ""} {
                    error "$where: .subckt inside subcircuit $open"
                }
                set open [string tolower [lindex $words 1]]
                if {$open eq ""} {
                    error "$where: .subckt without a name"
                }
                if {[dict exists $circuits $open]} {
                    error "$where: subcircuit $open is defined twice"
                }
                dict set circuits $open [dict create keys {} problems {}]
                continue
            }
            .ends {
                set name [string tolower [lindex $words 1]]
                if {$open eq ""} {
                    error "$where: '$text' closes no open subcircuit"
                }
                if {$name ne "" && $name ne $open} {
                    error "$where: '$text' does not close subcircuit $open"
                }
                set open ""
                continue
            }
            .end {
                if {$open ne ""} {
                    error "$where: .end inside subcircuit $open"
                }
                continue
            }
        }
        if {$open eq ""} {
            error "$where: '$text' is outside any subcircuit"
        }

        # Elements
        try {
            switch -glob -- $first {
                x* - m* {
                    set key [count::device $words]
                    dict set circuits $open keys [list {*}[dict get $circuits $open keys] $key]
                }
                c* - r* {
                    count::parasitic $words
                }
                default {
                    error "unknown line"
                }
            }
        } on error message {
            set problem "$where: $message: $text"
            dict set circuits $open problems [list {*}[dict get $circuits $open problems] $problem]
        }
    }
    if {$open ne ""} {
        error "$path: subcircuit $open has no .ends"
    }
    return $circuits
}

# Devices left once the fingers of each folded device are merged
proc count::merged {keys} {
    return [llength [lsort -unique $keys]]
}

# Figures
# Returns {figures problems}: figures is a dict of cell -> excess, and every
# cell with a problem is left out of it.

proc count::excess {description_directory netlists} {
    set problems {}

    set twice [dict create]
    set descriptions [lsort [glob -nocomplain -directory $description_directory *.tcl]]
    if {![llength $descriptions]} {
        lappend problems "no cell descriptions in $description_directory"
    }
    foreach path $descriptions {
        set cell [file rootname [file tail $path]]
        if {[catch {count::twice_literals $path} result]} {
            dict set twice $cell ""
            lappend problems "$cell: $result"
        } else {
            dict set twice $cell $result
        }
    }

    set circuits [dict create]
    foreach path $netlists {
        if {[catch {count::read_netlist $path} result]} {
            lappend problems $result
            continue
        }
        dict for {name circuit} $result {
            if {[dict exists $circuits $name]} {
                set circuit [dict create keys {} problems [list "subcircuit $name is in more than one netlist"]]
            }
            dict set circuits $name $circuit
        }
    }

    set figures [dict create]
    foreach cell [lsort -unique [concat [dict keys $twice] [dict keys $circuits]]] {
        if {![dict exists $circuits $cell]} {
            lappend problems "$cell: no readable subcircuit $cell in the netlists"
            continue
        }
        if {![dict exists $twice $cell]} {
            lappend problems "$cell: no description $cell.tcl in $description_directory"
            continue
        }
        set circuit_problems [dict get $circuits $cell problems]
        if {[llength $circuit_problems]} {
            lappend problems {*}$circuit_problems
            continue
        }
        if {[dict get $twice $cell] eq ""} {
            continue
        }
        dict set figures $cell [expr {[count::merged [dict get $circuits $cell keys]] - [dict get $twice $cell]}]
    }
    return [list $figures $problems]
}

# Command line

proc count::main {arguments} {
    variable root
    set description_directory [file join $root cells]
    set netlists {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            -cells {
                if {![llength $arguments]} {
                    error "-cells needs a folder"
                }
                set arguments [lassign $arguments description_directory]
            }
            -* {
                error "unknown option $argument"
            }
            default {
                lappend netlists $argument
            }
        }
    }

    # signoff names one netlist that holds every cell of the bench
    if {![llength $netlists]} {
        if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
            error "usage: tclsh benches/count/count.tcl ?-cells FOLDER? ?NETLIST...?\
                (without a netlist, SIGNOFF_NETLIST must be set)"
        }
        set netlists [list $::env(SIGNOFF_NETLIST)]
    }

    lassign [count::excess $description_directory $netlists] figures problems
    dict for {cell excess} $figures {
        puts "excess_$cell = $excess"
    }
    foreach problem $problems {
        puts stderr "count: $problem"
    }
    return [expr {[llength $problems] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {count::main $argv} result]} {
        puts stderr "count: $result"
        exit 1
    }
    exit $result
}
