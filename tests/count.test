# Device-count bench

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root benches count count.tcl]

set cases tests/cases/count

# Returns {exit-code figures messages}: figures as a dict read from the lines
# "name = number" on stdout, and messages as the lines on stderr.
proc count_run {args} {
    set errors [file join [temporaryDirectory] count.stderr]
    set command [list [info nameofexecutable] [file join $::root benches count count.tcl] {*}$args]
    set status 0
    try {
        set output [exec {*}$command 2> $errors]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
            error "count printed '$line'"
        }
        dict set figures $name $value
    }
    set messages [split [string trim [read_text $errors]] \n]
    return [list $status $figures $messages]
}

# A folder with copies of the named cells' own descriptions
proc count_cells {args} {
    set directory [fresh_directory count-cells]
    foreach cell $args {
        file copy [file join $::root cells $cell.tcl] $directory
    }
    return $directory
}

# Good netlists

foreach {netlist cell} {inv_1 inv_1 nand2_1 nand2_1 mos_lines inv_1 tap_1 tap_1 fill_1 fill_1} {
    test count-good-$netlist "$netlist.spice has exactly 2N devices" -body {
        count_run -cells [count_cells $cell] $cases/$netlist.spice
    } -result [list 0 [list excess_$cell 0] {}]
}

test count-good-together "several netlists and cells in one run" -body {
    count_run -cells [count_cells inv_1 nand2_1 tap_1 fill_1] \
        $cases/inv_1.spice $cases/nand2_1.spice $cases/tap_1.spice $cases/fill_1.spice
} -result {0 {excess_fill_1 0 excess_inv_1 0 excess_nand2_1 0 excess_tap_1 0} {}}

test count-signoff-netlist "without a netlist argument, SIGNOFF_NETLIST is read" -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $::root $cases nand2_1.spice]
    try {
        count_run -cells [count_cells nand2_1]
    } finally {
        unset ::env(SIGNOFF_NETLIST)
        array set ::env $saved
    }
} -result {0 {excess_nand2_1 0} {}}

# Just past the row's limits
# The row devices_CELL holds the figure to min 0 and max 0.

test count-one-too-many "an extra nfet on A gives excess 1" -body {
    count_run -cells [count_cells inv_1] $cases/extra.spice
} -result {0 {excess_inv_1 1} {}}

test count-one-too-few "a missing pull-up gives excess -1" -body {
    count_run -cells [count_cells nand2_1] $cases/short.spice
} -result {0 {excess_nand2_1 -1} {}}

# Fingers
# folded.spice and folded_reversed.spice list the two fingers in both orders,
# each with its diffusion nets the other way round, so the sorted pair is
# tested with either net first.

foreach netlist {folded folded_reversed folded_case} {
    test count-fingers-$netlist "two fingers of one pull-up merge ($netlist.spice)" -body {
        count_run -cells [count_cells inv_1] $cases/$netlist.spice
    } -result {0 {excess_inv_1 0} {}}
}

test count-series "two series devices with the same gate stay two" -body {
    count_run -cells [count_cells inv_1] $cases/series.spice
} -result {0 {excess_inv_1 1} {}}

foreach {netlist differs} {length L bulk bulk model model} {
    test count-not-fingers-$netlist "pieces that differ only in $differs stay two" -body {
        count_run -cells [count_cells inv_1] $cases/$netlist.spice
    } -result {0 {excess_inv_1 1} {}}
}

test count-parallel-gates "nand2_1's pull-ups share both nets, differ in gate, and stay two" -body {
    set circuits [count::read_netlist $cases/nand2_1.spice]
    count::merged [dict get $circuits nand2_1 keys]
} -result 4

# Refusals
# Every one exits 1 and prints no figure for the cell it cannot read.

