# Static-current bench generator and its deck

source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases tests/cases/static

# Returns {exit-code output}, stderr folded into the output
proc static_generate {args} {
    set command [list [info nameofexecutable] [file join $::root benches static generate.tcl] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $code 2] $output]
        }
        return [list "failed to run ([lindex $code 0])" $output]
    }
    return [list 0 $output]
}

proc static_models {section temperature} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library at $library"
    }
    return [list ".lib $library $section" ".temp $temperature"]
}

# The deck's title line, then our own header lines, then the rest of the deck
proc static_with_header {deck header} {
    set lines [split $deck \n]
    return [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
}

# Extra print lines just before .endc
proc static_with_prints {deck names} {
    set prints [lmap name $names {string cat "print " $name}]
    set lines {}
    foreach line [split $deck \n] {
        if {$line eq ".endc"} {
            lappend lines {*}$prints
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# One cell's lines of a whole deck: its instance block and its control lines,
# with the deck's title and common supply.
proc static_cell_deck {deck cell} {
    set lines [split $deck \n]
    set supply [lsearch -inline -regexp $lines {^Vpwr }]
    set start [lsearch -glob $lines "\\* $cell: *"]
    if {$start < 0 || $supply eq ""} {
        error "the deck has no lines for $cell"
    }
    set end [lsearch -exact -start $start $lines ""]
    set block [lrange $lines $start [expr {$end - 1}]]
    set control [lsearch -all -inline -regexp $lines \
        "^(let (supply_${cell}(_\[01\]+)?|idd_$cell) = |print idd_$cell\$)"]
    return [join [list [lindex $lines 0] $supply {*}$block .control op {*}$control .endc .end] \n]\n
}

# A finite figure, or an error when it is missing or not a finite number.
# Tcl reads nan and inf as doubles, so the text is matched instead.
proc static_figure {run name} {
    if {![dict exists $run figures $name]} {
        error "ngspice printed no $name (status [dict get $run status], errors: [dict get $run errors])"
    }
    set value [dict get $run figures $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is not a finite number: $value"
    }
    return $value
}

proc static_figures {run format names} {
    return [lmap name $names {format $format [static_figure $run $name]}]
}

# A deck for cells of tests/cases/static, each with its hand-written netlist
proc static_case_deck {directory cells} {
    set out [file join $directory static.sp]
    set run [static_generate -out $out {*}[lmap cell $cells {file join $::cases $cell.tcl}]]
    if {$run ne {0 {}}} {
        error "generate: $run"
    }
    set header [list ".param vdd=1.8" \
        {*}[lmap cell $cells {string cat ".include " [file normalize [file join $::cases $cell.spice]]}]]
    return [static_with_header [read_text $out] $header]
}

# Description failures
# Each refused set of cells exits 1 and leaves no deck behind.

set refusals [list \
    absent      [list $cases/absent_1.tcl] \
        "generate: no cell description $cases/absent_1.tcl" \
    garbled     [list cells/inv_1.tcl $cases/garbled_1.tcl] \
        "generate: $cases/garbled_1.tcl: cell garbled_1, stage Y, column 7: missing ')'" \
    misnamed    [list $cases/misnamed_1.tcl] \
        "generate: $cases/misnamed_1.tcl: describes cell other_1, not misnamed_1" \
    twice       [list cells/inv_1.tcl cells/inv_1.tcl] \
        "generate: cell inv_1 is given twice" \
    clash       [list $cases/clash.tcl $cases/clash_1.tcl] \
        "generate: clash_1 is given by both cell clash and cell clash_1" \
    none        {} \
        "generate: usage: tclsh benches/static/generate.tcl ?-out FILE? CELL_FILE..." \
]
foreach {name paths message} $refusals {
    test static-refuse-$name "the generator refuses $name cells" -body {
        set out [file join [fresh_directory static-refuse] static.sp]
        set run [static_generate -out $out {*}$paths]
        list {*}$run [file exists $out]
    } -result [list 1 $message 0]
}

# Committed deck
set cell_files [lsort [glob cells/*.tcl]]

test static-deck-current "the committed deck equals a freshly generated one" -body {
    set out [file join [fresh_directory static-deck] static.sp]
    set run [static_generate -out $out {*}$cell_files]
    list $run [expr {[read_text $out] eq [read_text benches/static/static.sp] ? "equal" : "differs"}]
} -result {{0 {}} equal}

test static-deck-covers-cells "the committed deck was generated from every cell" -body {
    lindex [split [read_text benches/static/static.sp] \n] 0
} -result "* Static-current bench, generated by: tclsh benches/static/generate.tcl [join $cell_files]"

# Largest over the vectors
# Stand-in cells draw through a resistor from VPWR to an input, which carries
# current only while that input is at 0, and through a VCCS from VPWR to VGND,
# which draws gm x vdd only while its input is at 1. Expected currents are
# vdd / R and gm x vdd at vdd = 1.8 V, in nA.

set work [fresh_directory static-ngspice]

proc static_stand_ins {} {
    global work stand_ins
    if {![info exists stand_ins]} {
        set deck [static_case_deck $work {lowdraw_1 highdraw_1 middraw_1 over_1 under_1}]
        set stand_ins [ngspice_run $work/stand_ins [static_with_prints $deck \
            {supply_lowdraw_1_0 supply_lowdraw_1_1 supply_highdraw_1_0 supply_highdraw_1_1
             supply_middraw_1_00 supply_middraw_1_01 supply_middraw_1_10 supply_middraw_1_11}]]
    }
    return $stand_ins
}

proc static_nA {amperes} {
    return [format %.3f [expr {$amperes * 1e9}]]
}

test static-stand-ins-run "the stand-in run has no error" -body {
    list [dict get [static_stand_ins] status] [dict get [static_stand_ins] errors]
} -result {0 {}}

test static-largest-first "the larger current at A = 0 is the figure" -body {
    static_figures [static_stand_ins] %.3f {supply_lowdraw_1_0 supply_lowdraw_1_1 idd_lowdraw_1}
} -result [list [static_nA [expr {1.8 / 1.8e6}]] [static_nA [expr {0.25e-6 * 1.8}]] [static_nA [expr {1.8 / 1.8e6}]]]

test static-largest-second "the larger current at A = 1 is the figure" -body {
    static_figures [static_stand_ins] %.3f {supply_highdraw_1_0 supply_highdraw_1_1 idd_highdraw_1}
} -result [list [static_nA [expr {1.8 / 3.6e6}]] [static_nA [expr {1e-6 * 1.8}]] [static_nA [expr {1e-6 * 1.8}]]]

# Vectors are named A then B, so 01 is A = 0 with B = 1, where both paths draw.
test static-largest-middle "the largest of four vectors, found between the others" -body {
    static_figures [static_stand_ins] %.3f {supply_middraw_1_00 supply_middraw_1_01 supply_middraw_1_10
        supply_middraw_1_11 idd_middraw_1}
} -result [list [static_nA [expr {1.8 / 1.8e6}]] [static_nA [expr {1.8 / 1.8e6 + 0.5e-6 * 1.8}]] [static_nA 0] \
    [static_nA [expr {0.5e-6 * 1.8}]] [static_nA [expr {1.8 / 1.8e6 + 0.5e-6 * 1.8}]]]

# The row's limit is 100 nA, and signoff judges it. These two show that the
# figure is printed in nA, so 101 nA reads above 100 and 99 nA below.
test static-unit-over "a cell drawing 101 nA prints a figure above 100" -body {
    set value [static_figure [static_stand_ins] idd_over_1]
    list [format %.3f $value] [expr {$value > 100}]
} -result [list [static_nA [expr {1.8 / 17821782.18}]] 1]

test static-unit-under "a cell drawing 99 nA prints a figure below 100" -body {
    set value [static_figure [static_stand_ins] idd_under_1]
    list [format %.3f $value] [expr {$value < 100}]
} -result [list [static_nA [expr {1.8 / 18181818.18}]] 1]

# Failed currents
# A NaN in either vector must reach the printed figure, which signoff does not
# take as a number. inf - inf gives the NaN, because ngspice refuses 0 / 0.

foreach vector {0 1} {
    test static-nan-$vector "a NaN current at A = $vector is printed as NaN" -body {
        set deck [static_case_deck [fresh_directory static-nan] lowdraw_1]
        set deck [string map [list "i(Vlowdraw_1_$vector)" "(1e308 * 10 - 1e308 * 10)"] $deck]
        set run [ngspice_run $work/nan_$vector $deck]
        set value [dict get $run figures idd_lowdraw_1]
        list [dict get $run errors] [string trimleft [string tolower $value] +-] \
            [regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $value]
    } -result {{} nan 0}
}

# Without the operating point no current exists, so ngspice reports errors and
# prints no figure at all.
test static-no-op "a deck whose analysis did not run prints no figure" -body {
    set deck [regsub -line {^op$} [static_case_deck [fresh_directory static-no-op] {lowdraw_1 over_1}] {}]
    set run [ngspice_run $work/no_op $deck]
    list [dict keys [dict get $run figures]] [expr {[llength [dict get $run errors]] > 0}]
} -result {{} 1}

# Hand calculation at ss_100C_1v60
# The extracted inv_1 at each vector against one off device, read at its
# source, in a run of its own with Vgs = 0 and |Vds| = 1.6 V. When we measured
# it the pMOS vector (A = 1) came within 0.3% of the off pfet, 1.82 nA. The
# nMOS vector (A = 0) came to 1.50 times the off nfet, 7.9 pA against 5.2 pA,
# because the cell draws the nMOS drain current, and the drain's junction to
# the substrate (ad = 0.1176, pd = 1.4 in the extracted netlist) leaks 2.6 pA
# more at this corner. We hold the pMOS vector and the figure to 0.75 to 1.35
# and the nMOS vector to 1.2 to 1.9. Both catch a current half or twice as
# large, and a swapped vector misses by more than two decades.

proc static_device_deck {} {
    return [join [list "* Off devices at ss, 1.6 V, 100 C" \
        {*}[static_models ss 100] \
        "Vdd vdd 0 1.6" \
        "Vsn sn 0 0" \
        "Xn vdd 0 sn 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" \
        "Vsp vdd sp 0" \
        "Xp 0 vdd sp vdd sky130_fd_pr__pfet_01v8 w=1.475 l=0.15" \
        .control op \
        "let off_nfet = 1e9 * i(Vsn)" \
        "let off_pfet = 1e9 * i(Vsp)" \
        "print off_nfet" "print off_pfet" \
        .endc .end] \n]\n
}

proc static_hand_runs {} {
    global work hand_runs
    if {[info exists hand_runs]} {
        return $hand_runs
    }
    set netlist build/extracted/inv_1.spice
    if {![file isfile $netlist]} {
        error "no $netlist; run signoff extract signoff/wolay.toml first"
    }
    set devices [ngspice_run $work/devices [static_device_deck]]
    set header [list ".param vdd=1.6" {*}[static_models ss 100] ".include [file normalize $netlist]"]
    set deck [static_cell_deck [read_text benches/static/static.sp] inv_1]
    set cell [ngspice_run $work/inv_1 [static_with_header \
        [static_with_prints $deck {supply_inv_1_0 supply_inv_1_1}] $header]]
    set hand_runs [dict create devices $devices cell $cell]
    return $hand_runs
}

proc static_ratio {value reference low high} {
    set ratio [expr {$value / $reference}]
    if {$ratio >= $low && $ratio <= $high} {
        return "within $low to $high"
    }
    return "ratio [format %.3g $ratio] ($value over $reference) outside $low to $high"
}

test static-hand-runs "both hand-calculation runs have no error" -body {
    set runs [static_hand_runs]
    lmap name {devices cell} {list [dict get $runs $name status] [dict get $runs $name errors]}
} -result {{0 {}} {0 {}}}

test static-hand-nmos-off "inv_1 at A = 0 draws about the off nfet's current" -body {
    set runs [static_hand_runs]
    static_ratio [static_figure [dict get $runs cell] supply_inv_1_0] \
        [static_figure [dict get $runs devices] off_nfet] 1.2 1.9
} -result {within 1.2 to 1.9}

test static-hand-pmos-off "inv_1 at A = 1 draws about the off pfet's current" -body {
    set runs [static_hand_runs]
    static_ratio [static_figure [dict get $runs cell] supply_inv_1_1] \
        [static_figure [dict get $runs devices] off_pfet] 0.75 1.35
} -result {within 0.75 to 1.35}

test static-hand-largest "idd_inv_1 is about the larger off current" -body {
    set runs [static_hand_runs]
    set devices [dict get $runs devices]
    static_ratio [static_figure [dict get $runs cell] idd_inv_1] \
        [expr {max([static_figure $devices off_nfet], [static_figure $devices off_pfet])}] 0.75 1.35
} -result {within 0.75 to 1.35}

file delete -force $work
foreach directory [glob -nocomplain -directory [temporaryDirectory] static-*] {
    file delete -force $directory
}

cleanupTests
