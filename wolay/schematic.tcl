# Schematic netlists from cell descriptions, read apart from the layout path

namespace eval schematic {
    variable rails {VGND VNB VPB VPWR}
    variable model [dict create \
        n sky130_fd_pr__nfet_01v8_lvt \
        p sky130_fd_pr__pfet_01v8]
    variable body [dict create n VNB p VPB]
    variable supply [dict create n VGND p VPWR]
    variable channel_length 0.15
    # Template cells: ports, and devices as {type drain gate source widths}, the
    # width a multiple of Wref. conb_1's diode-connected nMOS holds the pMOS gate
    # low, the pMOS drives HI, and HI holds on the nMOS that drives LO.
    variable templates {
        tap  {ports {VGND VPWR} devices {}}
        fill {ports {VGND VNB VPB VPWR} devices {}}
        conb {ports {VGND VNB VPB VPWR HI LO} devices {
            {n hold hold VGND 1}
            {p HI hold VPWR 1}
            {n LO HI VGND 1}
        }}
    }
    variable description {}
}

# Expression tokens
# Each token is {kind text column}, columns 1-based, closed by an end token.

proc schematic::tokens {text} {
    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        set column [expr {$index + 1}]
        if {[string is space $char]} {
            incr index
        } elseif {$char in {+ * ( )}} {
            lappend tokens [list $char $char $column]
            incr index
        } elseif {[regexp -start $index {\A[A-Za-z][A-Za-z0-9_]*} $text name]} {
            lappend tokens [list name $name $column]
            incr index [string length $name]
        } else {
            lappend tokens [list bad $char $column]
            incr index
        }
    }
    lappend tokens [list end {} [expr {$length + 1}]]
    return $tokens
}

# Expression parser
# A shunting-yard pass gives postfix, which is folded into a tree. A leaf is a bare
# name and a node is {* child...} or {+ child...}, with nested nodes of one kind
# merged into their parent.

