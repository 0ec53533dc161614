# Dual-rail bench: walk, deck, reading the measures, and runs on extracted cells

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root benches wddl wddl.tcl]
source [file join $::root char compare.tcl]

set cases tests/cases/wddl
set and2_walk [wddl::walk [truth::read_table tests/cases/truth/wddl_and2_1.truth]]
set pre_walk [wddl::walk [truth::read_table tests/cases/truth/wddl_pre_1.truth]]

# Fixture edits
# The fixture is one bench run of wddl_and2_1 at tt. Each edit must hit exactly
# one measure, so that a renamed measure cannot leave the test passing on the
# fixture's own value.

proc wddl_fixture {{name and2_1}} {
    return [read_text [file join $::cases $name.txt]]
}

proc wddl_set {text name value} {
    set count [regsub -line "^$name\\s*=.*$" $text "$name = $value" text]
    if {$count != 1} {
        error "the fixture has $count lines for $name"
    }
    return $text
}

proc wddl_drop {text name} {
    set count [regsub -line "^$name\\s*=.*\n" $text "" text]
    if {$count != 1} {
        error "the fixture has $count lines for $name"
    }
    return $text
}

# The figures of one cell from a log, as a dict, with the list of unbalanced
# cells under the key unbalanced
proc wddl_figures {text {netlist build/extracted/wddl_and2_1.spice} {cell wddl_and2_1} {walk ""}} {
    if {$walk eq ""} {
        set walk $::and2_walk
    }
    set lines [wddl::figures $cell [dict create $cell $walk] [wddl::results $text] $netlist 1.8]
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        } elseif {[regexp {^unbalanced cells[^:]*: (.*)$} $line - list]} {
            dict set figures unbalanced $list
        } else {
            error "unexpected line '$line'"
        }
    }
    return $figures
}

proc wddl_pre_figures {text} {
    return [wddl_figures $text build/extracted/wddl_pre_1.spice wddl_pre_1 $::pre_walk]
}

proc wddl_errors {text} {
    set figures [wddl_figures $text]
    return [list [dict get $figures precharge_errors_wddl_and2_1] [dict get $figures eval_errors_wddl_and2_1]]
}

# Crossing time, in s, for a delay in ps after the last input edge of a value's
# evaluation (edge r) or precharge (edge f)
proc wddl_crossing {index edge delay {walk ""}} {
    if {$walk eq ""} {
        set walk $::and2_walk
    }
    lassign [wddl::phases $index] evaluation precharge
    set start [expr {$edge eq "r" ? $evaluation : $precharge}]
    return [format %.6e [expr {($start + [wddl::last_edge $walk] + $delay) * 1e-12}]]
}

# Walk and deck

test wddl-walk-and2 "wddl_and2_1's values in pair order, with the rails each raises" -body {
    list [dict get $and2_walk pairs] [dict get $and2_walk rails] [dict get $and2_walk values]
} -result {{A B} {{Y_T Y_F}} {{00 {A_F B_F Y_F}} {01 {A_F B_T Y_F}} {10 {A_T B_F Y_F}} {11 {A_T B_T Y_T}}}}

test wddl-walk-ao21 "wddl_ao21_1's value 100 raises A1_T, A2_F, B1_F and Y_F" -body {
    set walk [wddl::walk [truth::read_table tests/cases/truth/wddl_ao21_1.truth]]
    list [dict get $walk pairs] [llength [dict get $walk values]] [lindex [dict get $walk values] 4]
} -result {{A1 A2 B1} 8 {100 {A1_T A2_F B1_F Y_F}}}

test wddl-source-stagger "B_T rises 20 ps after A's rail in values 01 and 11, and falls 20 ps after it in precharge" -body {
    wddl::source_line wddl_and2_1 $and2_walk B_T 1.8
} -result "Vwddl_and2_1_b_t wddl_and2_1_b_t 0 pwl(0 0 4520.0000p 0 4723.8333p 1.8 6020.0000p 1.8 6223.8333p 0\
    10520.0000p 0 10723.8333p 1.8 12020.0000p 1.8 12223.8333p 0)"

test wddl-source-first "A_F of the first pair rises at the start of values 00 and 01" -body {
    wddl::source_line wddl_and2_1 $and2_walk A_F 1.8
} -result "Vwddl_and2_1_a_f wddl_and2_1_a_f 0 pwl(0 0 1500.0000p 0 1703.8333p 1.8 3000.0000p 1.8 3203.8333p 0\
    4500.0000p 0 4703.8333p 1.8 6000.0000p 1.8 6203.8333p 0)"

test wddl-measures "value 10 measures Y_F's crossings and the supply charge over its cycle" -body {
    set lines [wddl::measure_lines wddl_and2_1 $and2_walk 10 {A_T B_F Y_F} 2 1.8]
    list [lsearch -inline -glob $lines {.meas tran r_*}] [lsearch -inline -glob $lines {.meas tran q_*}] \
        [llength [lsearch -all -regexp $lines {_y_t }]]
} -result {{.meas tran r_wddl_and2_1_10_y_f when v(wddl_and2_1_y_f)=0.9 rise=1 td=7500p}\
    {.meas tran q_wddl_and2_1_10 integ i(vwddl_and2_1_vdd) from=7500p to=10500p} 5}

