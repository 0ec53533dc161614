# Step convergence: agreement, the Liberty comparison and the joining of a finer run's parts

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root char converge.tcl]

set cases tests/cases/converge

# Agreement within 1% or 0.5 ps, in ns

test converge-agrees "just inside and just past each limit, above and below" -body {
    # 0.02 ns: 1% is 0.2 ps, so 0.5 ps binds. 1 ns: 0.5 ps is 0.05%, so 1% binds.
    list [converge::agrees 0.02049 0.02] [converge::agrees 0.01951 0.02] \
        [converge::agrees 0.02051 0.02] [converge::agrees 0.01949 0.02] \
        [converge::agrees 1.0099 1.0] [converge::agrees 0.9901 1.0] \
        [converge::agrees 1.0101 1.0] [converge::agrees 0.9899 1.0]
} -result {1 1 0 0 1 1 0 0}

# The hand-written pair: cell_rise has 0.4 ps at 0 0, 2.1 ps (1.05%) at 0 1
# and 5.5 ps (0.92%) at 1 2, so its largest difference and its largest share
# are at different entries and come after smaller ones. cell_fall has 0.51 ps
# (2.55%) at 0 0 before 0.4 ps (0.8%) at 1 0. rise_transition has 0.49 ps
# (4.9%) at 0 0, inside by the absolute limit.

proc converge_worst {} {
    converge::differences [converge::tables $::cases/ours.lib] [converge::tables $::cases/finer.lib]
}

proc converge_brief {entry} {
    set abs [dict get $entry abs]
    set share [dict get $entry relative]
    list [format %.2f [expr {1000 * [lindex $abs 0]}]] [lrange $abs 1 4] \
        [format %.2f [expr {100 * [lindex $share 0]}]] [lrange $share 1 4] [llength [dict get $entry outside]]
}

test converge-rise "largest difference and largest share, each after a smaller one" -body {
    converge_brief [dict get [converge_worst] {two_1 cell_rise}]
} -result {5.50 {Y A 1 2} 1.05 {Y A 0 1} 1}

test converge-fall "largest difference and largest share before a smaller one" -body {
    converge_brief [dict get [converge_worst] {two_1 cell_fall}]
} -result {0.51 {Y A 0 0} 2.55 {Y A 0 0} 1}

test converge-absolute "4.9% at 0.49 ps agrees" -body {
    converge_brief [dict get [converge_worst] {two_1 rise_transition}]
} -result {0.49 {Y A 0 0} 4.90 {Y A 0 0} 0}

test converge-equal "equal tables differ by nothing" -body {
    converge_brief [dict get [converge_worst] {two_1 fall_transition}]
} -result {0.00 {Y A 0 0} 0.00 {Y A 0 0} 0}

test converge-report "the report counts and lists the entries outside" -body {
    lrange [split [converge::report [converge_worst]] \n] end-2 end
} -result {{converge: 2 of 24 entries outside 1% or 0.5 ps}\
    {outside: two_1 cell_rise A to Y at 0 1: 0.2021 ns against 0.2000 ns}\
    {outside: two_1 cell_fall A to Y at 0 0: 0.0205 ns against 0.0200 ns}}

test converge-missing-table "a table of the finer run that the library lacks fails" -body {
    set finer [converge::tables $cases/finer.lib]
    set ours [dict remove $finer {two_1 Y A fall_transition}]
    list [error_of {converge::differences $ours $finer}] [error_of {converge::differences $finer $ours}]
} -result {{cell two_1, A to Y fall_transition is not in the library compared}\
    {cell two_1, A to Y fall_transition is not in the finer run}}

test converge-axes "tables on other axes fail" -body {
    set finer [converge::tables $cases/finer.lib]
    set ours [dict replace $finer {two_1 Y A cell_fall} [dict replace [dict get $finer {two_1 Y A cell_fall}] \
        loads {0.001 0.01 0.2}]]
    error_of {converge::differences $ours $finer}
} -result {two_1 A to Y cell_fall: loads differ}