proc schematic::parse {text cell stage} {
    set precedence {+ 1 * 2}
    set postfix {}
    set pending {}
    set want_operand 1

    foreach token [schematic::tokens $text] {
        lassign $token kind value column
        set where "cell $cell, stage $stage, column $column"
        if {$want_operand} {
            switch -- $kind {
                name {
                    lappend postfix $value
                    set want_operand 0
                }
                ( {
                    lappend pending (
                }
                end {
                    error "$where: expected a name at the end of the expression"
                }
                default {
                    error "$where: expected a name or '(', found '$value'"
                }
            }
            continue
        }
        switch -- $kind {
            + - * {
                while {[llength $pending] && [lindex $pending end] ne "("
                        && [dict get $precedence [lindex $pending end]] >= [dict get $precedence $kind]} {
                    lappend postfix [lindex $pending end]
                    set pending [lrange $pending 0 end-1]
                }
                lappend pending $kind
                set want_operand 1
            }
            ) {
                while {[lindex $pending end] ne "("} {
                    if {![llength $pending]} {
                        error "$where: unexpected ')'"
                    }
                    lappend postfix [lindex $pending end]
                    set pending [lrange $pending 0 end-1]
                }
                set pending [lrange $pending 0 end-1]
            }
            end {
                foreach operator [lreverse $pending] {
                    if {$operator eq "("} {
                        error "$where: missing ')'"
                    }
                    lappend postfix $operator
                }
            }
            default {
                error "$where: unexpected '$value'"
            }
        }
    }

    set operands {}
    foreach item $postfix {
        if {$item ni {+ *}} {
            lappend operands $item
            continue
        }
        set node [list $item]
        foreach operand [lrange $operands end-1 end] {
            if {[llength $operand] > 1 && [lindex $operand 0] eq $item} {
                lappend node {*}[lrange $operand 1 end]
            } else {
                lappend node $operand
            }
        }
        set operands [lreplace $operands end-1 end $node]
    }
    return [lindex $operands 0]
}

proc schematic::leaves {tree} {
    if {[llength $tree] == 1} {
        return [list $tree]
    }
    return [concat {*}[lmap child [lrange $tree 1 end] {schematic::leaves $child}]]
}

# Switch networks
# The pull-down reads AND as series and OR as parallel. The pull-up swaps the two
# and keeps every leaf in place, so the k-th leaf of either network is the k-th
# literal of the expression.

proc schematic::pulldown {tree} {
    if {[llength $tree] == 1} {
        return $tree
    }
    set kind [dict get {* series + parallel} [lindex $tree 0]]
    return [list $kind {*}[lmap child [lrange $tree 1 end] {schematic::pulldown $child}]]
}

proc schematic::dual {network} {
    if {[llength $network] == 1} {
        return $network
    }
    set kind [dict get {series parallel parallel series} [lindex $network 0]]
    return [list $kind {*}[lmap child [lrange $network 1 end] {schematic::dual $child}]]
}

# Switch edges {gate upper lower} from the output (upper) towards the rail (lower).
# The children of a series node are chained in the order written, through inner
# nets PREFIX1, PREFIX2 and so on.
proc schematic::wire {network upper lower prefix} {
    set counter 0
    return [schematic::wire_node $network $upper $lower $prefix counter]
}

proc schematic::wire_node {network upper lower prefix counterName} {
    upvar 1 $counterName counter
    if {[llength $network] == 1} {
        return [list [list $network $upper $lower]]
    }
    set children [lrange $network 1 end]
    set found {}
    if {[lindex $network 0] eq "parallel"} {
        foreach child $children {
            lappend found {*}[schematic::wire_node $child $upper $lower $prefix counter]
        }
        return $found
    }
    foreach child [lrange $children 0 end-1] {
        set inner $prefix[incr counter]
        lappend found {*}[schematic::wire_node $child $upper $inner $prefix counter]
        set upper $inner
    }
    lappend found {*}[schematic::wire_node [lindex $children end] $upper $lower $prefix counter]
    return $found
}

# Series rule
# N for a switch is the longest output-to-rail path through it, counted in switches
# over the net graph: the longest run from the output down to its upper net, itself,
# and the longest run from its lower net down to the rail.

proc schematic::stack_depths {edges output rail} {
    set above [dict create $output 0]
    set below [dict create $rail 0]
    set settled 0
    for {set pass 0} {$pass <= [llength $edges] && !$settled} {incr pass} {
        set settled 1
        foreach edge $edges {
            lassign $edge - upper lower
            if {[dict exists $above $upper]} {
                set reach [expr {[dict get $above $upper] + 1}]
                if {![dict exists $above $lower] || [dict get $above $lower] < $reach} {
                    dict set above $lower $reach
                    set settled 0
                }
            }
            if {[dict exists $below $lower]} {
                set reach [expr {[dict get $below $lower] + 1}]
                if {![dict exists $below $upper] || [dict get $below $upper] < $reach} {
                    dict set below $upper $reach
                    set settled 0
                }
            }
        }
    }
    if {!$settled} {
        error "switch network from $output to $rail has a loop"
    }
    return [lmap edge $edges {
        lassign $edge - upper lower
        expr {[dict get $above $upper] + 1 + [dict get $below $lower]}
    }]
}

proc schematic::width {drive depth wref} {
    return [format %.3f [expr {round($drive * $depth * $wref * 200) / 200.0}]]
}

# Cell description

proc schematic::read_description {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [schematic::describe $text]
}

proc schematic::describe {text} {
    variable description
    set description [dict create cell {} template {} stages {}]
    set reader [interp create -safe]
    $reader alias cell schematic::define_cell $reader
    try {
        $reader eval $text
    } finally {
        interp delete $reader
    }
    if {[dict get $description cell] eq ""} {
        error "no cell command"
    }
    return $description
}

proc schematic::define_cell {reader name body} {
    variable description
    if {[dict get $description cell] ne ""} {
        error "cell $name: a file describes one cell only"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "cell name '$name' must be lower case letters, digits and underscores"
    }
    dict set description cell $name

    # Stage and template exist only inside the cell body
    $reader alias stage schematic::define_stage
    $reader alias template schematic::define_template
    try {
        $reader eval $body
    } finally {
        $reader alias stage {}
        $reader alias template {}
    }

    set stages [dict get $description stages]
    set template [dict get $description template]
    if {$template eq "" && ![dict size $stages]} {
        error "cell $name: no stage"
    }
    if {$template ne "" && [dict size $stages]} {
        error "cell $name: template $template takes no stage"
    }
    schematic::ports $description
    return
}

proc schematic::define_stage {output expression args} {
    variable description
    variable rails
    set cell [dict get $description cell]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $output]} {
        error "cell $cell: stage output '$output' is not a name"
    }
    if {[dict exists $description stages $output]} {
        error "cell $cell: stage $output is defined twice"
    }

    set drive 1
    if {[llength $args] % 2} {
        error "cell $cell, stage $output: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        if {$option ne "-drive"} {
            error "cell $cell, stage $output: unknown option '$option'"
        }
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "cell $cell, stage $output: drive '$value' is not a whole number from 1"
        }
        set drive $value
    }

    set tree [schematic::parse $expression $cell $output]
    foreach name [concat $output [schematic::leaves $tree]] {
        if {$name in $rails} {
            error "cell $cell, stage $output: '$name' is a supply name"
        }
    }
    dict set description stages $output [dict create tree $tree drive $drive]
    return
}

proc schematic::define_template {kind} {
    variable description
    variable templates
    set cell [dict get $description cell]
    if {![dict exists $templates $kind]} {
        error "cell $cell: unknown template '$kind'"
    }
    if {[dict get $description template] ne ""} {
        error "cell $cell: more than one template"
    }
    dict set description template $kind
    return
}

# Ports
# Upper-case names are ports. A lower-case name must be some stage's output.