test wddl-deck-supplies "our cell and the kit pair draw from supplies of their own, which the charges read" -body {
    set walks [dict create wddl_and2_1 $and2_walk]
    set ports [dict create wddl_and2_1 [wddl::ports build/extracted/wddl_and2_1.spice wddl_and2_1]]
    set kit_ports [dict create sky130_fd_sc_hd__and2_1 {A B VGND VNB VPB VPWR X} sky130_fd_sc_hd__or2_1 {A B VGND VNB VPB VPWR X}]
    set deck [wddl::deck header.sp netlist.sp {} wddl_and2_1 $walks $ports $kit_ports 1.8]
    list [regexp -line {^Xwddl_and2_1 wddl_and2_1_a_f wddl_and2_1_a_t wddl_and2_1_b_f wddl_and2_1_b_t 0 0 wddl_and2_1_vdd wddl_and2_1_vdd wddl_and2_1_y_f wddl_and2_1_y_t wddl_and2_1$} $deck] \
        [regexp -line {^Xkit_wddl_and2_1_y_t wddl_and2_1_a_t wddl_and2_1_b_t 0 0 wddl_and2_1_kit_vdd wddl_and2_1_kit_vdd wddl_and2_1_kit_y_t sky130_fd_sc_hd__and2_1$} $deck] \
        [regexp -line {^Xkit_wddl_and2_1_y_f wddl_and2_1_a_f wddl_and2_1_b_f 0 0 wddl_and2_1_kit_vdd wddl_and2_1_kit_vdd wddl_and2_1_kit_y_f sky130_fd_sc_hd__or2_1$} $deck] \
        [regexp -line {^\.meas tran q_wddl_and2_1_11 integ i\(vwddl_and2_1_vdd\) } $deck] \
        [regexp -line {^\.meas tran kq_wddl_and2_1_11 integ i\(vwddl_and2_1_kit_vdd\) } $deck] \
        [llength [regexp -all -line -inline {^C\S+ \S+ 0 9.4f$} $deck]]
} -result {1 1 1 1 1 4}

# wddl_pre_1 and wddl_xor2_1
# wddl_pre_1's table names PRE as its precharge input, so its values are those
# of D alone, PRE carries the precharge wave and D changes halfway through each
# precharge. A table with two data inputs shows D and E changing apart.

set two_walk [wddl::walk [truth::read_table $cases/two_data.truth]]

test wddl-walk-pre "wddl_pre_1's values are D's, and PRE is its precharge input" -body {
    lmap key {pairs precharge rails values} {dict get $pre_walk $key}
} -result {D PRE {{Y_T Y_F}} {{0 Y_F} {1 {D Y_T}}}}

test wddl-walk-xor "wddl_xor2_1 raises Y_T where A and B differ" -body {
    set walk [wddl::walk [truth::read_table tests/cases/truth/wddl_xor2_1.truth]]
    list [dict get $walk pairs] [dict get $walk values]
} -result {{A B} {{00 {A_F B_F Y_F}} {01 {A_F B_T Y_T}} {10 {A_T B_F Y_T}} {11 {A_T B_T Y_F}}}}

test wddl-source-precharge "PRE is high but in evaluation, falling at its start and rising at the precharge's" -body {
    wddl::source_line wddl_pre_1 $pre_walk PRE 1.8
} -result "Vwddl_pre_1_pre wddl_pre_1_pre 0 pwl(0 1.8 1500.0000p 1.8 1703.8333p 0 3000.0000p 0 3203.8333p 1.8\
    4500.0000p 1.8 4703.8333p 0 6000.0000p 0 6203.8333p 1.8)"

test wddl-source-data "D rises halfway through the precharge before value 1 and is held through its evaluation" -body {
    wddl::source_line wddl_pre_1 $pre_walk D 1.8
} -result "Vwddl_pre_1_d wddl_pre_1_d 0 pwl(0 0 3750.0000p 0 3953.8333p 1.8)"

test wddl-source-data-both "E of the two-input table rises and falls at the data edges, and D starts low" -body {
    list [wddl::source_line two $two_walk E 1.8] [wddl::source_line two $two_walk D 1.8]
} -result {{Vtwo_e two_e 0 pwl(0 0 3750.0000p 0 3953.8333p 1.8 6750.0000p 1.8 6953.8333p 0 9750.0000p 0 9953.8333p 1.8)}\
    {Vtwo_d two_d 0 pwl(0 0 6750.0000p 0 6953.8333p 1.8)}}

test wddl-last-edge "the last input edge is PRE's with two data inputs, and the second pair's 20 ps later for wddl_and2_1" -body {
    list [format %.4f [wddl::last_edge $two_walk]] [format %.4f [wddl::last_edge $and2_walk]]
} -result {101.9167 121.9167}

# Ports as the extracted netlists order them
set pre_ports {D PRE VGND VNB VPB VPWR Y_F Y_T}
set xor_ports {A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T}

