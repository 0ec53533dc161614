# Settled-state check: cases, commands, the comparison and its ngspice runs

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root char settled.tcl]

# Agreement within 5% or 2 ps, in ns

test settled-agrees "just inside and just past each limit, above and below" -body {
    # 0.02 ns: 5% is 1 ps, so 2 ps binds. 1 ns: 2 ps is 0.2%, so 5% binds.
    list [settled::agrees 0.0219 0.02] [settled::agrees 0.0181 0.02] \
        [settled::agrees 0.0221 0.02] [settled::agrees 0.0179 0.02] \
        [settled::agrees 1.0499 1.0] [settled::agrees 0.9501 1.0] \
        [settled::agrees 1.0501 1.0] [settled::agrees 0.9499 1.0]
} -result {1 1 0 0 1 1 0 0}

# Cases
# aoi21_1's B1 switches Y in the states 00, 01 and 10 of A1 A2, each once
# rising and once falling. A rising B1 pulls Y down.

proc settled_cell {name} {
    return [char::read_cell cells/$name.tcl]
}

proc settled_b1_cases {} {
    return [settled::cases [list [settled_cell aoi21_1]] {{aoi21_1 Y B1}}]
}

test settled-cases "each side state of B1 once with the input rising and once falling" -body {
    lmap case [settled_b1_cases] {
        list [dict get $case values] [dict get $case edge] [dict get $case before] [dict get $case from] [dict get $case to]
    }
} -result {{{A1 0 A2 0 B1 0} rise 0 1 0} {{A1 0 A2 0 B1 0} fall 1 0 1} {{A1 0 A2 1 B1 0} rise 0 1 0}\
    {{A1 0 A2 1 B1 0} fall 1 0 1} {{A1 1 A2 0 B1 0} rise 0 1 0} {{A1 1 A2 0 B1 0} fall 1 0 1}}

test settled-cases-all "every arc of a cell without a filter, both edges" -body {
    llength [settled::cases [list [settled_cell aoi21_1]]]
} -result 10

test settled-cases-unknown "an arc that the cell lacks is refused" -body {
    error_of {settled::cases [list [settled_cell aoi21_1]] {{aoi21_1 Y B1} {aoi21_1 Y C1}}}
} -result {no arc C1 to Y in cell aoi21_1}

test settled-cases-none "a cell without arcs gives nothing to simulate" -body {
    error_of {settled::cases [list [settled_cell tap_1]]}
} -result {no arc to simulate}

# Commands
# The falling case starts at VDD in its operating point, and buf_2's load is
# doubled. The step is a tenth of the ramp at 0.01 ns and 2 ps at 0.2821 ns.

test settled-commands "the inputs start at their levels before the edge, and the load follows the drive" -body {
    set cases [settled::cases [list [settled_cell buf_2]]]
    set commands [settled::point_commands $cases 0.01 0.0094 1.8]
    list [lsearch -all -inline -glob $commands alter*] [lsearch -inline -glob $commands tran*] \
        [lsearch -inline -glob $commands {meas tran delay_2 *}]
} -result {{{alter @vin_1[pwl] = [ 0 0 1e-11 0 2.66666666667e-11 1.8 ]} {alter cload_1 = 1.88e-14}\
    {alter @vin_2[pwl] = [ 0 1.8 1e-11 1.8 2.66666666667e-11 0 ]} {alter cload_2 = 1.88e-14}}\
    {tran 1.66667e-12 1.97666666667e-09 0 1.66667e-12}\
    {meas tran delay_2 trig v(in_2) val=0.9 fall=1 targ v(case_2_x) val=0.9 fall=1}}

test settled-commands-step "a slow ramp keeps the step at 2 ps" -body {
    lindex [lsearch -inline -glob [settled::point_commands [settled_b1_cases] 0.2821 0.0005 1.8] tran*] 1
} -result 2e-12