proc schematic::ports {description} {
    variable rails
    set cell [dict get $description cell]
    variable templates
    if {[dict get $description template] ne ""} {
        return [dict get $templates [dict get $description template] ports]
    }

    # An output that another stage reads is an internal net
    set driven [dict keys [dict get $description stages]]
    set read {}
    dict for {output stage} [dict get $description stages] {
        lappend read {*}[schematic::leaves [dict get $stage tree]]
    }
    set inputs {}
    dict for {output stage} [dict get $description stages] {
        foreach name [schematic::leaves [dict get $stage tree]] {
            if {$name in $driven || $name in $inputs} {
                continue
            }
            if {![string match {[A-Z]*} $name]} {
                error "cell $cell: internal net '$name' has no driver"
            }
            lappend inputs $name
        }
    }
    # SPICE folds case, so two such names would be one net
    set seen {}
    foreach name [concat $rails $inputs $driven] {
        set key [string tolower $name]
        if {[dict exists $seen $key]} {
            error "cell $cell: names '[dict get $seen $key]' and '$name' differ only in case"
        }
        dict set seen $key $name
    }

    set outputs {}
    foreach name $driven {
        if {$name in $read} {
            continue
        }
        if {![string match {[A-Z]*} $name]} {
            error "cell $cell: output '$name' is read by no stage and is not a port name"
        }
        lappend outputs $name
    }
    return [concat [lsort -dictionary $inputs] $rails [lsort -dictionary $outputs]]
}

# Netlist

proc schematic::netlist {description source wref} {
    variable model
    variable body
    variable supply
    variable channel_length
    set cell [dict get $description cell]
    set lines [list "* $cell, written by wolay/schematic.tcl from $source"]
    lappend lines ".subckt $cell [schematic::ports $description]"

    set devices [dict create n 0 p 0]
    variable templates
    if {[dict get $description template] ne ""} {
        foreach device [dict get $templates [dict get $description template] devices] {
            lassign $device type drain gate source multiple
            set name XM[string toupper $type][dict get $devices $type]
            dict incr devices $type
            set w [schematic::width 1 $multiple [dict get $wref $type]]
            lappend lines "$name $drain $gate $source [dict get $body $type] [dict get $model $type] w=$w l=$channel_length"
        }
    }
    dict for {output stage} [dict get $description stages] {
        set network [schematic::pulldown [dict get $stage tree]]
        foreach type {n p} {
            set rail [dict get $supply $type]
            set edges [schematic::wire $network $output $rail _${output}_$type]
            foreach edge $edges depth [schematic::stack_depths $edges $output $rail] {
                lassign $edge gate upper lower
                set name XM[string toupper $type][dict get $devices $type]
                dict incr devices $type
                set w [schematic::width [dict get $stage drive] $depth [dict get $wref $type]]
                lappend lines "$name $upper $gate $lower [dict get $body $type] [dict get $model $type] w=$w l=$channel_length"
            }
            set network [schematic::dual $network]
        }
    }

    lappend lines .ends
    return [join $lines \n]\n
}

# Reference widths

proc schematic::is_width {value} {
    return [expr {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value] && $value > 0}]
}

proc schematic::reference_widths {path given} {
    if {[dict exists $given n] && [dict exists $given p]} {
        return $given
    }
    if {![file isfile $path]} {
        error "reference width file $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # The generated file is plain Tcl, so it is run in a safe interpreter of its own
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            error "$path: $message"
        }
        set widths {}
        foreach type {n p} {
            if {[dict exists $given $type]} {
                dict set widths $type [dict get $given $type]
            } elseif {[$reader eval [list info exists wref_$type]]} {
                dict set widths $type [$reader eval [list set wref_$type]]
            } else {
                error "$path does not set wref_$type"
            }
        }
    } finally {
        interp delete $reader
    }
    dict for {type value} $widths {
        if {![schematic::is_width $value]} {
            error "wref_$type '$value' in $path is not a positive width in um"
        }
    }
    return $widths
}

# Command line

proc schematic::main {arguments} {
    set wref_file wolay/wref.tcl
    set out build/schematic
    set given {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -wref   { set wref_file $value }
            -out    { set out $value }
            -wref_n - -wref_p {
                if {![schematic::is_width $value]} {
                    error "[string range $option 1 end] '$value' is not a positive width in um"
                }
                dict set given [string index $option end] $value
            }
            default {
                error "unknown option $option"
            }
        }
    }
    if {![llength $arguments]} {
        error "usage: tclsh wolay/schematic.tcl ?-wref FILE? ?-wref_n W? ?-wref_p W? ?-out DIR? CELLFILE..."
    }
    set wref [schematic::reference_widths $wref_file $given]

    # Every file is read before any is written, so a bad one leaves no partial set
    set written {}
    foreach path $arguments {
        if {![file isfile $path]} {
            error "cell file $path not found"
        }
        try {
            set description [schematic::read_description $path]
        } on error message {
            error "$path: $message"
        }
        set cell [dict get $description cell]
        if {[dict exists $written $cell]} {
            error "$path: cell $cell is also described in [dict get $written $cell source]"
        }
        dict set written $cell [dict create source $path \
            text [schematic::netlist $description $path $wref]]
    }

    file mkdir $out
    dict for {cell entry} $written {
        set channel [open [file join $out $cell.spice] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel [dict get $entry text]
        close $channel
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {schematic::main $::argv} message]} {
        puts stderr "schematic: $message"
        exit 1
    }
}