test wddl-deck-pre-kit "and2b_1 takes PRE on A_N and D on B, and nor2_1 D on A and PRE on B" -body {
    set kit_ports [dict create sky130_fd_sc_hd__and2b_1 {A_N B VGND VNB VPB VPWR X} \
        sky130_fd_sc_hd__nor2_1 {A B VGND VNB VPB VPWR Y}]
    set lines [wddl::cell_lines wddl_pre_1 $pre_walk $pre_ports $kit_ports 1.8]
    list [lsearch -inline -glob $lines {Xwddl_pre_1 *}] [lsearch -all -inline -glob $lines {Xkit_*}]
} -result {{Xwddl_pre_1 wddl_pre_1_d wddl_pre_1_pre 0 0 wddl_pre_1_vdd wddl_pre_1_vdd wddl_pre_1_y_f wddl_pre_1_y_t wddl_pre_1}\
    {{Xkit_wddl_pre_1_y_t wddl_pre_1_pre wddl_pre_1_d 0 0 wddl_pre_1_kit_vdd wddl_pre_1_kit_vdd wddl_pre_1_kit_y_t sky130_fd_sc_hd__and2b_1}\
    {Xkit_wddl_pre_1_y_f wddl_pre_1_d wddl_pre_1_pre 0 0 wddl_pre_1_kit_vdd wddl_pre_1_kit_vdd wddl_pre_1_kit_y_f sky130_fd_sc_hd__nor2_1}}}

# a22o_1 gives (A1 & A2) | (B1 & B2), so each product of t and of f takes a pin pair
test wddl-deck-xor-kit "each rail's a22o_1 takes the two products of its rail" -body {
    set walk [wddl::walk [truth::read_table tests/cases/truth/wddl_xor2_1.truth]]
    set kit_ports [dict create sky130_fd_sc_hd__a22o_1 {A1 A2 B1 B2 VGND VNB VPB VPWR X}]
    lsearch -all -inline -glob [wddl::cell_lines wddl_xor2_1 $walk $xor_ports $kit_ports 1.8] {Xkit_*}
} -result {{Xkit_wddl_xor2_1_y_t wddl_xor2_1_a_t wddl_xor2_1_b_f wddl_xor2_1_a_f wddl_xor2_1_b_t 0 0 wddl_xor2_1_kit_vdd wddl_xor2_1_kit_vdd wddl_xor2_1_kit_y_t sky130_fd_sc_hd__a22o_1}\
    {Xkit_wddl_xor2_1_y_f wddl_xor2_1_a_t wddl_xor2_1_b_t wddl_xor2_1_a_f wddl_xor2_1_b_f 0 0 wddl_xor2_1_kit_vdd wddl_xor2_1_kit_vdd wddl_xor2_1_kit_y_f sky130_fd_sc_hd__a22o_1}}

test wddl-kit-pairs-made "make kit extracts every kit cell that the bench names" -body {
    if {![regexp -line {^KIT_PAIRS := (.*)$} [read_text Makefile] - made]} {
        error "the Makefile has no KIT_PAIRS line"
    }
    set missing {}
    dict for {cell rails} $wddl::pairs {
        dict for {rail kit} $rails {
            if {[regsub {^sky130_fd_sc_hd__} [lindex $kit 0] {}] ni $made} {
                lappend missing "$cell $rail [lindex $kit 0]"
            }
        }
    }
    set missing
} -result {}

# The second fixture is one bench run of wddl_pre_1 at tt.

test wddl-pre-fixture "the wddl_pre_1 fixture gives no errors and the run's figures" -body {
    set figures [wddl_pre_figures [wddl_fixture pre_1]]
    lmap name {precharge_errors_wddl_pre_1 eval_errors_wddl_pre_1 delay_wddl_pre_1 delay_kit_wddl_pre_1
        energy_wddl_pre_1_1 ned_wddl_pre_1} {dict get $figures $name}
} -result {0 0 129.30 287.38 56.566 5.893}

test wddl-pre-delay "wddl_pre_1's delay is taken from PRE's edge" -body {
    set text [wddl_set [wddl_fixture pre_1] r_wddl_pre_1_1_y_t [wddl_crossing 1 r 300 $pre_walk]]
    dict get [wddl_pre_figures $text] delay_wddl_pre_1
} -result {300.00}

# D takes value 1's level at 3750 ps, halfway through the precharge after value 0
foreach {measure time expected} {
    f_wddl_pre_1_0_y_f 3749e-12 {647.08 287.38}
    f_wddl_pre_1_0_y_f 3751e-12 {wddl_pre_1 rail Y_F at value 0 does not pass half the supply before the data inputs change}
    kf_wddl_pre_1_0_y_f 3749e-12 {129.30 647.08}
    kf_wddl_pre_1_0_y_f 3751e-12 {kit pair of wddl_pre_1 rail Y_F at value 0 does not pass half the supply before the data inputs change}
} {
    test wddl-pre-fall-$measure-$time "a fall at $time s, against D's change at 3750 ps" -body {
        set text [wddl_set [wddl_fixture pre_1] $measure $time]
        if {[catch {wddl_pre_figures $text} figures]} {
            return $figures
        }
        list [dict get $figures delay_wddl_pre_1] [dict get $figures delay_kit_wddl_pre_1]
    } -result $expected
}