test settled-deck "each case is an instance of its own, the side inputs tied" -body {
    set corner [char::corner signoff/wolay.limits.toml tt_025C_1v80]
    set deck [settled::deck test $corner gmin=1e-15 {} [lrange [settled_b1_cases] 2 3] 1.8]
    lsearch -all -inline -regexp [split $deck \n] {^(Xcase|Cload|Vin)_}
} -result {{Vin_1 in_1 0 PWL(0 0 1 0)} {Xcase_1 0 vpwr in_1 0 0 vpwr vpwr case_1_y aoi21_1} {Cload_1 case_1_y 0 1f}\
    {Vin_2 in_2 0 PWL(0 1.8 1 1.8)} {Xcase_2 0 vpwr in_2 0 0 vpwr vpwr case_2_y aoi21_1} {Cload_2 case_2_y 0 1f}}

# Levels
# Case 1's Y starts at VDD and falls, case 2's starts at 0 and rises.

proc settled_values {changes} {
    set values {}
    foreach index {1 2} start {1.8 0} end {0 1.8} {
        dict set values delay_$index 2e-11
        dict set values slew_$index 1e-11
        dict set values start_$index $start
        dict set values end_$index $end
    }
    return [dict merge $values $changes]
}

test settled-levels-within "outputs 1.9% of VDD from their rails are settled" -body {
    set figures [settled::point_figures [lrange [settled_b1_cases] 0 1] [settled_values {start_1 1.7658 end_2 1.7658}] 1.8 here]
    dict get $figures 2
} -result {delay 0.02 transition 0.01}

test settled-levels-start-past "an output 2.1% of VDD off its rail before the edge fails" -body {
    error_of {settled::point_figures [lrange [settled_b1_cases] 0 1] [settled_values {start_2 0.0378}] 1.8 here}
} -result {here: case 2 (aoi21_1 Y from B1, input fall) is at 0.0378 V at its start, expected 0 V}

test settled-levels-end-past "an output 2.1% of VDD off its rail at the stop fails" -body {
    error_of {settled::point_figures [lrange [settled_b1_cases] 0 1] [settled_values {end_1 0.0378}] 1.8 here}
} -result {here: case 1 (aoi21_1 Y from B1, input rise) is at 0.0378 V at its end, expected 0 V}

# Comparison
# Made-up figures for B1's six cases at 0 1 and 1 0. The Y rise group (cases
# 2, 4, 6) is slowest in its first state at 0 1 and in its last at 1 0, and
# each time another state has the larger transition. The Y fall group (1, 3,
# 5) is slowest in its middle state at 0 1 and its first at 1 0. Each table
# entry is tagged by its point, so an entry read with row and column swapped
# shows.

proc settled_made_up {} {
    set figures {}
    foreach {index delay_a transition_a delay_b transition_b} {
        1 0.030 0.012 0.041 0.015
        2 0.050 0.030 0.060 0.025
        3 0.036 0.011 0.040 0.019
        4 0.040 0.035 0.065 0.022
        5 0.031 0.013 0.039 0.018
        6 0.045 0.038 0.070 0.020
    } {
        dict set figures $index {0 1} [dict create delay $delay_a transition $transition_a]
        dict set figures $index {1 0} [dict create delay $delay_b transition $transition_b]
    }
    return $figures
}

proc settled_tables {{loads {}}} {
    if {$loads eq ""} {
        set loads $char::loads
    }
    set tables {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} tag {1 2 3 4} {
        set values [lrepeat 7 [lrepeat 7 0.0]]
        lset values 0 1 0.0${tag}01
        lset values 1 0 0.0${tag}10
        dict set tables [list aoi21_1 Y B1 $kind] [dict create slews $char::slews loads $loads values $values]
    }
    return $tables
}

test settled-compare "each entry takes the slowest state by delay, with that state's transition" -body {
    settled::compare [settled_tables] [settled_b1_cases] [settled_made_up] {{0 1} {1 0}} 0
} -result {{aoi21_1 Y B1 cell_fall 0 1 0.0201 0.036} {aoi21_1 Y B1 cell_fall 1 0 0.0210 0.041}\
    {aoi21_1 Y B1 fall_transition 0 1 0.0401 0.011} {aoi21_1 Y B1 fall_transition 1 0 0.0410 0.015}\
    {aoi21_1 Y B1 cell_rise 0 1 0.0101 0.050} {aoi21_1 Y B1 cell_rise 1 0 0.0110 0.070}\
    {aoi21_1 Y B1 rise_transition 0 1 0.0301 0.030} {aoi21_1 Y B1 rise_transition 1 0 0.0310 0.020}}

