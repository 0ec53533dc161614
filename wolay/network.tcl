# Cell descriptions, expression parser and switch networks (layout path)

namespace eval wolay {
    variable port_rails {VGND VNB VPB VPWR}

    # Pins of the template cells, which no expression gives
    variable template_pins {
        tap  {inputs {} outputs {} order {VGND VPWR}}
        fill {inputs {} outputs {} order {VGND VNB VPB VPWR}}
        conb {inputs {} outputs {HI LO} order {VGND VNB VPB VPWR HI LO} constants {HI 1 LO 0}}
    }
}

# Cell description

proc wolay::read_cell {path} {
    set reader [interp create -safe]
    set ::wolay::reading [dict create name "" stages {} template ""]
    $reader alias cell wolay::description_cell
    set channel [open $path r]
    set text [read $channel]
    close $channel
    try {
        $reader eval $text
    } finally {
        interp delete $reader
    }
    set description $::wolay::reading
    if {[dict get $description name] eq ""} {
        error "$path: no cell command"
    }
    return $description
}

proc wolay::description_cell {name body} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "cell name '$name' is not a lower-case identifier"
    }
    if {[dict get $::wolay::reading name] ne ""} {
        error "cell $name: one cell per file"
    }
    dict set ::wolay::reading name $name
    set reader [interp create -safe]
    $reader alias stage wolay::description_stage
    $reader alias template wolay::description_template
    try {
        $reader eval $body
    } finally {
        interp delete $reader
    }
    set stages [dict get $::wolay::reading stages]
    set template [dict get $::wolay::reading template]
    if {$template eq "" && [llength $stages] == 0} {
        error "cell $name: no stage and no template"
    }
    if {$template ne "" && [llength $stages] > 0} {
        error "cell $name: a template cell has no stages"
    }
    return
}

proc wolay::description_stage {output expression args} {
    set cell [dict get $::wolay::reading name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $output]} {
        error "cell $cell: stage output '$output' is not a name"
    }
    if {$output in $::wolay::port_rails} {
        error "cell $cell: stage output $output is a supply name"
    }
    set drive 1
    foreach {option value} $args {
        switch -- $option {
            -drive {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    error "cell $cell, stage $output: -drive takes a whole number from 1"
                }
                set drive $value
            }
            default {
                error "cell $cell, stage $output: unknown option '$option'"
            }
        }
    }
    if {[llength $args] % 2} {
        error "cell $cell, stage $output: option without a value"
    }
    foreach existing [dict get $::wolay::reading stages] {
        if {[dict get $existing output] eq $output} {
            error "cell $cell: stage $output is defined twice"
        }
    }
    set tree [wolay::parse $expression $cell $output]
    dict lappend ::wolay::reading stages \
        [dict create output $output expression $expression drive $drive tree $tree]
    return
}

proc wolay::description_template {kind} {
    set cell [dict get $::wolay::reading name]
    if {![dict exists $::wolay::template_pins $kind]} {
        error "cell $cell: unknown template '$kind'"
    }
    if {[dict get $::wolay::reading template] ne ""} {
        error "cell $cell: more than one template"
    }
    dict set ::wolay::reading template $kind
    return
}

# Ports
# A stage output that a later stage reads is an internal net, and every other stage
# output is a port. A name that no stage drives is an input port. Ports take the
# kit's style and start with an upper-case letter.

proc wolay::is_port {name} {
    return [string is upper [string index $name 0]]
}