# Reading the fixture

test wddl-fixture "the fixture gives no errors and the run's figures" -body {
    set figures [wddl_figures [wddl_fixture]]
    lmap name {precharge_errors_wddl_and2_1 eval_errors_wddl_and2_1 delay_wddl_and2_1 delay_kit_wddl_and2_1
        energy_wddl_and2_1_10 ned_wddl_and2_1 unbalanced} {dict get $figures $name}
} -result {0 0 161.00 313.07 73.807 21.153 none}

# Each threshold on its own, just inside and just past it, at VDD = 1.8 V:
# 1.62 V for the expected rail, 0.18 V for the other rail and for precharge,
# 0.9 V for both rails at once.
foreach {measure value expected} {
    e_wddl_and2_1_00_y_f 1.621 {0 0}
    e_wddl_and2_1_00_y_f 1.619 {0 1}
    e_wddl_and2_1_11_y_t 1.621 {0 0}
    e_wddl_and2_1_11_y_t 1.619 {0 1}
    e_wddl_and2_1_00_y_t 0.179 {0 0}
    e_wddl_and2_1_00_y_t 0.181 {0 1}
    e_wddl_and2_1_11_y_f 0.179 {0 0}
    e_wddl_and2_1_11_y_f 0.181 {0 1}
    p_wddl_and2_1_01_y_t 0.179 {0 0}
    p_wddl_and2_1_01_y_t 0.181 {1 0}
    p_wddl_and2_1_10_y_f 0.179 {0 0}
    p_wddl_and2_1_10_y_f 0.181 {1 0}
    b_wddl_and2_1_11_y_t 0.899 {0 0}
    b_wddl_and2_1_11_y_t 0.901 {0 1}
} {
    test wddl-edge-$measure-$value "$measure at $value V gives precharge and evaluation errors $expected" -body {
        wddl_errors [wddl_set [wddl_fixture] $measure $value]
    } -result $expected
}

test wddl-errors-add "errors in three values add up, and one value with two wrong rails counts once" -body {
    set text [wddl_set [wddl_fixture] e_wddl_and2_1_00_y_t 1.0]
    set text [wddl_set $text e_wddl_and2_1_00_y_f 1.0]
    set text [wddl_set $text b_wddl_and2_1_01_y_t 1.2]
    set text [wddl_set $text p_wddl_and2_1_11_y_t 0.5]
    wddl_errors $text
} -result {1 2}

test wddl-kit-settles "a kit output that has not settled stops the bench" -body {
    error_of {wddl_figures [wddl_set [wddl_fixture] kp_wddl_and2_1_01_y_f 0.3]}
} -result {the kit pair of wddl_and2_1 does not settle in the phases of value 01}

# Delays

foreach {first last expected} {400 380 400.00 380 400 400.00} {
    test wddl-worst-$first-$last "value 00's Y_F rise at $first ps and 11's Y_T rise at $last ps give a worst of $expected" -body {
        set text [wddl_set [wddl_fixture] r_wddl_and2_1_00_y_f [wddl_crossing 0 r $first]]
        set text [wddl_set $text r_wddl_and2_1_11_y_t [wddl_crossing 3 r $last]]
        dict get [wddl_figures $text] delay_wddl_and2_1
    } -result $expected
}

foreach {first last expected} {390 370 390.00 370 390 390.00} {
    test wddl-worst-fall-$first-$last "falls in precharge count too: 01 at $first ps and 10 at $last ps give $expected" -body {
        set text [wddl_set [wddl_fixture] f_wddl_and2_1_01_y_f [wddl_crossing 1 f $first]]
        set text [wddl_set $text f_wddl_and2_1_10_y_f [wddl_crossing 2 f $last]]
        dict get [wddl_figures $text] delay_wddl_and2_1
    } -result $expected
}

test wddl-worst-kit "the kit's worst is its own, and the ratio is ours over it" -body {
    set text [wddl_set [wddl_fixture] kf_wddl_and2_1_11_y_t [wddl_crossing 3 f 500]]
    set figures [wddl_figures $text]
    list [dict get $figures delay_kit_wddl_and2_1] [dict get $figures delay_ratio_wddl_and2_1]
} -result {500.00 0.3220}

test wddl-delay-skips-errors "a value with an evaluation error gives no delay, and the rest still do" -body {
    set text [wddl_set [wddl_fixture] r_wddl_and2_1_00_y_f [wddl_crossing 0 r 900]]
    set text [wddl_set $text e_wddl_and2_1_00_y_f 1.0]
    set figures [wddl_figures $text]
    list [dict get $figures eval_errors_wddl_and2_1] [dict get $figures delay_wddl_and2_1]
} -result {1 161.00}

test wddl-no-crossing "a rail that passes half the supply only in the next phase stops the bench" -body {
    set text [wddl_set [wddl_fixture] r_wddl_and2_1_01_y_f [wddl_crossing 1 r 1400]]
    error_of {wddl_figures $text}
} -result {wddl_and2_1 rail Y_F at value 01 does not pass half the supply in its phase}