test settled-compare-missing-table "a Liberty without one of the arc's tables fails" -body {
    error_of {settled::compare [dict remove [settled_tables] {aoi21_1 Y B1 fall_transition}] [settled_b1_cases] \
        [settled_made_up] {{0 1}} 0}
} -result {the Liberty has no fall_transition table for B1 to Y of aoi21_1}

test settled-compare-unreached "a table that no arc of ours reaches fails in a complete run" -body {
    set tables [settled_tables]
    dict set tables {aoi21_1 Y C1 cell_rise} [dict get $tables {aoi21_1 Y B1 cell_rise}]
    error_of {settled::compare $tables [settled_b1_cases] [settled_made_up] {{0 1}}}
} -result {no arc of ours reaches the cell_rise table of aoi21_1 for C1 to Y}

test settled-compare-grid "a table on other loads fails" -body {
    error_of {settled::compare [settled_tables [lmap load $char::loads {expr {2 * $load}}]] [settled_b1_cases] \
        [settled_made_up] {{0 1}} 0}
} -result {aoi21_1 B1 to Y cell_fall: the table's point 0 1 is not the grid's}

test settled-report "the report counts the entries outside and lists them" -body {
    set entries {{aoi21_1 Y B1 cell_rise 0 0 0.0446 0.0486} {aoi21_1 Y B1 cell_rise 0 1 0.0494 0.0510}
        {aoi21_1 Y B1 cell_fall 0 0 0.1000 0.1060}}
    lrange [split [settled::report $entries] \n] end-2 end
} -result {{settled: 2 of 3 entries outside 5% or 2 ps}\
    {outside: aoi21_1 cell_rise B1 to Y at 0 0: 0.0446 ns against 0.0486 ns settled}\
    {outside: aoi21_1 cell_fall B1 to Y at 0 0: 0.1000 ns against 0.1060 ns settled}}

# Command line

test settled-command-usage "the command without a Liberty exits 1 with its usage" -body {
    lassign [run_script char/settled.tcl -corner tt_025C_1v80 -rows 0] code output
    list $code [string match "settled: usage: *" $output]
} -result {1 1}

test settled-command-missing-lib "a Liberty that is not there exits 1 before ngspice starts" -body {
    run_script char/settled.tcl -corner tt_025C_1v80 -lib [file join [temporaryDirectory] none.lib] -rows 0 \
        -only inv_1 -out [file join [temporaryDirectory] settled-none]
} -result [list 1 "settled: no Liberty file [file join [temporaryDirectory] none.lib]"]

test settled-command-row "a row off the grid exits 1" -body {
    run_script char/settled.tcl -corner tt_025C_1v80 -lib views/lib/wolay__tt_025C_1v80.lib -rows 7
} -result {1 {settled: row '7' is not on the grid}}

# ngspice runs

set work [fresh_directory settled-ngspice]

proc settled_run {name corner cells arcs points args} {
    global work
    set entries [lmap cell $cells {
        set netlist build/extracted/$cell.spice
        if {![file isfile $netlist]} {
            error "no $netlist; run make extract first"
        }
        dict create cell [settled_cell $cell] netlist $netlist area 1
    }]
    set cases [settled::cases [lmap entry $entries {dict get $entry cell}] $arcs]
    set saved [list $settled::steps_per_ramp $settled::largest_step $settled::settle_base $settled::settle_per_farad]
    try {
        foreach {variable value} $args {
            set settled::$variable $value
        }
        set figures [settled::run [char::corner signoff/wolay.limits.toml $corner] gmin=1e-15 $entries $cases \
            [file join $work $name] $points]
    } finally {
        lassign $saved settled::steps_per_ramp settled::largest_step settled::settle_base settled::settle_per_farad
    }
    return [list $cases $figures]
}

# Against the characteriser
# inv_1 has no series stack, so its edges do not depend on how long the input
# was held. At grid point 1 2 (0.023 ns, 3.5 fF, off the diagonal) its delays
# and transitions from char::run agreed within 0.2% with ours when we ran them,
# and its rise and fall differ by more than 0.5% (char-edges-apart), so a
# swapped edge or a factor of 2 fails.

