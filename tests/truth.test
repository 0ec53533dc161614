# Truth-table bench generator and its deck

source [file join [file dirname [file normalize [info script]]] support.tcl]

set bad tests/cases/truth_bad

# Returns {exit-code output}, stderr folded into the output
proc truth_generate {args} {
    set command [list [info nameofexecutable] [file join $::root benches truth generate.tcl] {*}$args]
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

# A figure as an integer count, or an error when it is missing or not a number
proc truth_count {run name} {
    if {![dict exists $run figures $name]} {
        error "ngspice printed no $name (status [dict get $run status], errors: [dict get $run errors])"
    }
    set value [dict get $run figures $name]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return [expr {round($value)}]
}

# Table failures
# Each refused table exits 1 and leaves no deck behind.

set refusals {
    missing_vector  {generate: tests/cases/truth_bad/missing_vector.truth: vector {1 0} of {A B} is missing}
    repeated_vector {generate: tests/cases/truth_bad/repeated_vector.truth:5: vector {0 1} is listed again, first at line 4}
    bad_value       {generate: tests/cases/truth_bad/bad_value.truth:5: value 'X' is neither 0 nor 1}
    garbled         {generate: tests/cases/truth_bad/garbled.truth:4: expected 'inputs : outputs', found '0 1 1'}
    columns         {generate: tests/cases/truth_bad/columns.truth:5: expected 2 inputs and 1 outputs, found 1 and 1}
    absent          {generate: no truth table tests/cases/truth_bad/absent.truth}

    dual_input_high         {generate: tests/cases/truth_bad/dual_input_high.truth:7: input rails B_T and B_F are both high}
    dual_partly_precharged  {generate: tests/cases/truth_bad/dual_partly_precharged.truth:7: vector {1 0 0 0} is partly precharged, with both rails of B low}
    dual_precharge_true     {generate: tests/cases/truth_bad/dual_precharge_true.truth:4: output Y_T is high in precharge}
    dual_precharge_false    {generate: tests/cases/truth_bad/dual_precharge_false.truth:4: output Y_F is high in precharge}
    dual_output_both        {generate: tests/cases/truth_bad/dual_output_both.truth:8: output rails Y_T and Y_F are both high}
    dual_output_neither     {generate: tests/cases/truth_bad/dual_output_neither.truth:5: neither Y_T nor Y_F is high in evaluation}
    dual_missing_evaluation {generate: tests/cases/truth_bad/dual_missing_evaluation.truth: vector {1 0 0 1} of {A_T A_F B_T B_F} is missing}
    dual_missing_first      {generate: tests/cases/truth_bad/dual_missing_first.truth: vector {0 1 0 1} of {A_T A_F B_T B_F} is missing}
    dual_missing_last       {generate: tests/cases/truth_bad/dual_missing_last.truth: vector {1 0 1 0} of {A_T A_F B_T B_F} is missing}
    dual_missing_precharge  {generate: tests/cases/truth_bad/dual_missing_precharge.truth: vector {0 0 0 0} of {A_T A_F B_T B_F} is missing}
    dual_repeated           {generate: tests/cases/truth_bad/dual_repeated.truth:7: vector {0 1 1 0} is listed again, first at line 6}
    dual_unpaired_input     {generate: tests/cases/truth_bad/dual_unpaired_input.truth:3: B_T has no partner B_F among the inputs}
    dual_unpaired_output    {generate: tests/cases/truth_bad/dual_unpaired_output.truth:3: Y_T has no partner Y_F among the outputs}
    dual_split_pair         {generate: tests/cases/truth_bad/dual_split_pair.truth:3: B_T has no partner B_F among the inputs}
    dual_not_rail           {generate: tests/cases/truth_bad/dual_not_rail.truth:3: B is not a rail name (X_T or X_F) in a dual-rail table}
    dual_no_inputs          {generate: tests/cases/truth_bad/dual_no_inputs.truth:3: a dual-rail table needs at least one input pair}
    dual_twice              {generate: tests/cases/truth_bad/dual_twice.truth:3: dual-rail is given twice}
    dual_late               {generate: tests/cases/truth_bad/dual_late.truth:3: expected 'inputs : outputs', found 'dual-rail'}

    pre_unknown         {generate: tests/cases/truth_bad/pre_unknown.truth:3: precharge input CLK is not among the inputs}
    pre_no_data         {generate: tests/cases/truth_bad/pre_no_data.truth:3: a precharge table needs a data input besides PRE}
    pre_output_high     {generate: tests/cases/truth_bad/pre_output_high.truth:4: output Y_F is high in precharge}
    pre_output_both     {generate: tests/cases/truth_bad/pre_output_both.truth:7: output rails Y_T and Y_F are both high}
    pre_output_neither  {generate: tests/cases/truth_bad/pre_output_neither.truth:6: neither Y_T nor Y_F is high in evaluation}
    pre_missing         {generate: tests/cases/truth_bad/pre_missing.truth: vector {1 1} of {D PRE} is missing}
    pre_unpaired_output {generate: tests/cases/truth_bad/pre_unpaired_output.truth:3: Y_T has no partner Y_F among the outputs}
    pre_twice           {generate: tests/cases/truth_bad/pre_twice.truth:3: precharge is given twice}
    pre_then_dual       {generate: tests/cases/truth_bad/pre_then_dual.truth:3: a table is either dual-rail or has a precharge input, not both}
    dual_then_pre       {generate: tests/cases/truth_bad/dual_then_pre.truth:3: a table is either dual-rail or has a precharge input, not both}
    pre_late            {generate: tests/cases/truth_bad/pre_late.truth:3: expected 'inputs : outputs', found 'precharge PRE'}
}
foreach {table message} $refusals {
    test truth-refuse-$table "the generator refuses $table" -body {
        set out [file join [fresh_directory truth-refuse] truth.sp]
        set run [truth_generate -tables $bad -out $out $table]
        list {*}$run [file exists $out]
    } -result [list 1 $message 0]
}

test truth-no-inputs "a table without inputs has one vector and one instance" -body {
    set out [file join [fresh_directory truth-no-inputs] truth.sp]
    truth_generate -out $out conb_1
    lsearch -all -inline -regexp [split [read_text $out] \n] {^X|^let right_conb_1 = right}
} -result {{Xconb_1 0 0 vpwr vpwr conb_1_hi conb_1_lo conb_1} {let right_conb_1 = right_conb_1 + (v(conb_1_hi) gt (0.9 * v(vpwr))) * (v(conb_1_lo) lt (0.1 * v(vpwr)))}}

test truth-refuse-twice "a cell named twice is refused" -body {
    truth_generate -out [file join [fresh_directory truth-refuse] truth.sp] inv_1 inv_1
} -result {1 {generate: cell inv_1 is named twice}}

test truth-refuse-none "no cell is refused" -body {
    truth_generate -out [file join [fresh_directory truth-refuse] truth.sp]
} -result {1 {generate: usage: tclsh benches/truth/generate.tcl ?-tables DIR? ?-out FILE? CELL...}}

# Committed deck
set table_cells [lsort [lmap path [glob -nocomplain tests/cases/truth/*.truth] {file rootname [file tail $path]}]]

test truth-deck-current "the committed deck equals a freshly generated one" -body {
    set out [file join [fresh_directory truth-deck] truth.sp]
    set run [truth_generate -out $out {*}$table_cells]
    list $run [expr {[read_text $out] eq [read_text benches/truth/truth.sp] ? "equal" : "differs"}]
} -result {{0 {}} equal}

# Coverage
# Only the names of cell files are read here, and whether they use a template.

test truth-tables-cover-cells "every cell built from stages has a table" -body {
    set missing {}
    foreach path [lsort [glob cells/*.tcl]] {
        set cell [file rootname [file tail $path]]
        if {![regexp {\mtemplate\M} [read_text $path]] && ![file exists tests/cases/truth/$cell.truth]} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

test truth-deck-covers-tables "the committed deck was generated from every table" -body {
    lindex [split [read_text benches/truth/truth.sp] \n] 0
} -result "* Truth-table bench, generated by: tclsh benches/truth/generate.tcl [join $table_cells]"

# Second simulation
# The committed deck on the schematic netlists, and the wrong nand2_1 table,
# each in a plain ngspice run of our own.

set work [fresh_directory truth-ngspice]
set schematic_run [run_schematic -wref_n 0.42 -wref_p 1.475 -out $work/schematic \
    {*}[lmap cell $table_cells {string cat cells/ $cell .tcl}]]

proc truth_schematic_deck {deck} {
    global work table_cells
    set cells [lmap cell $table_cells {file join $work schematic $cell.spice}]
    set header [list ".param vdd=1.8" {*}[corner_lines tt] {*}[lmap path $cells {string cat ".include " $path}]]
    return [with_header $deck $header]
}

test truth-schematic-run "the schematic netlists are written" -body {
    set schematic_run
} -result {0 {}}

test truth-schematic-right "the committed deck finds no mismatch on the schematic netlists" -body {
    set run [ngspice_run $work/right [truth_schematic_deck [read_text benches/truth/truth.sp]]]
    list [dict get $run status] [dict get $run errors] \
        {*}[lmap cell $table_cells {truth_count $run mismatches_$cell}]
} -result [list 0 {} {*}[lrepeat [llength $table_cells] 0]]

test truth-schematic-wrong-table "a table wrong at A=0 B=0 gives one mismatch" -body {
    set out $work/wrong/truth.sp
    truth_generate -tables $bad -out $out nand2_1
    set run [ngspice_run $work/wrong [truth_schematic_deck [read_text $out]]]
    list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_nand2_1]
} -result {0 {} 1}

# Thresholds
# A stand-in nand2_1 holds Y at a fixed fraction of the supply, which no model
# is needed for. The table has three rows at 1 and one at 0, so 0.91 leaves one
# mismatch and 0.89 four, while 0.09 leaves three and 0.11 four.

proc truth_stand_in_deck {fraction} {
    set out [file join $::work threshold truth.sp]
    truth_generate -out $out nand2_1
    set header [list ".param vdd=1.8" \
        ".subckt nand2_1 A B VGND VNB VPB VPWR Y" \
        "Ey Y VGND VPWR VGND $fraction" \
        ".ends nand2_1"]
    return [with_header [read_text $out] $header]
}

foreach {fraction mismatches} {0.91 1 0.89 4 0.09 3 0.11 4} {
    test truth-threshold-$fraction "Y at $fraction of the supply gives $mismatches mismatches" -body {
        set run [ngspice_run $work/threshold_$fraction [truth_stand_in_deck $fraction]]
        list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_nand2_1]
    } -result [list 0 {} $mismatches]
}

# A deck for a stand-in cell from a table written here and the stand-in's
# subcircuit lines
proc truth_stand_in_table_deck {name cell table subcircuit} {
    set directory [file join $::work $name]
    file mkdir $directory
    set channel [open [file join $directory $cell.truth] w]
    puts $channel [join $table \n]
    close $channel
    truth_generate -tables $directory -out [file join $directory truth.sp] $cell
    return [with_header [read_text [file join $directory truth.sp]] [list ".param vdd=1.8" {*}$subcircuit]]
}

# Two outputs
# A stand-in pair_1 copies A to Y and holds Z low. The tables list Z before Y, so
# columns must be joined to ports by name, and a vector with both outputs wrong
# counts once.

proc truth_pair_deck {name rows} {
    truth_stand_in_table_deck $name pair_1 [list "A : Z Y" {*}$rows] {
        ".subckt pair_1 A VGND VNB VPB VPWR Y Z" "Ey Y VGND A VGND 1" "Rz Z VGND 1k" ".ends pair_1"
    }
}

test truth-pair-by-name "outputs are compared by name, not by column" -body {
    set run [ngspice_run $work/pair_name [truth_pair_deck pair_name {{0 : 1 0} {1 : 0 1}}]]
    list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_pair_1]
} -result {0 {} 1}

test truth-pair-per-vector "a vector with two wrong outputs counts once" -body {
    set run [ngspice_run $work/pair_vector [truth_pair_deck pair_vector {{0 : 1 1} {1 : 0 1}}]]
    list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_pair_1]
} -result {0 {} 1}

# Input columns out of port order
# A stand-in follow_1 copies A to Y and ignores B. Its table lists B before A,
# so a deck that wired the columns in the table's order would put B's value on
# port A and miss at 01 and 10.

test truth-columns-by-name "input columns are wired to ports by name, not by column" -body {
    set deck [truth_stand_in_table_deck follow follow_1 {"B A : Y" "0 0 : 0" "0 1 : 1" "1 0 : 0" "1 1 : 1"} {
        ".subckt follow_1 A B VGND VNB VPB VPWR Y" "Ey Y VGND A VGND 1" "Rb B VGND 1k" ".ends follow_1"
    }]
    set run [ngspice_run $work/follow_run $deck]
    list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_follow_1]
} -result {0 {} 0}

# Dual-rail columns out of port order
# A stand-in dual_follow_1 copies A_T to Y_T and A_F to Y_F and ignores B. Its
# table lists B before A and the true rail of A last, so a deck that wired the
# columns in the table's order would miss at A=0 B=0 and A=1 B=1, and one that
# compared outputs by column would miss at every evaluation vector.

test truth-dual-columns-by-name "dual-rail columns are wired to ports by name, not by column" -body {
    set table {
        "dual-rail"
        "B_T B_F A_F A_T : Y_T Y_F"
        "0 0 0 0 : 0 0"
        "0 1 1 0 : 0 1"
        "1 0 1 0 : 0 1"
        "0 1 0 1 : 1 0"
        "1 0 0 1 : 1 0"
    }
    set deck [truth_stand_in_table_deck dual_follow dual_follow_1 $table {
        ".subckt dual_follow_1 A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T"
        "Et Y_T VGND A_T VGND 1" "Ef Y_F VGND A_F VGND 1"
        "Rbt B_T VGND 1k" "Rbf B_F VGND 1k"
        ".ends dual_follow_1"
    }]
    set run [ngspice_run $work/dual_follow_run $deck]
    list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_dual_follow_1]
} -result {0 {} 0}

# Hand tables against behavioural stand-ins
# Each stand-in computes its rails from the functions with B sources, on inputs
# that sit at 0 or at the supply. The committed table must give no mismatch, and
# a copy with the outputs of its last evaluation row swapped must give one.

proc rail_and {a b} { return "($a*$b/v(VPWR))" }
proc rail_or {a b} { return "($a+$b-$a*$b/v(VPWR))" }
proc rail_not {a} { return "(v(VPWR)-$a)" }

set dual_stand_ins [dict create \
    wddl_and2_1 [list "A_F A_T B_F B_T" [rail_and v(A_T) v(B_T)] [rail_or v(A_F) v(B_F)]] \
    wddl_and2_2 [list "A_F A_T B_F B_T" [rail_and v(A_T) v(B_T)] [rail_or v(A_F) v(B_F)]] \
    wddl_ao21_1 [list "A1_F A1_T A2_F A2_T B1_F B1_T" \
        [rail_or [rail_and v(A1_T) v(A2_T)] v(B1_T)] \
        [rail_and [rail_or v(A1_F) v(A2_F)] v(B1_F)]] \
    wddl_pre_1 [list "D PRE" [rail_and v(D) [rail_not v(PRE)]] [rail_and [rail_not v(D)] [rail_not v(PRE)]]] \
    wddl_xor2_1 [list "A_F A_T B_F B_T" \
        [rail_or [rail_and v(A_T) v(B_F)] [rail_and v(A_F) v(B_T)]] \
        [rail_or [rail_and v(A_T) v(B_T)] [rail_and v(A_F) v(B_F)]]]]

proc truth_dual_stand_in {cell} {
    lassign [dict get $::dual_stand_ins $cell] inputs true false
    return [list ".subckt $cell $inputs VGND VNB VPB VPWR Y_F Y_T" \
        "Bt Y_T VGND V=$true" "Bf Y_F VGND V=$false" ".ends $cell"]
}

proc truth_swap_last_row {table} {
    lassign [split [lindex $table end] :] vector values
    return [lreplace $table end end "$vector: [string map {0 1 1 0} [string trim $values]]"]
}

dict for {cell -} $dual_stand_ins {
    set table [split [string trim [read_text tests/cases/truth/$cell.truth]] \n]

    test truth-dual-hand-$cell "the hand-written $cell table agrees with its stand-in" -body {
        set deck [truth_stand_in_table_deck hand_$cell $cell $table [truth_dual_stand_in $cell]]
        set run [ngspice_run $work/hand_${cell}_run $deck]
        list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_$cell]
    } -result {0 {} 0}

    test truth-dual-wrong-$cell "a wrong expected rail in the $cell table gives one mismatch" -body {
        set deck [truth_stand_in_table_deck wrong_$cell $cell [truth_swap_last_row $table] [truth_dual_stand_in $cell]]
        set run [ngspice_run $work/wrong_${cell}_run $deck]
        list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_$cell]
    } -result {0 {} 1}
}

# Without the operating point no node voltage exists, so every comparison fails
# and the count is the number of vectors, with ngspice reporting errors.
test truth-no-op "a deck whose analysis did not run prints no zero" -body {
    set deck [regsub -line {^op$} [truth_stand_in_deck 0.91] {}]
    set run [ngspice_run $work/no_op $deck]
    list [truth_count $run mismatches_nand2_1] [expr {[llength [dict get $run errors]] > 0}]
} -result {4 1}

file delete -force $work
foreach directory [glob -nocomplain -directory [temporaryDirectory] truth-*] {
    file delete -force $directory
}

cleanupTests