# Broken logs

test wddl-empty "an empty log is refused, never read as no errors" -body {
    error_of {wddl_figures ""}
} -result {no measure e_wddl_and2_1_00_y_t}

test wddl-missing "a log without one measure is refused" -body {
    error_of {wddl_figures [wddl_drop [wddl_fixture] p_wddl_and2_1_10_y_f]}
} -result {no measure p_wddl_and2_1_10_y_f}

test wddl-garbled "a measure that is not a number is refused" -body {
    error_of {wddl_figures [wddl_set [wddl_fixture] q_wddl_and2_1_01 -3.4e-14x]}
} -result {measure q_wddl_and2_1_01 is not a number: -3.4e-14x}

test wddl-nan "a measure printed as nan is refused" -body {
    error_of {wddl_figures [wddl_set [wddl_fixture] b_wddl_and2_1_10_y_t nan]}
} -result {measure b_wddl_and2_1_10_y_t is not a number: nan}

test wddl-twice "a measure printed twice is refused" -body {
    error_of {wddl_figures "[wddl_fixture]e_wddl_and2_1_00_y_t = 0\n"}
} -result {measure e_wddl_and2_1_00_y_t is printed twice}

test wddl-failed-level "a level measure that failed is refused" -body {
    set text "[wddl_drop [wddl_fixture] e_wddl_and2_1_01_y_f]Error: measure  e_wddl_and2_1_01_y_f  when(WHEN) : out of interval\n"
    error_of {wddl_figures $text}
} -result {measure e_wddl_and2_1_01_y_f failed}

test wddl-failed-crossing "a crossing that failed is read as none, which stops the bench on a clean value" -body {
    set text "[wddl_drop [wddl_fixture] kr_wddl_and2_1_11_y_t]Error: measure  kr_wddl_and2_1_11_y_t  when(WHEN) : out of interval\n"
    append text " .meas tran kr_wddl_and2_1_11_y_t when v(wddl_and2_1_kit_y_t)=0.9 rise=1 td=10500p failed!\n"
    error_of {wddl_figures $text}
} -result {kit pair of wddl_and2_1 rail Y_T at value 11 does not pass half the supply in its phase}

test wddl-ngspice-error "any other error that ngspice prints is refused" -body {
    error_of {wddl_figures "[wddl_fixture]Error: singular matrix\n"}
} -result {ngspice reported: Error: singular matrix}

# Energy spread, in percent

test wddl-spread-hand "1, 2, 3 and 4 fJ give a deviation of 75% and a standard deviation of 44.72%" -body {
    lmap figure [wddl::spread {1 2 3 4}] {format %.2f $figure}
} -result {75.00 44.72}

test wddl-spread-order "the largest and least energy are found in either order" -body {
    list [lmap figure [wddl::spread {4 1 3 2}] {format %.2f $figure}] \
        [lmap figure [wddl::spread {2 3 1 4}] {format %.2f $figure}]
} -result {{75.00 44.72} {75.00 44.72}}

test wddl-spread-fixture "value 10's energy raised to 90 fJ gives the new deviation" -body {
    set text [wddl_set [wddl_fixture] q_wddl_and2_1_10 [format %.6e [expr {-90e-15 / 1.8}]]]
    set figures [wddl_figures $text]
    list [dict get $figures energy_wddl_and2_1_10] [dict get $figures ned_wddl_and2_1]
} -result {90.000 35.339}

test wddl-spread-zero "an energy that is not positive is refused" -body {
    error_of {wddl::spread {3 0 2}}
} -result {an energy per cycle is not positive: 0}

test wddl-spread-one "one energy gives no spread" -body {
    error_of {wddl::spread 3}
} -result {a spread needs two energies or more}

# Rail capacitance

test wddl-net-capacitance "Y_T's capacitors in the hand-written netlist add up, the coupling to Y_F included" -body {
    list [format %.4f [wddl::net_capacitance $cases/rails.spice wddl_and2_1 Y_T]] \
        [format %.4f [wddl::net_capacitance $cases/rails.spice wddl_and2_1 Y_F]]
} -result {1.0000 0.9499}

foreach {true false expected} {1.0 0.9 10.000 0.9 1.0 10.000 1.0 0.9499 5.010} {
    test wddl-imbalance-$true-$false "rails of $true and $false fF differ by $expected%" -body {
        format %.3f [wddl::imbalance $true $false]
    } -result $expected
}

test wddl-imbalance-none "two rails without capacitance are refused" -body {
    error_of {wddl::imbalance 0 0}
} -result {both rails have no capacitance}

test wddl-unbalanced "5.01% is listed as unbalanced, 4.99% is not" -body {
    list [dict get [wddl_figures [wddl_fixture] $cases/rails.spice] unbalanced] \
        [dict get [wddl_figures [wddl_fixture] $cases/rails_even.spice] unbalanced]
} -result {{wddl_and2_1 (5.01%)} none}

