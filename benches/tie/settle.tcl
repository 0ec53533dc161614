# Tie-cell bench: conb_1 settles from every start of its nodes

package require fileutil
source [file join [file dirname [file dirname [file normalize [info script]]]] command.tcl]

namespace eval tie {
    variable cell conb_1
    variable nodes {hold HI LO}

    # Stated settling time, and the share of the supply that HI must pass and LO stay under
    variable stop_ns 1
    variable high 0.9
    variable low 0.1
}

# Deck
# One instance for each start: every node at 0 or at the supply, set by .ic and
# released at time 0. The instance name holds the start, as hold HI LO in bits.

proc tie::starts {} {
    variable nodes
    set starts {}
    for {set index 0} {$index < (1 << [llength $nodes])} {incr index} {
        lappend starts [format %0*b [llength $nodes] $index]
    }
    return $starts
}

proc tie::deck {header netlist vdd} {
    variable cell
    variable nodes
    variable stop_ns
    set lines [list "* $cell settling from every start of its nodes" \
        ".include $header" ".include $netlist" "" "Vpwr vpwr 0 $vdd"]
    set conditions {}
    set measures {}
    foreach start [tie::starts] {
        lappend lines "Xs$start 0 0 vpwr vpwr hi_$start lo_$start $cell"
        foreach node $nodes bit [split $start {}] {
            set level [expr {$bit ? $vdd : 0}]
            if {$node eq "hold"} {
                lappend conditions "v(xs$start.hold)=$level"
            } else {
                lappend conditions "v([string tolower $node]_$start)=$level"
            }
        }
        foreach node {hi lo} {
            lappend measures ".meas tran ${node}_$start find v(${node}_$start) at=${stop_ns}n"
        }
    }
    lappend lines "" ".ic [join $conditions]" ".tran 1p ${stop_ns}n" {*}$measures ".end"
    return [join $lines \n]\n
}

# Result
# Every start must give both of its measures as a finite number, else the run is
# refused. Returns the number of starts where HI is not above the high share of
# the supply or LO is not below the low share at the stated time.

proc tie::unsettled {text vdd} {
    variable high
    variable low
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(hi|lo)_([01]+)\s*=\s*(\S+)} $line - node start value]} {
            set key [string tolower $node]_$start
            if {[dict exists $values $key]} {
                error "measure $key is printed twice"
            }
            dict set values $key $value
        }
    }
    set count 0
    foreach start [tie::starts] {
        foreach node {hi lo} {
            set key ${node}_$start
            if {![dict exists $values $key]} {
                error "no measure $key"
            }
            set value [dict get $values $key]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "measure $key is not a number: $value"
            }
        }
        if {!([dict get $values hi_$start] > $high * $vdd && [dict get $values lo_$start] < $low * $vdd)} {
            incr count
        }
    }
    return $count
}

# Run
# One single-threaded ngspice run in its own folder.

proc tie::run {directory header netlist vdd} {
    set text [command::ngspice $directory tie [tie::deck $header $netlist $vdd]]
    if {[regexp -nocase -line {^.*\m(error|failed)\M.*$} $text problem]} {
        error "ngspice reported: [string trim $problem]"
    }
    return [tie::unsettled $text $vdd]
}

# Command line

proc tie::main {arguments} {
    variable cell
    set settings [command::settings benches/tie/settle.tcl $arguments {} {}]
    set count [tie::run [dict get $settings directory] [file normalize [dict get $settings header]] \
        [file normalize [dict get $settings netlist]] [dict get $settings vdd]]
    puts "unsettled_$cell = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tie::main $argv} message]} {
        puts stderr "tie: $message"
        exit 1
    }
}
