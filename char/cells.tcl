# Characteriser: cells, functions, arcs and leakage vectors

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $char::root wolay network.tcl]
source [file join $char::root wolay templates.tcl]

# Cell reading
# Returns a dict of the name, the template, the stages in order, the inputs and
# outputs, the ports in the extracted netlist's order and the drive of each output.

proc char::read_cell {path} {
    if {![file isfile $path]} {
        error "no cell description $path"
    }
    if {[catch {wolay::read_cell $path} description]} {
        error "$path: $description"
    }
    set name [dict get $description name]
    if {$name ne [file rootname [file tail $path]]} {
        error "$path: describes cell $name, not [file rootname [file tail $path]]"
    }
    set template [dict get $description template]
    set stages [dict get $description stages]
    set ports [wolay::cell_ports $description]
    set inputs [dict get $ports inputs]
    set outputs [dict get $ports outputs]
    set drives {}
    foreach stage $stages {
        if {[dict get $stage output] in $outputs} {
            dict set drives [dict get $stage output] [dict get $stage drive]
        }
    }
    return [dict create name $name template $template stages $stages inputs $inputs \
        outputs $outputs ports [wolay::layout_ports $description] drives $drives]
}

# The one drive that scales the cell's load index. Outputs of unequal drive
# would need two load indices, which the result cannot hold.
proc char::cell_drive {cell} {
    set drives [lsort -unique [dict values [dict get $cell drives]]]
    if {[llength $drives] > 1} {
        error "cell [dict get $cell name]: outputs of unequal drive ([dict get $cell drives]) need more than one load index"
    }
    if {![llength $drives]} {
        return 1
    }
    return [lindex $drives 0]
}

# Logic
# Stages are evaluated in order, each output the complement of its pull-down.
# Returns a dict of every stage output's value for a dict of input values.

proc char::tree_value {tree values} {
    switch -- [lindex $tree 0] {
        lit {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                error "net $name has no value yet"
            }
            return [dict get $values $name]
        }
        and {
            foreach child [lrange $tree 1 end] {
                if {![char::tree_value $child $values]} {
                    return 0
                }
            }
            return 1
        }
        or {
            foreach child [lrange $tree 1 end] {
                if {[char::tree_value $child $values]} {
                    return 1
                }
            }
            return 0
        }
    }
    error "unknown expression node '[lindex $tree 0]'"
}

proc char::evaluate {cell inputs} {
    set values $inputs
    foreach stage [dict get $cell stages] {
        dict set values [dict get $stage output] [expr {![char::tree_value [dict get $stage tree] $values]}]
    }
    return $values
}

# Functions in Liberty syntax
# Nets driven inside the cell are replaced by their own function, and a double
# complement is dropped, so buf_2's X reads A rather than !(!A).

proc char::liberty_tree {tree functions} {
    switch -- [lindex $tree 0] {
        lit {
            set name [lindex $tree 1]
            if {[dict exists $functions $name]} {
                return [dict get $functions $name]
            }
            return [list lit $name]
        }
        and - or {
            return [list [lindex $tree 0] {*}[lmap child [lrange $tree 1 end] {char::liberty_tree $child $functions}]]
        }
    }
    error "unknown expression node '[lindex $tree 0]'"
}

proc char::liberty_text {tree {inside ""}} {
    switch -- [lindex $tree 0] {
        lit {
            return [lindex $tree 1]
        }
        not {
            set child [lindex $tree 1]
            if {[lindex $child 0] eq "lit"} {
                return "![lindex $child 1]"
            }
            return "!([char::liberty_text $child])"
        }
        and - or {
            set operator [dict get {and & or |} [lindex $tree 0]]
            set text [join [lmap child [lrange $tree 1 end] {char::liberty_text $child [lindex $tree 0]}] $operator]
            if {$inside ne ""} {
                return "($text)"
            }
            return $text
        }
    }
    error "unknown function node '[lindex $tree 0]'"
}

proc char::functions {cell} {
    set template [dict get $cell template]
    if {$template ne ""} {
        set pins [dict get $::wolay::template_pins $template]
        return [expr {[dict exists $pins constants] ? [dict get $pins constants] : {}}]
    }
    set functions {}
    foreach stage [dict get $cell stages] {
        set inner [char::liberty_tree [dict get $stage tree] $functions]
        if {[lindex $inner 0] eq "not"} {
            set tree [lindex $inner 1]
        } else {
            set tree [list not $inner]
        }
        dict set functions [dict get $stage output] $tree
    }
    set result {}
    foreach output [dict get $cell outputs] {
        dict set result $output [char::liberty_text [dict get $functions $output]]
    }
    return $result
}