test wddl-capacitor-line "a capacitor line that is not name, two nodes and a value is refused" -body {
    error_of {wddl::net_capacitance $cases/bad_capacitor.spice wddl_and2_1 Y_T}
} -result "$cases/bad_capacitor.spice: capacitor line 'Cw3 Y_T VGND 1f m=2' is not 'name node node value'"

test wddl-capacitor-value "a capacitor value that is not a number is refused" -body {
    error_of {wddl::net_capacitance $cases/bad_value.spice wddl_and2_1 Y_T}
} -result {'1ff' is not a capacitance}

test wddl-capacitor-cell "a netlist without the cell is refused" -body {
    error_of {wddl::net_capacitance $cases/rails.spice wddl_ao21_1 Y_T}
} -result "$cases/rails.spice holds no subcircuit wddl_ao21_1"

test wddl-number "SPICE suffixes scale a value" -body {
    list [wddl::number 2e-18] [wddl::number 1.5f] [wddl::number 3meg] [wddl::number 0.5P]
} -match glob -result {2e-18 1.50000000000000*e-15 3000000.0 5e-13}

# Command line

test wddl-usage "an unknown option gives the usage" -body {
    run_script benches/wddl/wddl.tcl -corner tt
} -result {1 {wddl: usage: tclsh benches/wddl/wddl.tcl ?-header VALUE? ?-netlist VALUE? ?-directory VALUE? ?-vdd VALUE? ?-tables VALUE? ?-kit VALUE? ?-step VALUE? ?-phase VALUE? ?-slew VALUE? ?-load VALUE?}}

test wddl-no-netlist "a missing netlist is refused" -body {
    run_script benches/wddl/wddl.tcl -header $cases/rails.spice -netlist $cases/none.spice -vdd 1.8 -directory build/tests/wddl_none
} -result "1 {wddl: no netlist file $cases/none.spice}"

test wddl-bad-phase "a phase that is not a positive number is refused" -body {
    run_script benches/wddl/wddl.tcl -header $cases/rails.spice -netlist $cases/rails.spice -vdd 1.8 -directory build/tests/wddl_none -phase -5
} -result {1 {wddl: phase '-5' is not a positive number}}

test wddl-no-kit "a kit netlist that make kit has not written is refused" -body {
    run_script benches/wddl/wddl.tcl -header $cases/rails.spice -netlist $cases/rails.spice -vdd 1.8 -directory build/tests/wddl_none -kit build/tests/nokit
} -result {1 {wddl: no kit netlist build/tests/nokit/sky130_fd_sc_hd__and2_1.spice (make kit extracts it)}}

test wddl-no-pair "a cell without a kit pair is refused" -body {
    run_script benches/wddl/wddl.tcl -header $cases/rails.spice -netlist build/extracted/nand2_1.spice -vdd 1.8 -directory build/tests/wddl_none
} -result {1 {wddl: nand2_1 has no kit pair in the bench}}

test wddl-single-rail "a cell whose table is not dual-rail is refused" -body {
    run_script benches/wddl/wddl.tcl -header $cases/rails.spice -netlist $cases/rails.spice -vdd 1.8 \
        -directory build/tests/wddl_none -tables $cases/single
} -result {1 {wddl: the truth table of wddl_and2_1 is not a dual-rail table}}

# ngspice stand-in
# The bench's own run, with a stand-in for ngspice that prints nothing, a log, or
# crashes. None of these may print a figure.

proc wddl_stub {mode {log ""}} {
    set path $::env(PATH)
    set ::env(PATH) [file join $::root $::cases stub]:$path
    set ::env(WDDL_STUB) $mode
    set ::env(WDDL_STUB_LOG) $log
    try {
        set directory [fresh_directory wddl_stub]
        return [run_script benches/wddl/wddl.tcl -header $::cases/rails.spice \
            -netlist build/extracted/wddl_and2_1.spice -vdd 1.8 -directory $directory]
    } finally {
        set ::env(PATH) $path
        unset ::env(WDDL_STUB) ::env(WDDL_STUB_LOG)
    }
}