test settled-against-char "inv_1's settled figures are the characteriser's within 0.5%" -body {
    lassign [settled_run inv tt_025C_1v80 inv_1 {} {{1 2}}] cases figures
    set cells [list [dict create cell [settled_cell inv_1] netlist build/extracted/inv_1.spice area 1]]
    set run [char::run [char::corner signoff/wolay.limits.toml tt_025C_1v80] gmin=1e-15 $cells \
        [file join $work inv_char] {{1 2}}]
    set misses {}
    set index 0
    foreach case $cases {
        incr index
        foreach figure {delay transition} {
            set ours [dict get $figures $index {1 2} $figure]
            set output [expr {[dict get $case to] ? "rise" : "fall"}]
            set theirs [dict get $run figures 1 {1 2} $output $figure]
            if {abs($ours / $theirs - 1) > 0.005} {
                lappend misses "output $output $figure $ours against $theirs"
            }
        }
    }
    list [llength $cases] $misses
} -result {2 {}}

# With 30 ps after the ramp inv_1's falling Y has passed 20% at 0.5 fF, so
# every measurement succeeds, but it is still about 50 mV above ground.
test settled-unsettled "a stop before the output has settled fails the point" -body {
    regsub {at \S+ V} [error_of {settled_run short tt_025C_1v80 inv_1 {} {{0 0}} settle_base 30e-12 settle_per_farad 0}] {at V}
} -result {grid point 0 0 (slew 0.01 ns, load 0.0005 pF): case 1 (inv_1 Y from A, input rise) is at V at its end, expected 0 V}

# Step against a tenth of it
# 0.01 ns into 0.5 fF gives the fastest edges of the grid. wddl_and2_2 and
# wddl_pre_1 gave the largest differences there when every cell was run at
# both steps (0.22% at tt and 0.47% at ss, both wddl_and2_2).

test settled-step-converged "at 0.01 ns and 0.5 fF every delay and transition agrees with a tenth of the step" -body {
    set misses {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        lassign [settled_run step_$corner $corner {wddl_and2_2 wddl_pre_1} {} {{0 0}}] cases figures
        lassign [settled_run finer_$corner $corner {wddl_and2_2 wddl_pre_1} {} {{0 0}} \
            steps_per_ramp 100 largest_step 0.2e-12] - finer
        set index 0
        foreach case $cases {
            incr index
            foreach figure {delay transition} {
                set value [dict get $figures $index {0 0} $figure]
                set reference [dict get $finer $index {0 0} $figure]
                if {![converge::agrees $value $reference]} {
                    lappend misses "$corner [dict get $case cell] [dict get $case output] from\
                        [dict get $case related] ([dict get $case edge]) $figure $value against $reference"
                }
            }
        }
    }
    set misses
} -result {}

# Fast, light end
# From the operating point, wddl_pre_1's PRE falling to Y_T at ss_100C_1v60 and
# wddl_ao21_1's B1_F to Y_F at tt_025C_1v80 at 0.01 ns and 0.5 fF, every side
# state, against the committed Liberty.

proc settled_fast_light {} {
    set outside {}
    foreach corner {ss_100C_1v60 tt_025C_1v80} cell {wddl_pre_1 wddl_ao21_1} arc {{wddl_pre_1 Y_T PRE} {wddl_ao21_1 Y_F B1_F}} {
        lassign [settled_run fast_light_$cell $corner $cell [list $arc] {{0 0}}] cases figures
        set tables [converge::tables views/lib/wolay__$corner.lib]
        foreach entry [settled::outside [settled::compare $tables $cases $figures {{0 0}} 0]] {
            lassign $entry cell pin related kind row column table value
            lappend outside [format "%s %s %s to %s: %.1f ps against %.1f ps" $cell $kind $related $pin \
                [expr {1000 * $table}] [expr {1000 * $value}]]
        }
    }
    return $outside
}

test settled-fast-light "every entry at 0.01 ns and 0.5 fF of those two arcs is within 5% or 2 ps of the settled state" -body {
    settled_fast_light
} -result {}

cleanupTests
