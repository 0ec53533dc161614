# Rise and fall delays of inv_1 netlists in the reference-width fixture

source [file join [file dirname [file normalize [info script]]] fixture.tcl]

proc wref::usage {} {
    return "usage: tclsh benches/wref/check.tcl ?-wref FILE? ?-build DIR? NETLIST..."
}

proc wref::check {netlists wref_file build} {
    # Driver and loads
    lassign [wref::schematic_inverter [file join $build reference] [list -wref $wref_file]] \
        reference_ports reference_body
    set subckts [split [string trimright [wref::subckt_text inv_ref $reference_ports $reference_body]] \n]

    # Devices under test, each renamed so that several netlists share one session
    set chains {}
    set names {}
    set index 0
    foreach netlist $netlists {
        incr index
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        lassign [wref::read_subckt [fileutil::cat $netlist] inv_1 $netlist] ports body
        lappend subckts {*}[split [string trimright [wref::subckt_text inv_dut$index $ports $body]] \n]
        lappend chains {*}[wref::chain dut$index inv_dut$index $ports inv_ref $reference_ports]
        lappend names rise_dut$index fall_dut$index
    }

    set deck [wref::deck "wref check, inv_1 netlists in the sweep fixture" $subckts $chains]
    set values [wref::measures [wref::run $build $deck] $names]
    return [list [wref::widths $reference_body] $values]
}

proc wref::main {arguments} {
    variable root
    set wref_file [file join $root wolay wref.tcl]
    set build [file join $root build wref check]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -wref  { set wref_file [file normalize $value] }
            -build { set build [file normalize $value] }
            default { error [wref::usage] }
        }
        if {$value eq ""} {
            error [wref::usage]
        }
    }
    if {![llength $arguments]} {
        error [wref::usage]
    }
    if {![file isfile $wref_file]} {
        error "no reference widths $wref_file"
    }
    set netlists [lmap netlist $arguments {file normalize $netlist}]

    lassign [wref::check $netlists $wref_file $build] widths values

    puts [format "fixture inv_ref wn %.3f wp %.3f" [dict get $widths n] [dict get $widths p]]
    puts [format "%8s %8s  %s" rise_ps fall_ps netlist]
    set index 0
    foreach netlist $arguments {
        incr index
        puts [format "%8.3f %8.3f  %s" [expr {[dict get $values rise_dut$index] * 1e12}] \
            [expr {[dict get $values fall_dut$index] * 1e12}] $netlist]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {wref::main $::argv} message]} {
        puts stderr "check.tcl: $message"
        exit 1
    }
}