set refusals {
    no_model {nand2_1 {count: tests/cases/count/no_model.spice:5: no sky130_fd_pr__ nfet or pfet model: X2 VPWR B Y VPB w=1.475 l=0.15}}
    no_nets {nand2_1 {count: tests/cases/count/no_nets.spice:5: 3 nets before the model, not drain, gate, source and bulk: X2 VPWR B Y sky130_fd_pr__pfet_01v8 w=1.475 l=0.15}}
    no_length {inv_1 {count: tests/cases/count/no_length.spice:3: no l= parameter: X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.475}}
    unknown_line {inv_1 {count: tests/cases/count/unknown_line.spice:5: unknown line: D0 VNB A sky130_fd_pr__diode_pw2nd_05v5 area=0.2}}
    other_model {inv_1 {count: tests/cases/count/other_model.spice:5: no sky130_fd_pr__ nfet or pfet model: X2 VNB A sky130_fd_pr__diode_pw2nd_05v5 area=0.2}}
    bad_value {inv_1 {count: tests/cases/count/bad_value.spice:5: a parasitic needs two nets and a value: Cw0 A VGND}}
    garbled_value {inv_1 {count: tests/cases/count/garbled_value.spice:5: 'abc' is not a value: Cw0 A VGND abc}}
    parasitic_word {inv_1 {count: tests/cases/count/parasitic_word.spice:5: 'abc' after the value: Cw0 A VGND 2.081e-17 m=1 abc}}
    parasitic_parameter {inv_1 {count: tests/cases/count/parasitic_parameter.spice:5: parameter 'm=' is not key=value: Cw0 A VGND 2.081e-17 m=}}
    device_word {inv_1 {count: tests/cases/count/device_word.spice:4: 'abc' after the parameters: X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 abc}}
    device_parameter {inv_1 {count: tests/cases/count/device_parameter.spice:4: parameter 'm=1=2' is not key=value: X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1=2}}
    no_ends {inv_1 {count: tests/cases/count/no_ends.spice: subcircuit inv_1 has no .ends} {count: inv_1: no readable subcircuit inv_1 in the netlists}}
    outside {inv_1 {count: tests/cases/count/outside.spice:5: 'X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15' is outside any subcircuit} {count: inv_1: no readable subcircuit inv_1 in the netlists}}
    twice {inv_1 {count: tests/cases/count/twice.spice:6: subcircuit inv_1 is defined twice} {count: inv_1: no readable subcircuit inv_1 in the netlists}}
    wrong_ends {inv_1 {count: tests/cases/count/wrong_ends.spice:5: '.ends nand2_1' does not close subcircuit inv_1} {count: inv_1: no readable subcircuit inv_1 in the netlists}}
    leading_plus {inv_1 {count: tests/cases/count/leading_plus.spice:2: continuation line with nothing to continue} {count: inv_1: no readable subcircuit inv_1 in the netlists}}
    absent {inv_1 {count: no netlist tests/cases/count/absent.spice} {count: inv_1: no readable subcircuit inv_1 in the netlists}}
}
foreach {netlist expected} $refusals {
    set messages [lassign $expected cell]
    test count-refuse-$netlist "$netlist.spice is refused" -body {
        count_run -cells [count_cells $cell] $cases/$netlist.spice
    } -result [list 1 {} $messages]
}

test count-refuse-missing-subcircuit "a described cell without a subcircuit gets no figure" -body {
    count_run -cells [count_cells inv_1 nand2_1] $cases/inv_1.spice
} -result {1 {excess_inv_1 0} {{count: nand2_1: no readable subcircuit nand2_1 in the netlists}}}

test count-refuse-missing-description "a subcircuit without a description gets no figure" -body {
    count_run -cells [count_cells inv_1] $cases/inv_1.spice $cases/nand2_1.spice
} -result [list 1 {excess_inv_1 0} [list "count: nand2_1: no description nand2_1.tcl in [temporaryDirectory]/count-cells"]]

test count-refuse-same-subcircuit "one subcircuit in two netlists gets no figure" -body {
    count_run -cells [count_cells inv_1] $cases/inv_1.spice $cases/folded.spice
} -result {1 {} {{count: subcircuit inv_1 is in more than one netlist}}}

test count-refuse-descriptions "descriptions that cannot be read give no figure" -body {
    count_run -cells $cases/cells $cases/descriptions.spice
} -result {1 {} {{count: garbled_1: cell garbled_1, stage Y, column 3: expected a name at the end of the expression} {count: misnamed_1: tests/cases/count/cells/misnamed_1.tcl describes cell inv_1, not misnamed_1}}}

test count-refuse-no-descriptions "a folder without descriptions is refused" -body {
    count_run -cells [fresh_directory count-empty] $cases/inv_1.spice
} -result [list 1 {} [list "count: no cell descriptions in [temporaryDirectory]/count-empty" \
    "count: inv_1: no description inv_1.tcl in [temporaryDirectory]/count-empty"]]

test count-refuse-no-netlist "no netlist and no SIGNOFF_NETLIST is refused" -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    try {
        count_run -cells [count_cells inv_1]
    } finally {
        array set ::env $saved
    }
} -result {1 {} {{count: usage: tclsh benches/count/count.tcl ?-cells FOLDER? ?NETLIST...? (without a netlist, SIGNOFF_NETLIST must be set)}}}

# Hand count on the extracted nand2_1
# build/extracted/nand2_1.spice, from make cells and signoff extract, holds four
# device lines, and no two of them share model, gate and diffusion nets:
#   X0  nfet_01v8_lvt  gate B  VGND, y_n1
#   X1  pfet_01v8      gate A  Y, VPWR
#   X2  pfet_01v8      gate B  VPWR, Y
#   X3  nfet_01v8_lvt  gate A  y_n1, Y
# so four devices after merging. nand2_1 is stage Y {A*B}, two literals, so
# 2N = 4 and the excess is 0. The Cw lines are parasitics and are not counted.

test count-hand-nand2_1 "the extracted nand2_1 against the hand count" -body {
    set netlist build/extracted/nand2_1.spice
    if {![file isfile $netlist]} {
        error "no $netlist: run make cells and signoff extract signoff/wolay.toml first"
    }
    set lines [llength [regexp -all -inline -line {^X\S* .*sky130_fd_pr__[np]fet_} [read_text $netlist]]]
    set circuits [count::read_netlist $netlist]
    list $lines [count::merged [dict get $circuits nand2_1 keys]] \
        [count::twice_literals cells/nand2_1.tcl] \
        [count_run -cells [count_cells nand2_1] $netlist]
} -result {4 4 4 {0 {excess_nand2_1 0} {}}}

foreach name {count-cells count-empty count.stderr} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