test converge-garbled "a value that is not a number fails" -body {
    set path [file join [fresh_directory converge-garbled] garbled.lib]
    char::write_text $path [string map {0.2021 0.20x1} [read_text $cases/ours.lib]]
    error_of {converge::tables $path}
} -result {cell two_1, A to Y cell_rise value is not a number: '0.20x1'}

test converge-no-table "a timing group without one of the four tables fails" -body {
    set path [file join [fresh_directory converge-no-table] short.lib]
    char::write_text $path [regsub {rise_transition \("delay_2x3"\) \{[^\}]*\}} [read_text $cases/ours.lib] {}]
    error_of {converge::tables $path}
} -result {cell two_1, A to Y rise_transition: 0 tables}

test converge-absent "a missing Liberty file fails" -body {
    error_of {converge::tables $cases/absent.lib}
} -result {no Liberty file tests/cases/converge/absent.lib}

# The steps and scales of the characterisation
# A result file's steps and scales tables, 7 rows of 7. Row 3 holds steps of
# 1 ps to 7 ps and column 5 scales of 2, so a point read from the wrong row or
# column shows.

proc converge_steps_file {name text} {
    set path [file join [fresh_directory converge-steps-$name] steps.tcl]
    char::write_text $path $text
    return $path
}

proc converge_table {key {change {}}} {
    set rows {}
    for {set row 0} {$row < 7} {incr row} {
        if {$key eq "steps"} {
            lappend rows [lmap column {1 2 3 4 5 6 7} {expr {$row == 3 ? "${column}e-12" : "2e-12"}}]
        } else {
            lappend rows [lmap column {0 1 2 3 4 5 6} {expr {$column == 5 ? 2 : 1}}]
        }
    }
    if {[llength $change]} {
        lset rows {*}$change
    }
    return $rows
}

proc converge_result {corner {steps {}} {scales {}}} {
    return "corner $corner\nsteps [list [converge_table steps $steps]]\nscales [list [converge_table scales $scales]]\n"
}

test converge-steps "each point's step and scale from the tables, rows by slew and columns by load" -body {
    set steps [converge::steps [converge_steps_file good [converge_result tt_025C_1v80]] tt_025C_1v80]
    list [dict size $steps] [dict get $steps {3 1}] [dict get $steps {3 6}] [dict get $steps {1 3}] \
        [dict get $steps {1 5}]
} -result {49 {step 2e-12 scale 1} {step 7e-12 scale 1} {step 2e-12 scale 1} {step 2e-12 scale 2}}

test converge-steps-refused "a missing, garbled or short table fails" -body {
    set paths [list \
        [converge_steps_file value [converge_result tt_025C_1v80 {3 2 2x-12}]] \
        [converge_steps_file zero [converge_result tt_025C_1v80 {5 5 0}]] \
        [converge_steps_file scale [converge_result tt_025C_1v80 {} {2 4 1.5}]] \
        [converge_steps_file short [converge_result tt_025C_1v80 {4 {1e-12 1e-12}}]] \
        [converge_steps_file rows "corner tt_025C_1v80\nsteps [list [lrange [converge_table steps] 0 5]]\n"] \
        [converge_steps_file none "corner tt_025C_1v80\n"] \
        [converge_steps_file noscales "corner tt_025C_1v80\nsteps [list [converge_table steps]]\n"] \
        [converge_steps_file other [converge_result ss_100C_1v60]] \
        [converge_steps_file garbled "corner \{tt_025C_1v80\n"] \
        $cases/absent.tcl]
    lmap path $paths {
        string map [list [temporaryDirectory]/ ""] [error_of {converge::steps $path tt_025C_1v80}]
    }
} -result {{converge-steps-value/steps.tcl: step '2x-12' at 3 2 is not a positive number under 1 ns}\
    {converge-steps-zero/steps.tcl: step '0' at 5 5 is not a positive number under 1 ns}\
    {converge-steps-scale/steps.tcl: scale '1.5' at 2 4 is not a whole number from 1}\
    {converge-steps-short/steps.tcl: steps row 4 must have 7 values}\
    {converge-steps-rows/steps.tcl: steps must have 7 rows}\
    {converge-steps-none/steps.tcl has no steps}\
    {converge-steps-noscales/steps.tcl has no scales}\
    {converge-steps-other/steps.tcl is a result of ss_100C_1v60, not tt_025C_1v80}\
    {converge-steps-garbled/steps.tcl is not a result file}\
    {no result file tests/cases/converge/absent.tcl}}