test wddl-stub-fixture "the stand-in printing the fixture gives the fixture's figures" -body {
    lassign [wddl_stub log [file join $::root $cases and2_1.txt]] code output
    list $code [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {0 {precharge_errors_wddl_and2_1 = 0} {unbalanced cells, rail imbalance above 5%: none}}

test wddl-stub-empty "an ngspice that prints nothing fails the bench" -body {
    wddl_stub empty
} -result {1 {wddl: no measure e_wddl_and2_1_00_y_t}}

test wddl-stub-crash "an ngspice that crashes fails the bench" -body {
    lassign [wddl_stub crash] code output
    list $code [regexp {^wddl: ngspice exited with status 139, see } $output]
} -result {1 1}

test wddl-stub-garbled "an ngspice log with a garbled measure fails the bench" -body {
    set log [fresh_directory wddl_stub_log]/garbled.log
    set channel [open $log w]
    puts -nonewline $channel [wddl_set [wddl_fixture] kq_wddl_and2_1_11 -2.8e-1-4]
    close $channel
    wddl_stub log $log
} -result {1 {wddl: measure kq_wddl_and2_1_11 is not a number: -2.8e-1-4}}

# Runs on extracted and stand-in cells

test wddl-glitch "a true rail that pulses while the false rail rises is one evaluation error, though it ends low" -body {
    set directory [fresh_directory wddl_glitch]
    lassign [run_script benches/wddl/wddl.tcl -header [corner_header $directory tt] \
        -netlist $cases/glitch.spice -vdd 1.8 -directory $directory/run] code output
    set values [wddl::results [read_text $directory/run/ngspice.log]]
    list $code [regexp -line {^precharge_errors_wddl_and2_1 = 0$} $output] \
        [regexp -line {^eval_errors_wddl_and2_1 = 1$} $output] \
        [expr {[dict get $values e_wddl_and2_1_10_y_t] < 0.18}] [expr {[dict get $values b_wddl_and2_1_10_y_t] > 0.9}]
} -result {0 1 1 1 1}

test wddl-new-cells "extracted wddl_pre_1 and wddl_xor2_1 end right at tt, and so do their kit pairs" -body {
    set directory [fresh_directory wddl_new_cells]
    lassign [run_script benches/wddl/wddl.tcl -header [corner_header $directory tt] \
        -netlist [wddl_netlist $directory {wddl_pre_1 wddl_xor2_1}] -vdd 1.8 -directory $directory/run] code output
    set figures [printed_figures $output]
    list $code {*}[lmap name {precharge_errors_wddl_pre_1 eval_errors_wddl_pre_1 precharge_errors_wddl_xor2_1
        eval_errors_wddl_xor2_1} {dict get $figures $name}] \
        [dict exists $figures delay_ratio_wddl_pre_1] [dict exists $figures delay_ratio_wddl_xor2_1]
} -cleanup {
    file delete -force [file join [temporaryDirectory] wddl_new_cells]
} -result {0 0 0 0 0 1 1}

# D that changes during evaluation
# The bench's deck for the extracted wddl_pre_1 at tt, with our cell's D moved
# to a source of its own and the kit pair left on the bench's D. Returns the
# figures, with the measures under the key values.

proc wddl_pre_data {name points} {
    set directory [fresh_directory $name]
    set netlist [wddl_netlist $directory wddl_pre_1]
    set kit_ports [dict create]
    set kit_netlists {}
    foreach kit {sky130_fd_sc_hd__and2b_1 sky130_fd_sc_hd__nor2_1} {
        set path [file join $::root build kit $kit.spice]
        dict set kit_ports $kit [wddl::ports $path $kit]
        lappend kit_netlists $path
    }
    set deck [wddl::deck [corner_header $directory tt] $netlist $kit_netlists wddl_pre_1 \
        [dict create wddl_pre_1 $::pre_walk] [dict create wddl_pre_1 [wddl::ports $netlist wddl_pre_1]] $kit_ports 1.8]
    set count [regsub -line {^(Xwddl_pre_1) wddl_pre_1_d } $deck \
        "Vwddl_pre_1_moved wddl_pre_1_moved 0 pwl($points)\n\\1 wddl_pre_1_moved " deck]
    if {$count != 1} {
        error "the deck has $count instances of wddl_pre_1"
    }
    set values [wddl::results [command::ngspice $directory/run wddl $deck]]
    set figures [wddl_pre_figures [read_text $directory/run/ngspice.log]]
    dict set figures values $values
    return $figures
}

# In value 1 D falls 500 ps into the evaluation and rises again 400 ps later.
# Y_F rises while Y_T is still high and both fall back before the end, so only
# the both-rails measure sees it.
test wddl-pre-data-pulse "a low pulse on D in evaluation raises Y_F beside Y_T, which is one evaluation error" -body {
    set figures [wddl_pre_data wddl_pre_pulse "0 0 3750p 0 3953.8333p 1.8 5000p 1.8 5203.8333p 0 5400p 0 5603.8333p 1.8"]
    set values [dict get $figures values]
    list [dict get $figures precharge_errors_wddl_pre_1] [dict get $figures eval_errors_wddl_pre_1] \
        [expr {[dict get $values b_wddl_pre_1_1_y_t] > 0.9}] \
        [expr {[dict get $values e_wddl_pre_1_1_y_t] > 1.62}] [expr {[dict get $values e_wddl_pre_1_1_y_f] < 0.18}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] wddl_pre_pulse]
} -result {0 1 1 1 1}

# D launched 750 ps into value 0's evaluation, not in the precharge before value 1
test wddl-pre-data-late "D rising in evaluation raises Y_T after Y_F, which is one evaluation error" -body {
    set figures [wddl_pre_data wddl_pre_late "0 0 2250p 0 2453.8333p 1.8"]
    set values [dict get $figures values]
    list [dict get $figures precharge_errors_wddl_pre_1] [dict get $figures eval_errors_wddl_pre_1] \
        [expr {[dict get $values e_wddl_pre_1_0_y_t] > 1.62}] [dict exists $figures delay_wddl_pre_1]
} -cleanup {
    file delete -force [file join [temporaryDirectory] wddl_pre_late]
} -result {0 1 1 1}

# One delay against the committed Liberty, off the table's diagonal: slew
# 0.023 ns (index 2) and 9.4 fF (index 4). In value 10 only B_F switches
# Y_F, with A_F held low, which is the Liberty arc B_F to Y_F. The kit's or2_1
# sees the same ramp on its B pin. One run serves both tests.

proc wddl_liberty_delays {} {
    if {![info exists ::wddl_liberty]} {
        set directory [fresh_directory wddl_liberty]
        lassign [run_script benches/wddl/wddl.tcl -header [corner_header $directory tt] \
            -netlist [wddl_netlist $directory wddl_and2_1] -vdd 1.8 -directory $directory/run \
            -slew 23 -load 9.4] code output
        if {$code} {
            error $output
        }
        set wddl::slew 23
        try {
            set values [wddl::results [read_text $directory/run/ngspice.log]]
            set ::wddl_liberty [list \
                [wddl::value_delays wddl_and2_1 $::and2_walk 10 {A_T B_F Y_F} 2 $values ""] \
                [wddl::value_delays wddl_and2_1 $::and2_walk 10 {A_T B_F Y_F} 2 $values k]]
        } finally {
            set wddl::slew 122.3
        }
    }
    return $::wddl_liberty
}

# Rise and fall in ps from one Liberty table pair, and whether each is within a
# share of the bench's
proc wddl_against {delays path cell output related share} {
    lassign $delays rise fall
    set liberty [dict get [compare::cell_figures [compare::cell_text $path $cell] $cell $output 0.023 0.0094] $related]
    set table_rise [expr {1000 * [dict get $liberty cell_rise]}]
    set table_fall [expr {1000 * [dict get $liberty cell_fall]}]
    list [expr {abs($rise / $table_rise - 1) < $share}] [expr {abs($fall / $table_fall - 1) < $share}] \
        [format "%.1f %.1f %.1f %.1f" $rise $table_rise $fall $table_fall]
}

# Listed miss: B_F falls in the precharge after 1.5 ns of evaluation, before the
# inner node of f's series pMOS has settled, while every Liberty edge starts
# from an operating point. The bench's falling delay comes out 1.3% short
# (signoff/pending). The test holds the figures, so that a change either way
# shows.
test wddl-liberty-delay-miss "Y_F's rise from B_F agrees with the tt Liberty within 1%, and its fall is 1.3% short (listed miss)" -body {
    wddl_against [lindex [wddl_liberty_delays] 0] views/lib/wolay__tt_025C_1v80.lib wddl_and2_1 Y_F B_F 0.01
} -result {1 0 {130.4 130.5 121.7 123.3}}

# The kit pair is extracted from the kit's layout and driven by a straight ramp,
# and its own Liberty was made otherwise, so the two agree only to about 10%
# (132.6 and 122.8 ps rising, 259.9 and 234.2 ps falling). The two edges are a
# factor of 2 apart, so a swapped edge still fails.
test wddl-kit-liberty "the kit's or2_1 rise and fall from B agree with the kit's tt Liberty within 15%" -body {
    wddl_against [lindex [wddl_liberty_delays] 1] \
        [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
        sky130_fd_sc_hd__or2_1 X B 0.15
} -match glob -result {1 1 *}

# Step and phase
# wddl_ao21_1 at ss is the slowest walk. A tenth of the step must move no delay
# by 0.1 ps and no energy by 0.1%; twice the phase moves no delay by 0.5 ps, and
# the energies only by the leakage of the longer cycle, under 1.5%.

proc wddl_ao21_ss {name args} {
    set directory [fresh_directory $name]
    lassign [run_script benches/wddl/wddl.tcl -header [corner_header $directory ss] \
        -netlist [wddl_netlist $directory wddl_ao21_1] -vdd 1.6 -directory $directory/run {*}$args] code output
    if {$code} {
        error $output
    }
    return [printed_figures $output]
}

proc wddl_apart {base other delay_limit energy_share} {
    set apart {}
    dict for {figure value} $base {
        set changed [dict get $other $figure]
        if {[string match *delay_*wddl* $figure] && ![string match *ratio* $figure]} {
            if {abs($changed - $value) >= $delay_limit} {
                lappend apart "$figure $value $changed"
            }
        } elseif {[string match energy_* $figure]} {
            if {abs($changed / $value - 1) >= $energy_share} {
                lappend apart "$figure $value $changed"
            }
        } elseif {[string match *errors* $figure] && $changed != $value} {
            lappend apart "$figure $value $changed"
        }
    }
    return $apart
}

set ao21_ss {}
test wddl-step "a tenth of the step agrees with the step at ss" -body {
    set ::ao21_ss [wddl_ao21_ss wddl_step]
    wddl_apart $::ao21_ss [wddl_ao21_ss wddl_step_tenth -step 0.1] 0.1 0.001
} -result {}

test wddl-phase "twice the phase agrees with the phase at ss" -body {
    wddl_apart $::ao21_ss [wddl_ao21_ss wddl_phase_twice -phase 3000] 0.5 0.015
} -result {}

cleanupTests
