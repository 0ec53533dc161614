# Liberty function strings: reading and printing

namespace eval function {}

# Trees are {pin NAME}, {const 0|1}, {not TREE} or {and|or|xor TREE TREE...}.
# Precedence is Liberty's: ! above ^ above & above |. Only the operators that
# our own writer prints are read, so *, +, the postfix ' and a blank as AND are
# refused.

proc function::parse {text} {
    set tokens [function::tokens $text]
    set state [dict create tokens $tokens at 0 text $text]
    set tree [function::parse_or state]
    if {[dict get $state at] < [llength $tokens]} {
        function::fail state "unexpected '[lindex $tokens [dict get $state at]]'"
    }
    return $tree
}

proc function::tokens {text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^[A-Za-z][A-Za-z0-9_]*} $rest token]
                || [regexp {^[01](?![A-Za-z0-9_])} $rest token]
                || [regexp {^[!&|^()]} $rest token]} {
            lappend tokens $token
            set rest [string trimleft [string range $rest [string length $token] end]]
            continue
        }
        error "function '$text': cannot read '[string index $rest 0]'"
    }
    if {![llength $tokens]} {
        error "function is empty"
    }
    return $tokens
}

proc function::fail {stateName message} {
    upvar 1 $stateName state
    error "function '[dict get $state text]': $message"
}

proc function::next {stateName} {
    upvar 1 $stateName state
    return [lindex [dict get $state tokens] [dict get $state at]]
}

# One operator level, folded into one node
proc function::chain {stateName operator kind operand} {
    upvar 1 $stateName state
    set children [list [$operand state]]
    while {[function::next state] eq $operator} {
        dict incr state at
        lappend children [$operand state]
    }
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

proc function::parse_or {stateName} {
    upvar 1 $stateName state
    return [function::chain state | or function::parse_and]
}

proc function::parse_and {stateName} {
    upvar 1 $stateName state
    return [function::chain state & and function::parse_xor]
}

proc function::parse_xor {stateName} {
    upvar 1 $stateName state
    return [function::chain state ^ xor function::parse_unary]
}

proc function::parse_unary {stateName} {
    upvar 1 $stateName state
    set token [function::next state]
    dict incr state at
    switch -regexp -- $token {
        {^!$} {
            return [list not [function::parse_unary state]]
        }
        {^\($} {
            set tree [function::parse_or state]
            if {[function::next state] ne ")"} {
                function::fail state "missing ')'"
            }
            dict incr state at
            return $tree
        }
        {^[01]$} {
            return [list const $token]
        }
        {^[A-Za-z]} {
            return [list pin $token]
        }
        {^$} {
            function::fail state "ends early"
        }
    }
    function::fail state "unexpected '$token'"
}

proc function::names {tree} {
    switch -- [lindex $tree 0] {
        pin   { return [list [lindex $tree 1]] }
        const { return {} }
    }
    set names {}
    foreach child [lrange $tree 1 end] {
        lappend names {*}[function::names $child]
    }
    return [lsort -unique $names]
}

# Printing
# Every operand that is itself a binary node gets parentheses, because Verilog
# ranks & above ^ where Liberty ranks ^ above &.

proc function::print {tree style} {
    set symbols [dict get {
        liberty {not ! and { & } or { | } xor { ^ } 0 0 1 1}
        verilog {not ~ and { & } or { | } xor { ^ } 0 1'b0 1 1'b1}
    } $style]
    set kind [lindex $tree 0]
    switch -- $kind {
        pin   { return [lindex $tree 1] }
        const { return [dict get $symbols [lindex $tree 1]] }
        not   {
            set operand [lindex $tree 1]
            set text [function::print $operand $style]
            if {[lindex $operand 0] in {and or xor}} {
                set text "($text)"
            }
            return "[dict get $symbols not]$text"
        }
    }
    set parts {}
    foreach child [lrange $tree 1 end] {
        set text [function::print $child $style]
        if {[lindex $child 0] in {and or xor}} {
            set text "($text)"
        }
        lappend parts $text
    }
    return [join $parts [dict get $symbols $kind]]
}
