# Characteriser: arcs, measurements, tables and its ngspice runs

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root char characterise.tcl]

set cases tests/cases/char

proc char_cell {name} {
    foreach directory [list cells $::cases] {
        set path [file join $directory $name.tcl]
        if {[file isfile $path]} {
            return [char::read_cell $path]
        }
    }
    error "no description of $name"
}

proc char_states {name related} {
    set states {}
    foreach arc [char::arcs [char_cell $name]] {
        if {[dict get $arc related] eq $related} {
            lappend states [dict get $arc state]
        }
    }
    return $states
}

# Returns {exit-code output}, stderr folded into the output
proc char_command {args} {
    set command [list [info nameofexecutable] [file join $::root char characterise.tcl] {*}$args]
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

# Arc enumeration

test char-arcs-inv "inv_1 has one arc, with no side input" -body {
    char::arcs [char_cell inv_1]
} -result {{cell inv_1 output Y related A state {} low 1 high 0}}

test char-arcs-aoi21-b1 "aoi21_1's B1 switches Y in every state of A1 A2 but 11" -body {
    char_states aoi21_1 B1
} -result {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}

test char-arcs-aoi21-a1 "aoi21_1's A1 switches Y only with A2 = 1 and B1 = 0" -body {
    char_states aoi21_1 A1
} -result {{A2 1 B1 0}}

test char-arcs-counts "arcs of every cell" -body {
    lmap name {inv_1 nand2_1 aoi21_1 oai21_1 aoi31_1 tap_1 fill_1} {
        list $name [llength [char::arcs [char_cell $name]]]
    }
} -result {{inv_1 1} {nand2_1 2} {aoi21_1 5} {oai21_1 5} {aoi31_1 10} {tap_1 0} {fill_1 0}}

test char-arcs-levels "outputs of an aoi21_1 B1 arc before, after the rise and after the fall" -body {
    set cell [char_cell aoi21_1]
    char::arc_levels $cell [lindex [char::arcs $cell] end]
} -result {start 1 rise 0 fall 1}

test char-sense "senses found from the function" -body {
    set mux [char::arcs [char_cell mux_1]]
    list [char::sense [char::arcs [char_cell aoi21_1]] Y B1] \
        [char::sense [char::arcs [char_cell and2_1]] X A] \
        [char::sense $mux Y S] [char::sense $mux Y A0] [char::sense $mux Y A1]
} -result {negative_unate positive_unate non_unate negative_unate negative_unate}

test char-sense-none "an input that never switches the output has no sense" -body {
    error_of {char::sense [char::arcs [char_cell inv_1]] Y B}
} -result {output Y does not depend on B}

test char-functions "functions in Liberty syntax, internal nets replaced" -body {
    lmap name {inv_1 nand2_1 aoi21_1 oai21_1 aoi31_1 and2_1 buf_2 mux_1 tap_1} {
        list $name [char::functions [char_cell $name]]
    }
} -result {{inv_1 {Y !A}} {nand2_1 {Y !(A&B)}} {aoi21_1 {Y !((A1&A2)|B1)}} {oai21_1 {Y !((A1|A2)&B1)}}\
    {aoi31_1 {Y !((A1&A2&A3)|B1)}} {and2_1 {X A&B}} {buf_2 {X A}} {mux_1 {Y !((!S&A0)|(S&A1))}} {tap_1 {}}}

test char-when "leakage conditions name every input in order" -body {
    set cell [char_cell aoi21_1]
    lmap vector [char::vectors [dict get $cell inputs]] {char::when [dict get $cell inputs] $vector}
} -result {!A1&!A2&!B1 !A1&!A2&B1 !A1&A2&!B1 !A1&A2&B1 A1&!A2&!B1 A1&!A2&B1 A1&A2&!B1 A1&A2&B1}

test char-when-template "a cell without inputs has one vector with an empty condition" -body {
    set vectors [char::vectors {}]
    list [llength $vectors] [char::when {} [lindex $vectors 0]]
} -result {1 {}}

test char-drive "the output stage's drive scales the loads" -body {
    list [char::cell_drive [char_cell buf_2]] [char::cell_drive [char_cell inv_1]] [char::cell_drive [char_cell tap_1]]
} -result {2 1 1}

test char-drive-unequal "outputs of unequal drive are refused" -body {
    error_of {char::cell_drive [char_cell split_1]}
} -result {cell split_1: outputs of unequal drive (Y 1 Z 2) need more than one load index}

# Measurement parser
# The fixtures are one reply of a char::run session for inv_1 at grid point
# 3 3 at tt_025C_1v80 and three copies spoilt by hand.

proc char_inv_commands {} {
    set cell [char_cell inv_1]
    set arcs [lmap arc [char::arcs $cell] {dict merge $arc [dict create cell_data $cell drive 1]}]
    set window [char::window 0.1223 0.0094 0.0094]
    return [char::point_commands $arcs 0.1223 {0.0094} $window 1.8]
}

proc char_reply {name} {
    return [read_text [file join $::cases reply_$name.txt]]
}

test char-parse-fixture-current "the good reply answers the commands that the deck writer gives now" -body {
    set echoed {}
    foreach line [split [char_reply good] \n] {
        if {[regexp {^ngspice [0-9]+ -> (.*)$} $line - command] && ![string match echo* $command]} {
            lappend echoed $command
        }
    }
    expr {$echoed eq [char_inv_commands] ? "equal" : "differs"}
} -result equal

test char-parse-good "a good reply gives every figure" -body {
    set names [char::measure_names [char_inv_commands]]
    set values [char::parse_measures [char_reply good] $names]
    list [expr {[dict size $values] == [llength $names]}] [llength $names] \
        [dict get $values delay_1_rise] [dict get $values slew_1_fall] [dict get $values drawn_1_fall] \
        [dict get $values level_1_rise_y]
} -result {1 13 9.583489e-11 7.445541e-11 2.1884835500e-02 6.638104e-07}

test char-parse-truncated "a reply cut off before the marker fails" -body {
    error_of {char::parse_measures [char_reply truncated] [char::measure_names [char_inv_commands]]}
} -result {the ngspice reply is truncated: it does not end with the marker}

test char-parse-failed "a failed measurement fails" -body {
    error_of {char::parse_measures [char_reply failed] [char::measure_names [char_inv_commands]]}
} -result {ngspice reported 2 problems, first: Error: measure  slew_1_fall  trig(TRIG) : out of interval}

test char-parse-garbled "a garbled value fails" -body {
    error_of {char::parse_measures [char_reply garbled] [char::measure_names [char_inv_commands]]}
} -result {measurement delay_1_fall is garbled: delay_1_fall        =  9.436O64e-11 targ=  1.345644e-09 trig=  1.251283e-09}

test char-parse-nan "a NaN value fails, never reads as a number" -body {
    set reply [string map {"drawn_1_fall = 2.1884835500e-02" "drawn_1_fall = nan"} [char_reply good]]
    error_of {char::parse_measures $reply [char::measure_names [char_inv_commands]]}
} -result {measurement drawn_1_fall is garbled: drawn_1_fall = nan}

test char-parse-missing "a reply without one figure fails" -body {
    set reply [regsub -line {^level_1_fall_y .*$} [char_reply good] {}]
    error_of {char::parse_measures $reply [char::measure_names [char_inv_commands]]}
} -result {1 of 13 measurements are missing, first level_1_fall_y}

test char-parse-twice "a figure printed twice fails" -body {
    set line "input_1_rise = 4.8977700000e-03"
    set reply [string map [list $line "$line\ninput_1_rise = 4.9e-03"] [char_reply good]]
    error_of {char::parse_measures $reply [char::measure_names [char_inv_commands]]}
} -result {measurement input_1_rise is printed twice}

test char-parse-empty "an empty reply fails" -body {
    error_of {char::parse_measures "" {delay_1_rise}}
} -result {the ngspice reply is truncated: it does not end with the marker}

# Slowest side state

test char-slowest-later "the slower state is chosen when it comes second" -body {
    char::slowest {{delay 0.20 transition 0.11 energy 0.011 state a} {delay 0.30 transition 0.12 energy 0.012 state b}}
} -result {delay 0.30 transition 0.12 energy 0.012 state b}

test char-slowest-earlier "the slower state is chosen when it comes first" -body {
    char::slowest {{delay 0.30 transition 0.12 energy 0.012 state b} {delay 0.20 transition 0.11 energy 0.011 state a}}
} -result {delay 0.30 transition 0.12 energy 0.012 state b}

test char-slowest-negative "negative delays compare by value" -body {
    dict get [char::slowest {{delay -0.04 state a} {delay -0.03 state b} {delay -0.05 state c}}] state
} -result b

test char-slowest-none "no state to choose from fails" -body {
    error_of {char::slowest {}}
} -result {no side state to choose from}

# Tables from made-up figures for aoi21_1. Arcs 1 and 2 are A1 and A2; arcs 3
# to 5 are B1 in states 00, 01 and 10. Each figure is tagged by its arc in the
# last digit, so the tables show which state every entry came from.

proc char_made_up {{slow {}}} {
    set cell [char_cell aoi21_1]
    set arcs [lmap arc [char::arcs $cell] {dict merge $arc [dict create cell_data $cell drive 1]}]
    set figures {}
    for {set index 1} {$index <= [llength $arcs]} {incr index} {
        for {set row 0} {$row < 7} {incr row} {
            for {set column 0} {$column < 7} {incr column} {
                set point "$row $column"
                foreach edge {rise fall} base {0.1 0.2} {
                    dict set figures $index $point $edge [dict create delay [expr {$base + $index * 0.001}] \
                        transition [expr {0.05 + $index * 0.001}] energy [expr {0.01 + $index * 0.0001}]]
                }
                dict set figures $index $point capacitance [dict create rise 0.00$index fall 0.00$index]
            }
        }
    }
    foreach {index point edge delay} $slow {
        dict set figures $index $point $edge delay $delay
    }
    return [list $cell $arcs $figures]
}

proc char_b1_entry {result point} {
    lassign $point row column
    set entry [lindex [dict get $result arcs] 2]
    return [lmap key {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
        lindex [dict get $entry $key] $row $column
    }]
}

test char-tables-last-state "the last of B1's states is the slowest, so every table takes arc 5" -body {
    lassign [char_made_up] cell arcs figures
    char_b1_entry [char::cell_result $cell 15.0 {} $arcs $figures 1.8] {2 4}
} -result {0.105 0.055 0.0105 0.205 0.055 0.0105}

test char-tables-first-state "a slower first state is taken, with its own transition and energy" -body {
    lassign [char_made_up {3 {2 4} rise 0.5 3 {2 4} fall 0.6}] cell arcs figures
    char_b1_entry [char::cell_result $cell 15.0 {} $arcs $figures 1.8] {2 4}
} -result {0.5 0.053 0.0103 0.6 0.053 0.0103}

test char-tables-edges-apart "each output edge takes its own slowest state" -body {
    lassign [char_made_up {4 {6 0} rise 0.5 3 {6 0} fall 0.6}] cell arcs figures
    char_b1_entry [char::cell_result $cell 15.0 {} $arcs $figures 1.8] {6 0}
} -result {0.5 0.054 0.0104 0.6 0.053 0.0103}

test char-tables-other-points "a slow state at one point leaves the others alone" -body {
    lassign [char_made_up {3 {2 4} rise 0.5}] cell arcs figures
    char_b1_entry [char::cell_result $cell 15.0 {} $arcs $figures 1.8] {2 5}
} -result {0.105 0.055 0.0105 0.205 0.055 0.0105}

test char-tables-shape "tables are 7 by 7 and A1's arc has its own single state" -body {
    lassign [char_made_up] cell arcs figures
    set result [char::cell_result $cell 15.0 {} $arcs $figures 1.8]
    set entry [lindex [dict get $result arcs] 0]
    list [llength [dict get $result arcs]] [dict get $entry output] [dict get $entry related] [dict get $entry sense] \
        [llength [dict get $entry cell_rise]] [lsort -unique [lmap row [dict get $entry fall_power] {llength $row}]] \
        [lindex [dict get $entry cell_rise] 0 0] [dict get $result loads]
} -result {3 Y A1 negative_unate 7 7 0.101 {0.0005 0.0013 0.0035 0.0094 0.0254 0.0686 0.185}}

test char-tables-capacitance "each pin takes its largest arc at the point nearest 100 ps and 10 fF" -body {
    lassign [char_made_up] cell arcs figures
    dict set figures 4 {3 3} capacitance rise 0.009
    dict set figures 3 {3 3} capacitance fall 0.008
    dict set figures 5 {3 2} capacitance rise 0.020
    dict get [char::cell_result $cell 15.0 {} $arcs $figures 1.8] capacitance
} -result {A1 {rise 0.001 fall 0.001} A2 {rise 0.002 fall 0.002} B1 {rise 0.009 fall 0.008}}

test char-nearest "grid points nearest 100 ps and 10 fF, for drive 1 and 2" -body {
    list [char::nearest $char::slews 0.1] [char::nearest $char::loads 0.01] \
        [char::nearest [lmap load $char::loads {expr {2 * $load}}] 0.01]
} -result {3 3 2}

# Settling

proc char_cell_arcs {name} {
    set cell [char_cell $name]
    return [lmap arc [char::arcs $cell] {dict merge $arc [dict create cell_data $cell drive [char::cell_drive $cell]]}]
}

test char-settled-within "outputs 1.9% of VDD from their rails are settled" -body {
    char::unsettled [char_cell_arcs inv_1] {level_1_start_y 1.7658 level_1_rise_y 0.0342 level_1_fall_y 1.7658} 1.8
} -result {}

test char-settled-start-within "an output 1.9% of VDD above its low rail at the start is settled" -body {
    char::unsettled [char_cell_arcs buf_2] {level_1_start_x 0.0342 level_1_rise_x 1.8 level_1_fall_x 0.0} 1.8
} -result {}

test char-settled-low-past "an output 2.1% of VDD above its low rail is late" -body {
    char::unsettled [char_cell_arcs inv_1] {level_1_start_y 1.8 level_1_rise_y 0.0378 level_1_fall_y 1.8} 1.8
} -result {{arc 1 (inv_1 Y from A) at 0.0378 V after rise, expected 0.0 V}}

test char-settled-high-past "an output 2.1% of VDD below its high rail is late" -body {
    char::unsettled [char_cell_arcs inv_1] {level_1_start_y 1.8 level_1_rise_y 0.0 level_1_fall_y 1.7622} 1.8
} -result {{arc 1 (inv_1 Y from A) at 1.7622 V after fall, expected 1.8 V}}

test char-settled-start-high-past "an output 2.1% of VDD below its high rail at the start is late" -body {
    char::unsettled [char_cell_arcs inv_1] {level_1_start_y 1.7622 level_1_rise_y 0.0 level_1_fall_y 1.8} 1.8
} -result {{arc 1 (inv_1 Y from A) at 1.7622 V after start, expected 1.8 V}}

test char-settled-start-low-past "an output 2.1% of VDD above its low rail at the start is late" -body {
    char::unsettled [char_cell_arcs buf_2] {level_1_start_x 0.0378 level_1_rise_x 1.8 level_1_fall_x 0.0} 1.8
} -result {{arc 1 (buf_2 X from A) at 0.0378 V after start, expected 0.0 V}}

test char-settled-missing "a missing level fails" -body {
    error_of {char::unsettled [char_cell_arcs inv_1] {level_1_start_y 1.8 level_1_fall_y 1.8} 1.8}
} -result {measurement level_1_rise_y is missing}

# Windows

# By hand: ramp 0.1223 ns / 0.6 = 0.20383 ns, width 0.20383 + 0.5 + 45 ps/fF x
# 18.8 fF = 1.54983 ns, quiet 2% of it, step (10 ps + 5 ps/fF x 9.4 fF) / 10.
test char-window "window of the middle grid point" -body {
    set window [char::window 0.1223 0.0094 0.0188]
    lmap key {ramp width quiet rise fall stop step} {format %.5g [dict get $window $key]}
} -result {2.0383e-10 1.5498e-09 3.0997e-11 3.0997e-11 1.5808e-09 3.1307e-09 5.7e-12}

test char-window-doubled "a rerun doubles the window but keeps the ramp and step" -body {
    set one [char::window 0.1223 0.0094 0.0188]
    set two [char::window 0.1223 0.0094 0.0188 2]
    list [expr {[dict get $two width] / [dict get $one width]}] \
        [expr {[dict get $two ramp] == [dict get $one ramp]}] [expr {[dict get $two step] == [dict get $one step]}]
} -result {2.0 1 1}

# Energy arithmetic
# 20 fC drawn over a 1 ns window, 10 aC over a 10 ps quiet interval (1 nA of
# leakage, so 1 fC over the window), 9.4 fF of load at 1.8 V:
# rising output 1.8 x (20 - 1) fC - 9.4 fF x 1.8^2 = 34.2 fJ - 30.456 fJ.

test char-energy-rising "a rising output's energy leaves out leakage and the load's C V^2" -body {
    format %.6f [char::edge_energy 1.8 20e-15 10e-18 10e-12 1e-9 0.0094 1]
} -result 0.003744

test char-energy-falling "a falling output's energy keeps the load out of it" -body {
    format %.6f [char::edge_energy 1.8 20e-15 10e-18 10e-12 1e-9 0.0094 0]
} -result 0.034200

test char-capacitance-sign "input charge of the wrong sign fails" -body {
    set arc [lindex [char_cell_arcs inv_1] 0]
    set values {delay_1_rise 1e-10 slew_1_rise 1e-10 drawn_1_rise 0 quiet_1_rise 0
        delay_1_fall 1e-10 slew_1_fall 1e-10 drawn_1_fall 0.02 quiet_1_fall 0 input_1_rise -0.0049 input_1_fall 0.0049}
    error_of {char::arc_figures 1 $arc $values 1.8 [char::window 0.1223 0.0094 0.0094] 0.0094}
} -result {arc 1 (inv_1 from A): input charge of the wrong sign, rise -0.0027222222222222222 pF, fall 0.0027222222222222222 pF}

test char-capacitance-sign-fall "input charge of the wrong sign on the falling edge alone fails" -body {
    set arc [lindex [char_cell_arcs inv_1] 0]
    set values {delay_1_rise 1e-10 slew_1_rise 1e-10 drawn_1_rise 0 quiet_1_rise 0
        delay_1_fall 1e-10 slew_1_fall 1e-10 drawn_1_fall 0.02 quiet_1_fall 0 input_1_rise 0.0049 input_1_fall -0.0049}
    error_of {char::arc_figures 1 $arc $values 1.8 [char::window 0.1223 0.0094 0.0094] 0.0094}
} -result {arc 1 (inv_1 from A): input charge of the wrong sign, rise 0.0027222222222222222 pF, fall -0.0027222222222222222 pF}

# Configuration

test char-corner "the tt corner from the limits" -body {
    char::corner signoff/wolay.limits.toml tt_025C_1v80
} -result {name tt_025C_1v80 process tt vdd 1.8 temp 25}

test char-corner-ss "the ss corner from the limits" -body {
    char::corner signoff/wolay.limits.toml ss_100C_1v60
} -result {name ss_100C_1v60 process ss vdd 1.6 temp 100}

test char-corner-unknown "an unknown corner fails" -body {
    error_of {char::corner signoff/wolay.limits.toml nokit_025C_1v80}
} -result {signoff/wolay.limits.toml: 0 corners named nokit_025C_1v80, expected 1}

test char-corner-extra "a corner key that we do not apply fails" -body {
    error_of {char::corner $cases/corner_extra.toml tt_025C_1v80}
} -result {tests/cases/char/corner_extra.toml: corner tt_025C_1v80 sets res, which the characteriser does not apply}

test char-toml-garbled "a line that cannot be read fails" -body {
    error_of {char::corner $cases/garbled.toml tt_025C_1v80}
} -result {tests/cases/char/garbled.toml:6: cannot read 'temp 25'}

test char-toml-missing "a missing configuration fails" -body {
    error_of {char::corner $cases/absent.toml tt_025C_1v80}
} -result {no configuration tests/cases/char/absent.toml}

test char-options "the spice options of the configuration" -body {
    char::spice_options signoff/wolay.toml
} -result {gmin=1e-15}

test char-options-other "a spice key besides options fails" -body {
    error_of {char::spice_options $cases/spice_include.toml}
} -result {tests/cases/char/spice_include.toml: [spice] include is not applied by the characteriser}

# Netlists and LEF

test char-netlist-ports "the extracted inv_1's ports in the deck's order" -body {
    char::netlist_ports build/extracted/inv_1.spice inv_1
} -result {A VGND VNB VPB VPWR Y}

test char-netlist-missing "a missing netlist fails" -body {
    error_of {char::netlist_ports build/extracted/absent_1.spice absent_1}
} -result {no extracted netlist build/extracted/absent_1.spice; run make extract first}

test char-run-missing-netlist "a run with a missing netlist fails before ngspice starts" -body {
    set cells [list [dict create cell [char_cell inv_1] netlist $cases/absent_1.spice area 1]]
    set directory [fresh_directory char-missing]
    list [error_of {char::run [char::corner signoff/wolay.limits.toml tt_025C_1v80] "" $cells $directory {}}] \
        [file exists [file join $directory ngspice.log]]
} -result {{no extracted netlist tests/cases/char/absent_1.spice; run make extract first} 0}

test char-run-port-order "a netlist whose ports are in another order fails" -body {
    set cells [list [dict create cell [char_cell inv_1] netlist $cases/inv_1_swapped.spice area 1]]
    error_of {char::run [char::corner signoff/wolay.limits.toml tt_025C_1v80] "" $cells [fresh_directory char-ports] {}}
} -result {tests/cases/char/inv_1_swapped.spice: ports {Y A VGND VNB VPB VPWR}, expected {A VGND VNB VPB VPWR Y}}

test char-lef-area "inv_1's area from its built LEF" -body {
    char::lef_area build/lef/inv_1.lef inv_1
} -result 5.6304

foreach {name message} {
    no_size      {tests/cases/char/no_size.lef: 0 SIZE statements for macro inv_1, expected 1}
    two_sizes    {tests/cases/char/two_sizes.lef: 2 SIZE statements for macro inv_1, expected 1}
    garbled_size {tests/cases/char/garbled_size.lef: SIZE 1.38O BY 4.080 of inv_1 is not a size}
    absent       {no LEF view tests/cases/char/absent.lef}
} {
    test char-lef-$name "a LEF with $name fails" -body {
        error_of {char::lef_area $cases/$name.lef inv_1}
    } -result $message
}

# Command line

test char-command-usage "the command without a corner exits 1" -body {
    char_command
} -result {1 {characterise: usage: tclsh char/characterise.tcl -corner NAME}}

test char-command-corner "the command with an unknown corner exits 1" -body {
    char_command -corner nokit_025C_1v80
} -result {1 {characterise: signoff/wolay.limits.toml: 0 corners named nokit_025C_1v80, expected 1}}

# Ramps
# The input sources alone, each altered to one grid slew as the characteriser
# does, with nothing else in the deck. Each 20-80% time must match its slew
# within 1%.

test char-ramps "every input ramp's 20-80% time matches its slew" -body {
    set lines [list "* Input ramps alone"]
    foreach slew $char::slews index {1 2 3 4 5 6 7} {
        lappend lines "Vin_$index in_$index 0 PULSE(0 1.8 1n 10p 10p 1n 10n)" "R$index in_$index 0 1k"
    }
    lappend lines .end
    set session [char::session_open [fresh_directory char-ramps] [join $lines \n]\n]
    set misses {}
    foreach slew $char::slews index {1 2 3 4 5 6 7} {
        set window [char::window $slew 0.0005 0.0005]
        set commands [list "alter @vin_$index\[pulse\] = \[ [char::pulse 1.8 $window] \]" \
            "tran [dict get $window step] [char::time [dict get $window stop]]" \
            "meas tran up trig v(in_$index) val=0.36 rise=1 targ v(in_$index) val=1.44 rise=1" \
            "meas tran down trig v(in_$index) val=1.44 fall=1 targ v(in_$index) val=0.36 fall=1"]
        set values [char::parse_measures [char::session_exchange session $commands] {up down}]
        foreach edge {up down} {
            set ratio [expr {[dict get $values $edge] / ($slew * 1e-9)}]
            if {abs($ratio - 1) > 0.01} {
                lappend misses "$slew ns $edge: [dict get $values $edge] s"
            }
        }
    }
    char::session_close session
    set misses
} -result {}

# ngspice runs of inv_1
# One characteriser run at grid point 4 2 (slew 0.2821 ns, load 0.0035 pF) at
# tt_025C_1v80 with gmin=1e-15, one with ngspice's default gmin and no grid
# point, and hand decks of our own. The point is off the diagonal, so a run
# that took the slew by column and the load by row would simulate 0.0531 ns
# into 0.0254 pF instead and fail the comparisons.

set work [fresh_directory char-ngspice]

proc char_inv_run {name options points} {
    global work inv_runs
    if {![info exists inv_runs($name)]} {
        set netlist build/extracted/inv_1.spice
        if {![file isfile $netlist]} {
            error "no $netlist; run make extract first"
        }
        set cells [list [dict create cell [char_cell inv_1] netlist $netlist area 5.6304]]
        set corner [char::corner signoff/wolay.limits.toml tt_025C_1v80]
        set inv_runs($name) [char::run $corner $options $cells [file join $work $name] $points]
    }
    return $inv_runs($name)
}

proc char_models {} {
    return [list ".lib [char::model_library] tt" ".temp 25"]
}

# Off nfet_01v8_lvt of inv_1's width at Vgs = 0 and Vds = 1.8 V, its current
# read at the source, in A
proc char_off_nfet {name options} {
    global work off_nfet
    if {![info exists off_nfet($name)]} {
        set lines [list "* Off nfet_01v8_lvt" {*}[char_models]]
        if {$options ne ""} {
            lappend lines ".options $options"
        }
        lappend lines "Vd d 0 1.8" "Vs s 0 0" "Xn d 0 s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" .end
        set session [char::session_open [file join $work $name] [join $lines \n]\n]
        set reply [char::session_exchange session {op {let off_nfet = i(vs)} {print off_nfet}}]
        char::session_close session
        set off_nfet($name) [dict get [char::parse_measures $reply off_nfet] off_nfet]
    }
    return $off_nfet($name)
}

proc char_ratio {value reference low high} {
    set ratio [expr {$value / $reference}]
    if {$ratio >= $low && $ratio <= $high} {
        return "within $low to $high"
    }
    return "ratio [format %.3g $ratio] ($value over $reference) outside $low to $high"
}

proc char_inv_leakage {run vector} {
    set cell [char_cell inv_1]
    set entries [char::cell_leakage $cell [dict get $run leakage] 1.8]
    return [lindex [lsearch -index 0 -inline -exact $entries $vector] 1]
}

# Leakage against one off device
# The cell at A = 0 leaks through its off nMOS. With gmin=1e-15 it drew 0.83 pA
# when we ran it, and so did the device. ngspice's default gmin of 1e-12 S
# across each reverse-biased junction adds 1.8 pA at the drain, so the same
# comparison comes to about 3.

test char-leakage-gmin "inv_1 at A = 0 draws about the off nfet's current with gmin=1e-15" -body {
    set nanowatts [char_inv_leakage [char_inv_run point gmin=1e-15 {{4 2}}] !A]
    char_ratio [expr {$nanowatts * 1e-9 / 1.8}] [char_off_nfet nfet_small_gmin gmin=1e-15] [expr {1 / 1.35}] 1.35
} -result {within 0.7407407407407407 to 1.35}

test char-leakage-default-gmin "at ngspice's default gmin the same comparison exceeds 1.35" -body {
    set nanowatts [char_inv_leakage [char_inv_run default_gmin "" {}] !A]
    set ratio [expr {$nanowatts * 1e-9 / 1.8 / [char_off_nfet nfet_default_gmin ""]}]
    list [expr {$ratio > 1.35}] [expr {$ratio < 10}]
} -result {1 1}

test char-leakage-vectors "inv_1 has one leakage entry per input vector, in order" -body {
    lmap entry [char::cell_leakage [char_cell inv_1] [dict get [char_inv_run point gmin=1e-15 {{4 2}}] leakage] 1.8] {
        lindex $entry 0
    }
} -result {!A A}

# Against a deck of our own
# A deck of our own drives inv_1 with the same ramps and load, and measures its
# delays, transitions and the charges drawn from its supply and its input
# source over each edge's window (meas integ). By hand, the rising output's
# energy is VDD times the supply charge less C V^2 of the load, and the falling
# output's is VDD times its charge. Leakage times the window (0.32 nA x 1.13 ns
# x 1.8 V) is below 1e-6 pJ and is left out. When we ran it the rising output's
# energy came to 0.010060 pJ by hand, 21.40 fJ from the supply less 11.34 fJ of
# C V^2, and 0.010059 pJ from the characteriser, so a factor of 2 or a swapped
# edge shows at once. Delays and transitions agreed to the last digit and the
# capacitance to 0.005%. The input rising at A makes Y fall, so the output's
# falling delay is taken from the input's rising edge.
# The point is lightly loaded on purpose. At 2 4 (0.0254 pF) the time step is
# 13.7 ps, and there meas integ came 2.4% short of the characteriser's rising
# energy and 0.8% short of its capacitance on the input's fall. It approached
# the characteriser's figures only with a finer step. Here the step is 3.3 ps.

proc char_hand {} {
    global work hand
    if {[info exists hand]} {
        return $hand
    }
    set window [char::window 0.2821 0.0035 0.0035]
    set lines [list "* inv_1 by hand" {*}[char_models] ".options gmin=1e-15" \
        ".include [file normalize build/extracted/inv_1.spice]" \
        "Vsup sup 0 1.8" "Vin in 0 PULSE([char::pulse 1.8 $window])" "Xinv in 0 0 sup sup out inv_1" "Cload out 0 3.5f" .end]
    set session [char::session_open [file join $work hand] [join $lines \n]\n]
    set step [dict get $window step]
    set rise [char::time [dict get $window rise]]
    set fall [char::time [dict get $window fall]]
    set stop [char::time [dict get $window stop]]
    set reply [char::session_exchange session [list \
        "tran $step [char::time [expr {[dict get $window stop] + [dict get $window quiet]}]] 0 $step" \
        "meas tran supply_input_rising integ i(vsup) from=$rise to=$fall" \
        "meas tran supply_input_falling integ i(vsup) from=$fall to=$stop" \
        "meas tran gate_rising integ i(vin) from=$rise to=$fall" \
        "meas tran gate_falling integ i(vin) from=$fall to=$stop" \
        "meas tran delay_output_falling trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1" \
        "meas tran delay_output_rising trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1" \
        "meas tran slew_output_falling trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1" \
        "meas tran slew_output_rising trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1"]]
    char::session_close session
    set values [char::parse_measures $reply {supply_input_rising supply_input_falling gate_rising gate_falling
        delay_output_falling delay_output_rising slew_output_falling slew_output_rising}]
    dict with values {}
    set hand [dict create \
        rise [dict create energy [expr {(1.8 * -$supply_input_falling - 3.5e-15 * 1.8 * 1.8) * 1e12}] \
            delay [expr {$delay_output_rising * 1e9}] transition [expr {$slew_output_rising * 1e9}]] \
        fall [dict create energy [expr {1.8 * -$supply_input_rising * 1e12}] \
            delay [expr {$delay_output_falling * 1e9}] transition [expr {$slew_output_falling * 1e9}]] \
        capacitance [dict create rise [expr {-$gate_rising / 1.8 * 1e12}] fall [expr {$gate_falling / 1.8 * 1e12}]]]
    return $hand
}

proc char_inv_figure {args} {
    return [dict get [char_inv_run point gmin=1e-15 {{4 2}}] figures 1 {4 2} {*}$args]
}

test char-energy-rise-hand "inv_1's rising-output energy is the hand calculation's within 3%" -body {
    char_ratio [char_inv_figure rise energy] [dict get [char_hand] rise energy] 0.97 1.03
} -result {within 0.97 to 1.03}

test char-energy-sum-hand "inv_1's rise plus fall energy is the hand calculation's within 3%" -body {
    char_ratio [expr {[char_inv_figure rise energy] + [char_inv_figure fall energy]}] \
        [expr {[dict get [char_hand] rise energy] + [dict get [char_hand] fall energy]}] 0.97 1.03
} -result {within 0.97 to 1.03}

test char-energy-fall-small "inv_1's falling-output energy is small beside the rising one, as by hand" -body {
    set hand [char_hand]
    list [expr {abs([char_inv_figure fall energy]) < 0.2 * [char_inv_figure rise energy]}] \
        [expr {abs([dict get $hand fall energy]) < 0.2 * [dict get $hand rise energy]}] \
        [expr {abs([char_inv_figure fall energy] - [dict get $hand fall energy]) < 0.0002}]
} -result {1 1 1}

foreach edge {rise fall} {
    foreach figure {delay transition} {
        test char-$figure-$edge-hand "inv_1's $figure of the output's $edge is our own deck's within 0.2%" -body {
            char_ratio [char_inv_figure $edge $figure] [dict get [char_hand] $edge $figure] 0.998 1.002
        } -result {within 0.998 to 1.002}
    }
    test char-capacitance-$edge-hand "inv_1's capacitance on the input's $edge is our own deck's within 1%" -body {
        char_ratio [char_inv_figure capacitance $edge] [dict get [char_hand] capacitance $edge] 0.99 1.01
    } -result {within 0.99 to 1.01}
}

# inv_1 is sized for equal delays, yet its edges differ by more than twice the
# tolerance above, so swapped edges would fail those tests.
test char-edges-apart "the output's rise and fall differ by more than 0.5% in delay and transition" -body {
    set hand [char_hand]
    lmap figure {delay transition} {
        expr {abs([dict get $hand rise $figure] / [dict get $hand fall $figure] - 1) > 0.005}
    }
} -result {1 1}

# Reruns
# Without settling time the window is the ramp alone, which no output meets.
# Both runs sit off the diagonal, so the slew that the failure names shows
# that rows index the slews.

proc char_with_window {base per_farad reruns script} {
    set saved [list $char::settle_base $char::settle_per_farad $char::reruns]
    set char::settle_base $base
    set char::settle_per_farad $per_farad
    set char::reruns $reruns
    try {
        uplevel 1 $script
    } finally {
        lassign $saved char::settle_base char::settle_per_farad char::reruns
    }
}

test char-run-unsettled "a grid point still unsettled after its reruns fails" -body {
    char_with_window 0 0 1 {
        set message [error_of {char_inv_run unsettled gmin=1e-15 {{0 1}}}]
    }
    regsub {: .*} $message {}
} -result {grid point 0 1 (slew 0.01 ns) has not settled after 1 reruns} -match glob \
    -output "char: grid point 0 1 not settled (* outputs), rerun with 2 times the window\n"

test char-run-rerun "a grid point that settles on a rerun gives its figures" -body {
    char_with_window 0.03e-9 0 3 {
        set run [char_inv_run rerun gmin=1e-15 {{0 1}}]
    }
    expr {[dict get $run figures 1 {0 1} rise delay] > 0}
} -result 1 -match glob -output "char: grid point 0 1 not settled*rerun with 2 times the window\n*"

file delete -force $work
foreach directory [glob -nocomplain -directory [temporaryDirectory] char-*] {
    file delete -force $directory
}

# Leakage states
# nand2_1's first arc (A, with B held at 1) holds the cell at each vector, and a
# cell without arcs keeps an instance of its own.
test char-leakage-commands "one operating point per vector, each state read before the next" -body {
    set cell [char::read_cell cells/nand2_1.tcl]
    set arc [lindex [char::arcs $cell] 0]
    set leaks {}
    foreach vector [char::vectors [dict get $cell inputs]] {
        lappend leaks [dict create cell nand2_1 cell_data $cell vector $vector arc 1]
    }
    lappend leaks [dict create cell tap_1 cell_data [char::read_cell cells/tap_1.tcl] vector {} arc ""]
    set commands [char::leakage_commands $leaks [list $arc] 1.8]
    list [dict get $arc related] [dict get $arc state] [llength [lsearch -all $commands op]] \
        [lrange $commands 0 5] [lindex $commands end]
} -result {A {B 1} 4 {{alter @vin_1[pulse] = [ 0 0 1e-09 1e-11 1e-11 1e-09 1e-08 ]} {alter vside_1_b dc = 0} op {let leak_1 = 0 - i(vsup_1)} {print leak_1} {let leak_5 = 0 - i(vleak_5)}} {alter vside_1_b dc = 1.8}}

cleanupTests
