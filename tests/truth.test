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

# The deck's title line, then our own header lines, then the rest of the deck
proc truth_with_header {deck header} {
    set lines [split $deck \n]
    return [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
}

proc truth_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library at $library"
    }
    return [list ".lib $library tt" ".temp 25"]
}

# ngspice run
# One single-threaded batch process in its own folder. Returns a dict of the
# figures printed as "name = number" and of the lines that report an error.

proc truth_simulate {directory deck} {
    file mkdir $directory
    set channel [open [file join $directory deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $directory
    set status 0
    try {
        exec ngspice -b deck.sp >& ngspice.log
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }

    set figures {}
    set errors {}
    foreach line [split [read_text [file join $directory ngspice.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            dict set figures $name $value
        }
        if {[regexp -nocase {\merror\M} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [dict create status $status figures $figures errors $errors]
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
}
foreach {table message} $refusals {
    test truth-refuse-$table "the generator refuses $table" -body {
        set out [file join [fresh_directory truth-refuse] truth.sp]
        set run [truth_generate -tables $bad -out $out $table]
        list {*}$run [file exists $out]
    } -result [list 1 $message 0]
}

test truth-refuse-twice "a cell named twice is refused" -body {
    truth_generate -out [file join [fresh_directory truth-refuse] truth.sp] inv_1 inv_1
} -result {1 {generate: cell inv_1 is named twice}}

test truth-refuse-none "no cell is refused" -body {
    lindex [truth_generate -out [file join [fresh_directory truth-refuse] truth.sp]] 0
} -result 1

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
    set header [list ".param vdd=1.8" {*}[truth_models] {*}[lmap path $cells {string cat ".include " $path}]]
    return [truth_with_header $deck $header]
}

test truth-schematic-run "the schematic netlists are written" -body {
    set schematic_run
} -result {0 {}}

test truth-schematic-right "the committed deck finds no mismatch on the schematic netlists" -body {
    set run [truth_simulate $work/right [truth_schematic_deck [read_text benches/truth/truth.sp]]]
    list [dict get $run status] [dict get $run errors] \
        {*}[lmap cell $table_cells {truth_count $run mismatches_$cell}]
} -result [list 0 {} {*}[lrepeat [llength $table_cells] 0]]

test truth-schematic-wrong-table "a table wrong at A=0 B=0 gives one mismatch" -body {
    set out $work/wrong/truth.sp
    truth_generate -tables $bad -out $out nand2_1
    set run [truth_simulate $work/wrong [truth_schematic_deck [read_text $out]]]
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
    return [truth_with_header [read_text $out] $header]
}

foreach {fraction mismatches} {0.91 1 0.89 4 0.09 3 0.11 4} {
    test truth-threshold-$fraction "Y at $fraction of the supply gives $mismatches mismatches" -body {
        set run [truth_simulate $work/threshold_$fraction [truth_stand_in_deck $fraction]]
        list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_nand2_1]
    } -result [list 0 {} $mismatches]
}

# Two outputs
# A stand-in pair_1 copies A to Y and holds Z low. The tables list Z before Y, so
# columns must be joined to ports by name, and a vector with both outputs wrong
# counts once.

proc truth_pair_deck {name rows} {
    set directory [file join $::work $name]
    file mkdir $directory
    set channel [open [file join $directory pair_1.truth] w]
    puts $channel "A : Z Y\n[join $rows \n]"
    close $channel
    truth_generate -tables $directory -out [file join $directory truth.sp] pair_1
    set header [list ".param vdd=1.8" \
        ".subckt pair_1 A VGND VNB VPB VPWR Y Z" \
        "Ey Y VGND A VGND 1" \
        "Rz Z VGND 1k" \
        ".ends pair_1"]
    return [truth_with_header [read_text [file join $directory truth.sp]] $header]
}

test truth-pair-by-name "outputs are compared by name, not by column" -body {
    set run [truth_simulate $work/pair_name [truth_pair_deck pair_name {{0 : 1 0} {1 : 0 1}}]]
    list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_pair_1]
} -result {0 {} 1}

test truth-pair-per-vector "a vector with two wrong outputs counts once" -body {
    set run [truth_simulate $work/pair_vector [truth_pair_deck pair_vector {{0 : 1 1} {1 : 0 1}}]]
    list [dict get $run status] [dict get $run errors] [truth_count $run mismatches_pair_1]
} -result {0 {} 1}

# Without the operating point no node voltage exists, so every comparison fails
# and the count is the number of vectors, with ngspice reporting errors.
test truth-no-op "a deck whose analysis did not run prints no zero" -body {
    set deck [regsub -line {^op$} [truth_stand_in_deck 0.91] {}]
    set run [truth_simulate $work/no_op $deck]
    list [truth_count $run mismatches_nand2_1] [expr {[llength [dict get $run errors]] > 0}]
} -result {4 1}

file delete -force $work
foreach directory [glob -nocomplain -directory [temporaryDirectory] truth-*] {
    file delete -force $directory
}

cleanupTests