proc wolay::cell_ports {description} {
    set cell [dict get $description name]
    if {[dict get $description template] ne ""} {
        return [dict get $::wolay::template_pins [dict get $description template]]
    }
    set driven {}
    set read {}
    foreach stage [dict get $description stages] {
        lappend driven [dict get $stage output]
        lappend read {*}[wolay::literals [dict get $stage tree]]
    }
    set outputs {}
    foreach output $driven {
        if {$output ni $read} {
            if {![wolay::is_port $output]} {
                error "cell $cell: output '$output' is read by no stage and is not a port name"
            }
            lappend outputs $output
        }
    }
    set inputs {}
    foreach stage [dict get $description stages] {
        foreach name [wolay::literals [dict get $stage tree]] {
            if {$name in $driven} {
                continue
            }
            if {$name in $::wolay::port_rails} {
                error "cell $cell: supply $name is used as an input"
            }
            if {![wolay::is_port $name]} {
                error "cell $cell: internal net '$name' has no driver"
            }
            lappend inputs $name
        }
    }
    set inputs [lsort -dictionary -unique $inputs]
    set outputs [lsort -dictionary $outputs]

    # SPICE folds case, so names that differ only in case would merge into one net.
    set folded {}
    foreach name [lsort -unique [concat $::wolay::port_rails $inputs $driven]] {
        set key [string tolower $name]
        if {[dict exists $folded $key]} {
            error "cell $cell: $name and [dict get $folded $key] differ only in case"
        }
        dict set folded $key $name
    }
    return [dict create inputs $inputs outputs $outputs \
        order [concat $inputs $::wolay::port_rails $outputs]]
}

# Halves
# A WDDL cell whose rails share no input is two chains of stages, each joined by
# internal nets only and ending in one output port. Returns the two chains' stages
# in the order given, or an empty string for any other cell.
# Stages must come after the stage that drives what they read. A net read by two
# stages of one chain leaves an unread output at the end of one branch, so such a
# cell has more than two outputs and is refused by their count.
proc wolay::halves {description} {
    set ports [wolay::cell_ports $description]
    if {[llength [dict get $ports outputs]] != 2} {
        return ""
    }
    set chains {}
    set producer {}
    set readers {}
    foreach stage [dict get $description stages] {
        set names [wolay::literals [dict get $stage tree]]
        set joined {}
        foreach name $names {
            if {[dict exists $producer $name]} {
                lappend joined [dict get $producer $name]
            } elseif {$name ni [dict get $ports inputs]} {
                return ""
            }
        }
        set joined [lsort -unique $joined]
        if {![llength $joined]} {
            set chain [llength $chains]
            lappend chains {}
        } elseif {[llength $joined] == 1} {
            set chain [lindex $joined 0]
        } else {
            return ""
        }
        dict set producer [dict get $stage output] $chain
        lset chains $chain [concat [lindex $chains $chain] [list $stage]]
        foreach name $names {
            if {$name in [dict get $ports inputs]} {
                dict set readers $name $chain 1
            }
        }
    }
    if {[llength $chains] != 2} {
        return ""
    }
    dict for {name chainsOf} $readers {
        if {[dict size $chainsOf] > 1} {
            return ""
        }
    }
    return $chains
}

# Expression parser
# expr := term ('+' term)*   term := factor ('*' factor)*   factor := NAME | '(' expr ')'

proc wolay::parse {text cell stage} {
    set state [dict create text $text position 0 cell $cell stage $stage]
    set tree [wolay::parse_sum state]
    wolay::skip_space state
    if {[dict get $state position] < [string length $text]} {
        wolay::parse_error state "unexpected '[string index $text [dict get $state position]]'"
    }
    return $tree
}

proc wolay::parse_error {stateName message} {
    upvar 1 $stateName state
    set column [expr {[dict get $state position] + 1}]
    error "cell [dict get $state cell], stage [dict get $state stage], column $column: $message"
}

proc wolay::skip_space {stateName} {
    upvar 1 $stateName state
    set text [dict get $state text]
    set position [dict get $state position]
    while {$position < [string length $text] && [string is space [string index $text $position]]} {
        incr position
    }
    dict set state position $position
}

proc wolay::peek {stateName} {
    upvar 1 $stateName state
    wolay::skip_space state
    return [string index [dict get $state text] [dict get $state position]]
}

# One operator level: operands joined by an operator, folded into one node
proc wolay::parse_chain {stateName operator kind operand} {
    upvar 1 $stateName state
    set children [list [$operand state]]
    while {[wolay::peek state] eq $operator} {
        dict incr state position
        lappend children [$operand state]
    }
    return [wolay::flatten $kind $children]
}

proc wolay::parse_sum {stateName} {
    upvar 1 $stateName state
    return [wolay::parse_chain state + or wolay::parse_product]
}