# Input vectors
# Values are listed in the given input order, each 0 or 1, counting up.

proc char::vectors {inputs} {
    set width [llength $inputs]
    set vectors {}
    for {set index 0} {$index < (1 << $width)} {incr index} {
        set vector {}
        set position $width
        foreach input $inputs {
            incr position -1
            dict set vector $input [expr {($index >> $position) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# Liberty condition, every input in the cell's order: !A1&A2&!B1
proc char::when {inputs vector} {
    return [join [lmap input $inputs {
        expr {[dict get $vector $input] ? $input : "!$input"}
    }] &]
}

# Halves
# A WDDL cell whose rails share no input falls into its true and its false half,
# joined only through the supplies (wolay::halves, which the layout path mirrors).
# Any other cell is one part. Each part comes with its inputs and outputs in the
# cell's order.

proc char::halves {cell} {
    set chains [wolay::halves $cell]
    if {$chains eq ""} {
        return [list [dict create inputs [dict get $cell inputs] outputs [dict get $cell outputs]]]
    }
    return [lmap chain $chains {
        set read {}
        set driven {}
        foreach stage $chain {
            lappend read {*}[wolay::literals [dict get $stage tree]]
            lappend driven [dict get $stage output]
        }
        dict create inputs [lmap input [dict get $cell inputs] {
            if {$input ni $read} continue
            set input
        }] outputs [lmap output [dict get $cell outputs] {
            if {$output ni $driven} continue
            set output
        }]
    }]
}

# Inputs of the part that drives an output
proc char::half_inputs {cell output} {
    foreach half [char::halves $cell] {
        if {$output in [dict get $half outputs]} {
            return [dict get $half inputs]
        }
    }
    error "cell [dict get $cell name] has no output $output"
}

# Rail pairs
# Inputs NAME_T and NAME_F are the two rails of one dual-rail signal. Returns a
# dict of each rail to its partner, for the pairs whose rails are both given.

proc char::rail_pairs {inputs} {
    set pairs {}
    foreach input $inputs {
        if {[regexp {^(.+)_([TF])$} $input - stem rail]} {
            set partner ${stem}_[dict get {T F F T} $rail]
            if {$partner in $inputs} {
                dict set pairs $input $partner
            }
        }
    }
    return $pairs
}

# A WDDL block never raises both rails of a pair. Precharge (both low) is legal.
proc char::legal {pairs vector} {
    dict for {rail partner} $pairs {
        if {[dict get $vector $rail] && [dict get $vector $partner]} {
            return 0
        }
    }
    return 1
}

# Arcs
# One arc per output, related input and side state of the other inputs of the
# output's own part, in which that input switches the output. Inputs of another
# part cannot switch it and are held at 0. Each arc records the output value
# after the related input rises (high) and after it falls (low).
# Where the part reads both rails of a pair (wddl_xor2_1), an arc is taken only
# in legal side states, those that stay legal once the related input has risen,
# and each carries as a Liberty `when` the level of every other input of the
# cell. The other states raise both rails of a pair, so their tables would hold
# edges that a block never makes.

proc char::arcs {cell} {
    set name [dict get $cell name]
    set held {}
    foreach input [dict get $cell inputs] {
        dict set held $input 0
    }
    set arcs {}
    foreach output [dict get $cell outputs] {
        set inputs [char::half_inputs $cell $output]
        set pairs [char::rail_pairs $inputs]
        foreach related $inputs {
            set others [lsearch -all -inline -exact -not $inputs $related]
            set legal 0
            set illegal 0
            foreach state [char::vectors $others] {
                set low [dict get [char::evaluate $cell [dict merge $held $state [dict create $related 0]]] $output]
                set high [dict get [char::evaluate $cell [dict merge $held $state [dict create $related 1]]] $output]
                if {$low == $high} {
                    continue
                }
                set arc [dict create cell $name output $output related $related state $state low $low high $high]
                if {[dict size $pairs]} {
                    if {![char::legal $pairs [dict merge $state [dict create $related 1]]]} {
                        incr illegal
                        continue
                    }
                    dict set arc when [char::when [lsearch -all -inline -exact -not [dict get $cell inputs] $related] \
                        [dict merge $held $state]]
                }
                incr legal
                lappend arcs $arc
            }
            if {$illegal && !$legal} {
                error "cell $name: $related switches $output only with both rails of a pair high"
            }
        }
    }
    return $arcs
}

# Shared instances
# A cell of two parts gives one instance to the k-th arc of its first part
# together with the k-th arc of its second, so it needs as many instances as
# its larger part has arcs. Any other cell gives every arc an instance of its
# own. Returns the arcs grouped by instance.

proc char::pairs {cell arcs} {
    set halves [char::halves $cell]
    if {[llength $halves] != 2} {
        return [lmap arc $arcs {list $arc}]
    }
    set lists {}
    foreach half $halves {
        lappend lists [lmap arc $arcs {
            if {[dict get $arc output] ni [dict get $half outputs]} continue
            set arc
        }]
    }
    lassign $lists first second
    set groups {}
    for {set index 0} {$index < max([llength $first], [llength $second])} {incr index} {
        set group {}
        foreach list $lists {
            if {$index < [llength $list]} {
                lappend group [lindex $list $index]
            }
        }
        lappend groups $group
    }
    return $groups
}

# Level checks of an instance in the two transients of a grid point. Each
# entry is a label, the transient (the related inputs' edge), the check's
# place in windows after the first edge, and the level of each arc's related
# input there, in the instance's arc order. A lone arc's input switches at 0,
# and the output is checked before its edge and at the stop. In a pair the
# second arc switches half a window after the first, and each edge has half a
# window to itself.
proc char::checks {count} {
    switch -- $count {
        1 {
            return {{before_rise rise 0 {0}} {rise rise 1 {1}} {before_fall fall 0 {1}} {fall fall 1 {0}}}
        }
        2 {
            return {{before_rise rise 0 {0 0}} {rise_1 rise 0.5 {1 0}} {rise_2 rise 1 {1 1}}
                {before_fall fall 0 {1 1}} {fall_1 fall 0.5 {0 1}} {fall_2 fall 1 {0 0}}}
        }
    }
    error "an instance carries 1 or 2 arcs, not $count"
}

# Sense of one output and input over all of its arcs
proc char::sense {arcs output related} {
    set senses {}
    foreach arc $arcs {
        if {[dict get $arc output] eq $output && [dict get $arc related] eq $related} {
            lappend senses [expr {[dict get $arc high] ? "positive_unate" : "negative_unate"}]
        }
    }
    set senses [lsort -unique $senses]
    if {![llength $senses]} {
        error "output $output does not depend on $related"
    }
    if {[llength $senses] > 1} {
        return non_unate
    }
    return [lindex $senses 0]
}

# Inputs of an instance at each check, as a dict of label to a dict of every
# input's level. values holds the inputs that no arc of the instance switches.
proc char::instance_inputs {arcs values} {
    set inputs {}
    foreach check [char::checks [llength $arcs]] {
        lassign $check label - - related
        set levels $values
        foreach arc $arcs level $related {
            dict set levels [dict get $arc related] $level
        }
        dict set inputs $label $levels
    }
    return $inputs
}

# Output values of an instance at each check, for every output
proc char::instance_levels {cell arcs values} {
    set levels {}
    dict for {label inputs} [char::instance_inputs $arcs $values] {
        set outputs [char::evaluate $cell $inputs]
        dict set levels $label [lmap output [dict get $cell outputs] {dict get $outputs $output}]
    }
    return $levels
}

# Area from the LEF SIZE statement, in um2
proc char::lef_area {path name} {
    if {![file isfile $path]} {
        error "no LEF view $path"
    }
    set text [fileutil::cat $path]
    set inside 0
    set sizes {}
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line - macro]} {
            set inside [expr {$macro eq $name}]
        } elseif {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line - width height]} {
            lappend sizes [list $width $height]
        }
    }
    if {[llength $sizes] != 1} {
        error "$path: [llength $sizes] SIZE statements for macro $name, expected 1"
    }
    lassign [lindex $sizes 0] width height
    if {![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
        error "$path: SIZE $width BY $height of $name is not a size"
    }
    return [format %.6g [expr {$width * $height}]]
}
