# Kit comparison: table reading and bilinear interpolation

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root char compare.tcl]

set tables tests/cases/compare/tables.lib

proc figures_of {cell slew load} {
    compare::cell_figures [compare::cell_text $::tables $cell] $cell Y $slew $load
}

test compare-corner "a table point gives its own entry" -body {
    dict get [figures_of two_1 0.3 0.01] A cell_rise
} -result 3.0

test compare-middle "the middle of a 2 by 2 table is the mean of its four entries" -body {
    # (1 + 2 + 3 + 5) / 4
    format %.6f [dict get [figures_of two_1 0.2 0.02] A cell_rise]
} -result 2.750000

test compare-edges "rise and fall tables are read apart" -body {
    set figures [dict get [figures_of two_1 0.1 0.03] A]
    list [dict get $figures cell_rise] [dict get $figures cell_fall]
} -result {2.0 20.0}

test compare-slew-only "a point between slews on the first load row" -body {
    # a quarter of the way from 1.0 to 3.0
    dict get [figures_of two_1 0.15 0.01] A cell_rise
} -result 1.5

test compare-load-only "a point between loads on the first slew row" -body {
    # three quarters of the way from 10 to 20
    dict get [figures_of two_1 0.1 0.025] A cell_fall
} -result 17.5

test compare-energy "energies are read from both power tables" -body {
    set figures [dict get [figures_of two_1 0.3 0.03] A]
    list [dict get $figures rise_power] [dict get $figures fall_power]
} -result {0.004 0.0005}

foreach {name slew load} {slew-low 0.09 0.02 slew-high 0.31 0.02 load-low 0.2 0.009 load-high 0.2 0.031} {
    test compare-outside-$name "a point just outside the table is refused" -body {
        list [catch {figures_of two_1 $slew $load} message] [string match *outside* $message]
    } -result {1 1}
}

test compare-falling-index "an index that does not rise is refused" -body {
    list [catch {figures_of falling_1 0.2 0.02} message] $message
} -result {1 {falling_1 Y from A cell_rise slew index does not rise}}

test compare-garbled "a value that is not a number is refused" -body {
    list [catch {figures_of garbled_1 0.2 0.02} message] $message
} -result {1 {garbled_1 Y from A cell_rise values: 'x' is not a number}}

test compare-missing-cell "a missing cell is refused" -body {
    list [catch {compare::cell_text $tables absent_1} message] [string match "*has no cell absent_1" $message]
} -result {1 1}

test compare-missing-file "a missing file is refused" -body {
    list [catch {compare::cell_text tests/cases/compare/absent.lib two_1} message] $message
} -result {1 {no Liberty file tests/cases/compare/absent.lib}}

# Command line

proc compare_command {args} {
    return [run_script char/compare.tcl {*}$args]
}

# Our library against itself at 0.3 ns and 10 fF, off the table's diagonal:
# rise 3.0 ns, fall 30.0 ns, energy 0.003 + 0.0005 pJ
test compare-command-one "exactly one cell triple gives its row" -body {
    lindex [split [lindex [compare_command $tables $tables 0.3 0.01 two_1:two_1:Y] 1] \n] end
} -result {| two_1 | A | 3000.0 / 30000.0 | 3000.0 / 30000.0 | 3.50 | 3.50 |}

test compare-command-usage "no cell triple is refused" -body {
    compare_command $tables $tables 0.3 0.01
} -result {1 {compare: usage: tclsh char/compare.tcl OUR_LIBERTY KIT_LIBERTY SLEW_NS LOAD_PF CELL:KIT_CELL:OUTPUT...}}

foreach {name slew load bad} {zero-slew 0 0.01 0 negative-load 0.3 -0.01 -0.01 garbled-slew 0.3x 0.01 0.3x} {
    test compare-command-$name "a slew or load that is not a positive number is refused" -body {
        compare_command $tables $tables $slew $load two_1:two_1:Y
    } -result [list 1 "compare: '$bad' is not a positive number"]
}

# The kit's own inv_1 at tt, against a hand interpolation of its cell_rise table
# between slews 0.0531329 and 0.122474 ns and loads 0.00356533 and 0.00952062 pF:
# rows give 0.0566328, 0.0903158 and 0.0847049, 0.1211221 ns, so at 0.1223 ns and
# 0.0094 pF (u = 0.99749, v = 0.97975) the delay is 0.12031 ns.
test compare-kit-inv "the kit's inv_1 rise delay at 0.1223 ns and 9.4 fF" -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set cell sky130_fd_sc_hd__inv_1
    set delay [dict get [compare::cell_figures [compare::cell_text $kit $cell] $cell Y 0.1223 0.0094] A cell_rise]
    expr {abs($delay - 0.12031) < 0.0001}
} -result 1

cleanupTests