# Parts of a finer run, written here without figures: each join below fails
# before it reads one.

proc converge_part {name corner rows {refine 10}} {
    set path [file join [fresh_directory converge-part-$name] $name.tcl]
    set arcs [converge::arc_names [dict get [char::plan [char::library_cells]] arcs]]
    char::write_text $path [dict create corner $corner refine $refine rows $rows arcs $arcs leakage {} figures {}]
    return $path
}

test converge-merge-gap "a row that no part holds fails" -body {
    set first [converge_part first tt_025C_1v80 {0 1 2}]
    set second [converge_part second tt_025C_1v80 {4 5 6}]
    error_of {converge::merge tt_025C_1v80 [list $first $second] [file join [fresh_directory converge-out] result.tcl]}
} -result {no part holds row 3}

test converge-merge-twice "a row in two parts fails" -body {
    set first [converge_part first tt_025C_1v80 {0 1 2 3}]
    set second [converge_part second tt_025C_1v80 {3 4 5 6}]
    error_of {converge::merge tt_025C_1v80 [list $first $second] [file join [fresh_directory converge-out] result.tcl]}
} -match glob -result {row 3 is in */first.tcl and */second.tcl}

test converge-merge-corner "a part of the other corner fails" -body {
    set part [converge_part other ss_100C_1v60 {0 1 2 3 4 5 6}]
    error_of {converge::merge tt_025C_1v80 [list $part] [file join [fresh_directory converge-out] result.tcl]}
} -match glob -result {*/other.tcl is a part of ss_100C_1v60, not tt_025C_1v80}

test converge-merge-refine "a part run at another step fails" -body {
    set part [converge_part coarse tt_025C_1v80 {0 1 2 3 4 5 6} 1]
    error_of {converge::merge tt_025C_1v80 [list $part] [file join [fresh_directory converge-out] result.tcl]}
} -match glob -result {*/coarse.tcl was run at a step divided by 1, not 10}

test converge-merge-garbled "a part that is no dict fails, and so does a missing one" -body {
    set path [file join [fresh_directory converge-part-garbled] garbled.tcl]
    char::write_text $path "corner \{tt_025C_1v80\n"
    list [error_of {converge::merge tt_025C_1v80 [list $path] result.tcl}] \
        [error_of {converge::merge tt_025C_1v80 [list $cases/absent.tcl] result.tcl}]
} -match glob -result {{*/garbled.tcl is not a part of a finer run} {no part tests/cases/converge/absent.tcl}}

test converge-command-usage "the command without a mode, and run without rows, exit 1" -body {
    set usage "usage: tclsh char/converge.tcl run -corner NAME -rows ROWS -out PART ?-result RESULT?\
        | merge -corner NAME -out RESULT PART... | compare LIBERTY FINER_LIBERTY"
    list [expr {[error_of {converge::main {}}] eq $usage}] \
        [expr {[error_of {converge::main {run -corner tt_025C_1v80 -out part.tcl}}] eq $usage}] \
        [expr {[error_of {converge::main {compare one.lib}}] eq $usage}]
} -result {1 1 1}

test converge-run-row "a row off the grid is refused" -body {
    error_of {converge::run tt_025C_1v80 {7} [file join [fresh_directory converge-out] part.tcl]}
} -result {row '7' is not on the grid}

cleanupTests