proc wolay::parse_product {stateName} {
    upvar 1 $stateName state
    return [wolay::parse_chain state * and wolay::parse_factor]
}

proc wolay::parse_factor {stateName} {
    upvar 1 $stateName state
    set next [wolay::peek state]
    if {$next eq "("} {
        dict incr state position
        set tree [wolay::parse_sum state]
        if {[wolay::peek state] ne ")"} {
            if {[dict get $state position] >= [string length [dict get $state text]]} {
                wolay::parse_error state "missing ')'"
            }
            wolay::parse_error state "expected ')'"
        }
        dict incr state position
        return $tree
    }
    set rest [string range [dict get $state text] [dict get $state position] end]
    if {[regexp {^[A-Za-z][A-Za-z0-9_]*} $rest name]} {
        dict incr state position [string length $name]
        return [list lit $name]
    }
    if {$next eq ""} {
        wolay::parse_error state "expected a name at the end of the expression"
    }
    wolay::parse_error state "expected a name or '(', found '$next'"
}

proc wolay::flatten {kind children} {
    if {[llength $children] == 1} {
        return [lindex $children 0]
    }
    set flat [list $kind]
    foreach child $children {
        if {[lindex $child 0] eq $kind} {
            lappend flat {*}[lrange $child 1 end]
        } else {
            lappend flat $child
        }
    }
    return $flat
}

proc wolay::literals {tree} {
    if {[lindex $tree 0] eq "lit"} {
        return [list [lindex $tree 1]]
    }
    set names {}
    foreach child [lrange $tree 1 end] {
        lappend names {*}[wolay::literals $child]
    }
    return $names
}

# Switch networks
# Devices are {dev INDEX NAME}, numbered by literal occurrence. The children of a
# series node run from the output towards the rail, in both networks.

proc wolay::pulldown {tree} {
    set counter 0
    return [wolay::pulldown_node $tree counter]
}

proc wolay::pulldown_node {tree counterName} {
    upvar 1 $counterName counter
    switch -- [lindex $tree 0] {
        lit {
            set device [list dev $counter [lindex $tree 1]]
            incr counter
            return $device
        }
        and { set kind series }
        or  { set kind parallel }
        default { error "unknown expression node '[lindex $tree 0]'" }
    }
    set node [list $kind]
    foreach child [lrange $tree 1 end] {
        lappend node [wolay::pulldown_node $child counter]
    }
    return $node
}

proc wolay::dual {network} {
    switch -- [lindex $network 0] {
        dev      { return $network }
        series   { set kind parallel }
        parallel { set kind series }
        default  { error "unknown network node '[lindex $network 0]'" }
    }
    set node [list $kind]
    foreach child [lrange $network 1 end] {
        lappend node [wolay::dual $child]
    }
    return $node
}

proc wolay::devices {network} {
    if {[lindex $network 0] eq "dev"} {
        return [list $network]
    }
    set found {}
    foreach child [lrange $network 1 end] {
        lappend found {*}[wolay::devices $child]
    }
    return $found
}

# Both networks of one stage, refused unless each literal gives exactly one device in each.
proc wolay::stage_networks {cell stage} {
    set tree [dict get $stage tree]
    set down [wolay::pulldown $tree]
    set up [wolay::dual $down]
    wolay::check_count $cell [dict get $stage output] $tree $down $up
    return [list $down $up]
}

proc wolay::check_count {cell output tree down up} {
    set literals [llength [wolay::literals $tree]]
    set downIndices [lsort -integer [lmap device [wolay::devices $down] {lindex $device 1}]]
    set upIndices [lsort -integer [lmap device [wolay::devices $up] {lindex $device 1}]]
    set expected {}
    for {set index 0} {$index < $literals} {incr index} {
        lappend expected $index
    }
    if {$downIndices ne $expected || $upIndices ne $expected} {
        error "cell $cell, stage $output: [expr {[llength $downIndices] + [llength $upIndices]}] devices for $literals literals, not [expr {2 * $literals}]"
    }
    return [expr {2 * $literals}]
}
