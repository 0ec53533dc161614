# Dual-rail bench: every input value of each WDDL cell through precharge and evaluation

package require fileutil

namespace eval wddl {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable tables tests/cases/truth
    variable kit build/kit

    # Kit pair of each cell: for each output rail, the kit cell, its pins on our
    # input rails and its output pin
    variable pairs {
        wddl_and2_1 {
            Y_T {sky130_fd_sc_hd__and2_1 {A A_T B B_T} X}
            Y_F {sky130_fd_sc_hd__or2_1 {A A_F B B_F} X}
        }
        wddl_and2_2 {
            Y_T {sky130_fd_sc_hd__and2_2 {A A_T B B_T} X}
            Y_F {sky130_fd_sc_hd__or2_2 {A A_F B B_F} X}
        }
        wddl_ao21_1 {
            Y_T {sky130_fd_sc_hd__a21o_1 {A1 A1_T A2 A2_T B1 B1_T} X}
            Y_F {sky130_fd_sc_hd__o21a_1 {A1 A1_F A2 A2_F B1 B1_F} X}
        }
        wddl_pre_1 {
            Y_T {sky130_fd_sc_hd__and2b_1 {A_N PRE B D} X}
            Y_F {sky130_fd_sc_hd__nor2_1 {A D B PRE} Y}
        }
        wddl_xor2_1 {
            Y_T {sky130_fd_sc_hd__a22o_1 {A1 A_T A2 B_F B1 A_F B2 B_T} X}
            Y_F {sky130_fd_sc_hd__a22o_1 {A1 A_T A2 B_T B1 A_F B2 B_F} X}
        }
    }

    # Stimulus, in ps and fF. The slew and load are a grid point of the Liberty,
    # the one that the Verilog models quote.
    variable phase 1500
    variable stagger 20
    variable slew 122.3
    variable load 9.4
    variable step 1

    # Shares of the supply, and the stretch row's rail imbalance in percent
    variable low 0.1
    variable high 0.9
    variable both 0.5
    variable balance 5
}

source [file join $wddl::root benches truth generate.tcl]
source [file join $wddl::root benches command.tcl]

# Cells and tables

proc wddl::ports {path cell} {
    set ports ""
    set card ""
    foreach line [split [fileutil::cat $path] \n] {
        if {[string match +* $line] && $card ne ""} {
            append card " [string range $line 1 end]"
            continue
        }
        if {$card ne ""} {
            break
        }
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            set card [lrange $line 2 end]
        }
    }
    if {$card eq ""} {
        error "no subcircuit $cell in $path"
    }
    return [lmap word $card {if {[string match *=* $word]} break; set word}]
}

# A cell's walk: the inputs that a value's bits name, in table order, and for
# every evaluation value the rails that are high, inputs and outputs, keyed by
# the value's bits. The bits name the input pairs, or, in a table with a
# precharge input (wddl_pre_1), the data inputs beside it.
proc wddl::walk {table} {
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set precharge [dict get $table precharge]
    set output_pairs [truth::rail_pairs $outputs outputs table]
    if {$precharge eq ""} {
        set input_pairs [truth::rail_pairs $inputs inputs table]
        set pairs [lmap pair $input_pairs {lindex $pair 0}]
        set columns [lmap pair $input_pairs {lindex $pair 1}]
    } else {
        set pairs [lsearch -all -inline -exact -not $inputs $precharge]
        set columns [lmap name $pairs {lsearch -exact $inputs $name}]
    }
    set values [dict create]
    foreach row [dict get $table rows] {
        lassign $row vector levels
        if {$precharge eq "" ? 1 ni $vector : [lindex $vector [lsearch -exact $inputs $precharge]]} {
            continue
        }
        set bits [join [lmap column $columns {lindex $vector $column}] {}]
        set raised {}
        foreach name [concat $inputs $outputs] level [concat $vector $levels] {
            if {$level} {
                lappend raised $name
            }
        }
        dict set values $bits $raised
    }
    set rails [lmap pair $output_pairs {list [lindex $outputs [lindex $pair 1]] [lindex $outputs [lindex $pair 2]]}]
    return [dict create pairs $pairs inputs $inputs precharge $precharge rails $rails \
        values [lmap bits [lsort [dict keys $values]] {list $bits [dict get $values $bits]}]]
}

# Times of a value's phases, in ps: evaluation starts, precharge starts, precharge ends
proc wddl::phases {index} {
    variable phase
    return [list [expr {$phase * (2 * $index + 1)}] [expr {$phase * (2 * $index + 2)}] \
        [expr {$phase * (2 * $index + 3)}]]
}

proc wddl::ramp {} {
    variable slew
    return [expr {$slew / 0.6}]
}

# Time at which the last input pair's rail passes half the supply, from a phase's
# start. With a precharge input that is its own edge, at the start of the phase.
proc wddl::last_edge {walk} {
    variable stagger
    if {[dict get $walk precharge] ne ""} {
        return [expr {[wddl::ramp] / 2.0}]
    }
    return [expr {$stagger * ([llength [dict get $walk pairs]] - 1) + [wddl::ramp] / 2.0}]
}

# Time at which the data inputs beside a precharge input take value index's
# levels: halfway through the precharge before it, once the outputs have fallen
proc wddl::data_edge {index} {
    variable phase
    return [expr {$phase * (2 * $index + 0.5)}]
}

proc wddl::node {cell name} {
    return [string tolower "${cell}_$name"]
}

# Deck

# One input's source. An input rail rises at the start of each evaluation that
# raises it, after the pairs before it, and falls as long after the start of the
# precharge. A precharge input is high except in evaluation, and a data input
# beside it changes only at the data edges.
proc wddl::source_line {cell walk input vdd} {
    variable stagger
    set ramp [wddl::ramp]
    set precharge_input [dict get $walk precharge]
    set values [dict get $walk values]
    set offset 0
    if {$precharge_input eq ""} {
        set offset [expr {$stagger * [lsearch -exact [dict get $walk pairs] [regsub {_[TF]$} $input {}]]}]
        set points {0 0}
    } elseif {$input eq $precharge_input} {
        set points [list 0 $vdd]
    } else {
        set level [expr {$input in [lindex $values 0 1] ? $vdd : 0}]
        set points [list 0 $level]
    }

    set index -1
    foreach value $values {
        incr index
        lassign [wddl::phases $index] evaluation precharge
        if {$precharge_input eq ""} {
            if {$input ni [lindex $value 1]} {
                continue
            }
            set edges [list $evaluation 0 $vdd $precharge $vdd 0]
        } elseif {$input eq $precharge_input} {
            set edges [list $evaluation $vdd 0 $precharge 0 $vdd]
        } else {
            set next [expr {$input in [lindex $value 1] ? $vdd : 0}]
            if {$next == $level} {
                continue
            }
            set edges [list [wddl::data_edge $index] $level $next]
            set level $next
        }
        foreach {time from to} $edges {
            lappend points [format %.4fp [expr {$time + $offset}]] $from \
                [format %.4fp [expr {$time + $offset + $ramp}]] $to
        }
    }
    return "V[wddl::node $cell $input] [wddl::node $cell $input] 0 pwl([join $points])"
}

proc wddl::instance {name subckt ports connections} {
    set nodes {}
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $connections $key]} {
            error "$subckt port $port has no connection in the bench"
        }
        lappend nodes [dict get $connections $key]
    }
    return "$name [join $nodes] $subckt"
}

proc wddl::cell_lines {cell walk ports kit_ports vdd} {
    variable pairs
    variable load
    set supply [wddl::node $cell vdd]
    set kit_supply [wddl::node $cell kit_vdd]
    set lines [list "* $cell" "V$supply $supply 0 $vdd" "V$kit_supply $kit_supply 0 $vdd"]

    set connections [dict create VGND 0 VNB 0 VPB $supply VPWR $supply]
    foreach name [concat [dict get $walk inputs] {*}[dict get $walk rails]] {
        dict set connections [string toupper $name] [wddl::node $cell $name]
    }
    lappend lines [wddl::instance X$cell $cell $ports $connections]
    foreach name [dict get $walk inputs] {
        lappend lines [wddl::source_line $cell $walk $name $vdd]
    }

    foreach rails [dict get $walk rails] {
        lassign $rails true false
        foreach rail $rails {
            lappend lines "C[wddl::node $cell $rail] [wddl::node $cell $rail] 0 ${load}f"
            lassign [dict get $pairs $cell $rail] kit map output
            set connections [dict create VGND 0 VNB 0 VPB $kit_supply VPWR $kit_supply \
                [string toupper $output] [wddl::node $cell kit_$rail]]
            foreach {pin input} $map {
                dict set connections [string toupper $pin] [wddl::node $cell $input]
            }
            lappend lines [wddl::instance Xkit_[wddl::node $cell $rail] $kit [dict get $kit_ports $kit] $connections] \
                "C[wddl::node $cell kit_$rail] [wddl::node $cell kit_$rail] 0 ${load}f"
        }
        lappend lines "B[wddl::node $cell both_$true] [wddl::node $cell both_$true] 0\
            V=min(v([wddl::node $cell $true]),v([wddl::node $cell $false]))"
    }
    return $lines
}

# Measures of one value: each output rail at the end of evaluation and of
# precharge, the highest that the lower rail of each pair reaches in evaluation,
# when the expected rails and the kit outputs pass half the supply, and the
# supply charge of our cell and of the kit pair over the cycle.
proc wddl::measure_lines {cell walk bits raised index vdd} {
    lassign [wddl::phases $index] evaluation precharge end
    set half [expr {$vdd / 2.0}]
    set tag [wddl::node $cell $bits]
    set lines {}
    foreach rails [dict get $walk rails] {
        foreach rail $rails {
            set node [wddl::node $cell $rail]
            set kit [wddl::node $cell kit_$rail]
            lappend lines ".meas tran e_${tag}_$rail find v($node) at=${precharge}p" \
                ".meas tran p_${tag}_$rail find v($node) at=${end}p" \
                ".meas tran ke_${tag}_$rail find v($kit) at=${precharge}p" \
                ".meas tran kp_${tag}_$rail find v($kit) at=${end}p"
            if {$rail in $raised} {
                lappend lines ".meas tran r_${tag}_$rail when v($node)=$half rise=1 td=${evaluation}p" \
                    ".meas tran f_${tag}_$rail when v($node)=$half fall=1 td=${precharge}p" \
                    ".meas tran kr_${tag}_$rail when v($kit)=$half rise=1 td=${evaluation}p" \
                    ".meas tran kf_${tag}_$rail when v($kit)=$half fall=1 td=${precharge}p"
            }
        }
        lappend lines ".meas tran b_${tag}_[lindex $rails 0] max v([wddl::node $cell both_[lindex $rails 0]])\
            from=${evaluation}p to=${precharge}p"
    }
    lappend lines ".meas tran q_$tag integ i(V[wddl::node $cell vdd]) from=${evaluation}p to=${end}p" \
        ".meas tran kq_$tag integ i(V[wddl::node $cell kit_vdd]) from=${evaluation}p to=${end}p"
    return [lmap line $lines {string tolower $line}]
}

proc wddl::deck {header netlist kit_netlists cells walks ports kit_ports vdd} {
    variable step
    variable phase
    set lines [list "* Dual-rail bench: [join $cells]" ".include $header" ".include $netlist"]
    foreach path $kit_netlists {
        lappend lines ".include $path"
    }
    set stop 0
    set measures {}
    foreach cell $cells {
        set walk [dict get $walks $cell]
        lappend lines "" {*}[wddl::cell_lines $cell $walk [dict get $ports $cell] $kit_ports $vdd]
        set index 0
        foreach value [dict get $walk values] {
            lassign $value bits raised
            lappend measures {*}[wddl::measure_lines $cell $walk $bits $raised $index $vdd]
            incr index
        }
        set stop [expr {max($stop, [lindex [wddl::phases [expr {$index - 1}]] 2])}]
    }
    lappend lines "" ".tran ${step}p ${stop}p 0 ${step}p" {*}$measures ".end"
    return [join $lines \n]\n
}

# Results
# Every measure must be printed once, as a finite number. Only a crossing may
# fail, and then ngspice says so; a rail that never crossed gives no delay.

proc wddl::results {text} {
    set values [dict create]
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(\S+)\s+when\(WHEN\) : out of interval$} $line - name]} {
            lappend failed $name
            continue
        }
        if {[regexp {^\s*\.meas tran (\S+) when .* failed!$} $line - name]} {
            continue
        }
        if {[regexp -nocase {\m(error|fatal|abort|failed)\M} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line - name value]} {
            if {[dict exists $values $name] || $name in $failed} {
                error "measure $name is printed twice"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "measure $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    foreach name $failed {
        if {[dict exists $values $name]} {
            error "measure $name is printed twice"
        }
        if {![regexp {^k?[rf]_} $name]} {
            error "measure $name failed"
        }
        dict set values $name failed
    }
    return $values
}

proc wddl::value {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "no measure $name"
    }
    return [dict get $values $name]
}

# Errors of one value: at the end of precharge any rail above the low share;
# at the end of evaluation an expected rail not above the high share or another
# not below the low share, or both rails of a pair above half at some time.
# Prefix k gives the kit pair's levels, which have no both-rails measure.
proc wddl::value_errors {cell walk bits raised values vdd {prefix ""}} {
    variable low
    variable high
    variable both
    set tag [wddl::node $cell $bits]
    set precharge 0
    set evaluation 0
    foreach rails [dict get $walk rails] {
        foreach rail $rails {
            set level [wddl::value $values ${prefix}e_${tag}_$rail]
            if {$rail in $raised ? !($level > $high * $vdd) : !($level < $low * $vdd)} {
                set evaluation 1
            }
            if {!([wddl::value $values ${prefix}p_${tag}_$rail] < $low * $vdd)} {
                set precharge 1
            }
        }
        if {$prefix eq "" && !([wddl::value $values b_${tag}_[lindex $rails 0]] < $both * $vdd)} {
            set evaluation 1
        }
    }
    return [list $precharge $evaluation]
}

# Rise in evaluation and fall in precharge of each expected rail, from the last
# input edge, in ps; prefix k for the kit pair. With a precharge input the fall
# must come before the data inputs change, which would otherwise move it.
proc wddl::value_delays {cell walk bits raised index values prefix} {
    lassign [wddl::phases $index] evaluation precharge end
    set edge [wddl::last_edge $walk]
    set tag [wddl::node $cell $bits]
    set fall_stop $end
    set within "in its phase"
    if {[dict get $walk precharge] ne ""} {
        set fall_stop [wddl::data_edge [expr {$index + 1}]]
        set within "before the data inputs change"
    }
    set delays {}
    foreach rail [concat {*}[dict get $walk rails]] {
        if {$rail ni $raised} {
            continue
        }
        foreach {edge_name start stop bound} [list r $evaluation $precharge "in its phase" \
                f $precharge $fall_stop $within] {
            set crossing [wddl::value $values ${prefix}${edge_name}_${tag}_$rail]
            if {$crossing eq "failed" || $crossing * 1e12 >= $stop} {
                error "[expr {$prefix eq "k" ? "kit pair of " : ""}]$cell rail $rail at value $bits\
                    does not pass half the supply $bound"
            }
            lappend delays [expr {$crossing * 1e12 - $start - $edge}]
        }
    }
    return $delays
}

proc wddl::worst {numbers} {
    if {![llength $numbers]} {
        error "no numbers to take the worst of"
    }
    return [tcl::mathfunc::max {*}$numbers]
}

# Normalised energy deviation and standard deviation, in percent
proc wddl::spread {energies} {
    if {[llength $energies] < 2} {
        error "a spread needs two energies or more"
    }
    set most [tcl::mathfunc::max {*}$energies]
    set least [tcl::mathfunc::min {*}$energies]
    if {$least <= 0} {
        error "an energy per cycle is not positive: $least"
    }
    set mean [expr {[tcl::mathop::+ {*}$energies] / double([llength $energies])}]
    set square 0.0
    foreach energy $energies {
        set square [expr {$square + ($energy - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / [llength $energies])}]
    return [list [expr {100.0 * ($most - $least) / $most}] [expr {100.0 * $sigma / $mean}]]
}

# Rail capacitance
# The sum of the extracted capacitors on a net, in fF

proc wddl::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)$} $word - number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "'$word' is not a capacitance"
}

proc wddl::net_capacitance {path cell net} {
    set inside 0
    set total 0.0
    set found 0
    foreach line [split [fileutil::cat $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$card eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $card]} {
            continue
        }
        if {[llength $words] != 4} {
            error "$path: capacitor line '$line' is not 'name node node value'"
        }
        lassign $words - first second value
        if {[string equal -nocase $first $net] || [string equal -nocase $second $net]} {
            set total [expr {$total + [wddl::number $value]}]
        }
    }
    if {$found != 1} {
        error "$path holds [expr {$found ? "$found subcircuits" : "no subcircuit"}] $cell"
    }
    return [expr {$total * 1e15}]
}

proc wddl::imbalance {true false} {
    set larger [expr {max($true, $false)}]
    if {$larger <= 0} {
        error "both rails have no capacitance"
    }
    return [expr {100.0 * abs($true - $false) / $larger}]
}

# Figures
# Returns the printed lines of every cell, then the list of unbalanced cells.

proc wddl::figures {cells walks values netlist vdd} {
    variable balance
    set lines {}
    set unbalanced {}
    foreach cell $cells {
        set walk [dict get $walks $cell]
        set errors {0 0}
        set delays {}
        set kit_delays {}
        set energies {}
        set kit_energies {}
        set energy_lines {}
        set index 0
        foreach value [dict get $walk values] {
            lassign $value bits raised
            set found [wddl::value_errors $cell $walk $bits $raised $values $vdd]
            set errors [lmap count $errors error $found {expr {$count + $error}}]
            if {[wddl::value_errors $cell $walk $bits $raised $values $vdd k] ne {0 0}} {
                error "the kit pair of $cell does not settle in the phases of value $bits"
            }
            if {$found eq {0 0}} {
                lappend delays {*}[wddl::value_delays $cell $walk $bits $raised $index $values ""]
            }
            lappend kit_delays {*}[wddl::value_delays $cell $walk $bits $raised $index $values k]
            set tag [wddl::node $cell $bits]
            set energy [expr {-[wddl::value $values q_$tag] * $vdd * 1e15}]
            set kit_energy [expr {-[wddl::value $values kq_$tag] * $vdd * 1e15}]
            lappend energies $energy
            lappend kit_energies $kit_energy
            lappend energy_lines [format "energy_%s_%s = %.3f" $cell $bits $energy] \
                [format "energy_kit_%s_%s = %.3f" $cell $bits $kit_energy]
            incr index
        }
        lassign $errors precharge evaluation
        lappend lines "precharge_errors_$cell = $precharge" "eval_errors_$cell = $evaluation"

        set kit_worst [wddl::worst $kit_delays]
        lappend lines [format "delay_kit_%s = %.2f" $cell $kit_worst]
        if {[llength $delays]} {
            set worst [wddl::worst $delays]
            lappend lines [format "delay_%s = %.2f" $cell $worst] \
                [format "delay_ratio_%s = %.4f" $cell [expr {$worst / $kit_worst}]]
        }

        if {[llength [dict get $walk rails]] != 1} {
            error "$cell has [llength [dict get $walk rails]] output pairs, and the bench takes one"
        }
        lassign [lindex [dict get $walk rails] 0] true false
        set cap_true [wddl::net_capacitance $netlist $cell $true]
        set cap_false [wddl::net_capacitance $netlist $cell $false]
        set imbalance [wddl::imbalance $cap_true $cap_false]
        lappend lines [format "cap_true_%s = %.4f" $cell $cap_true] \
            [format "cap_false_%s = %.4f" $cell $cap_false] \
            [format "rail_imbalance_%s = %.3f" $cell $imbalance]
        if {$imbalance > $balance} {
            lappend unbalanced [format "%s (%.2f%%)" $cell $imbalance]
        }

        lassign [wddl::spread $energies] deviation sigma
        lassign [wddl::spread $kit_energies] kit_deviation kit_sigma
        lappend lines {*}$energy_lines \
            [format "ned_%s = %.3f" $cell $deviation] [format "nsd_%s = %.3f" $cell $sigma] \
            [format "ned_kit_%s = %.3f" $cell $kit_deviation] [format "nsd_kit_%s = %.3f" $cell $kit_sigma]
    }
    lappend lines "unbalanced cells, rail imbalance above ${balance}%:\
        [expr {[llength $unbalanced] ? [join $unbalanced {, }] : "none"}]"
    return $lines
}

# Run

proc wddl::run {directory header netlist vdd tables kit} {
    variable pairs
    set cells {}
    set ports [dict create]
    set walks [dict create]
    set kit_ports [dict create]
    set kit_netlists {}
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[string equal -nocase [lindex $line 0] .subckt]} {
            lappend cells [lindex $line 1]
        }
    }
    if {![llength $cells]} {
        error "no cells in $netlist"
    }
    foreach cell $cells {
        if {![dict exists $pairs $cell]} {
            error "$cell has no kit pair in the bench"
        }
        dict set ports $cell [wddl::ports $netlist $cell]
        set table [truth::read_table [file join $tables $cell.truth]]
        if {![dict get $table dual]} {
            error "the truth table of $cell is not a dual-rail table"
        }
        dict set walks $cell [wddl::walk $table]
        dict for {rail kit_rail} [dict get $pairs $cell] {
            set kit_cell [lindex $kit_rail 0]
            if {[dict exists $kit_ports $kit_cell]} {
                continue
            }
            set path [file join $kit $kit_cell.spice]
            if {![file isfile $path]} {
                error "no kit netlist $path (make kit extracts it)"
            }
            dict set kit_ports $kit_cell [wddl::ports $path $kit_cell]
            lappend kit_netlists [file normalize $path]
        }
    }
    set text [command::ngspice $directory wddl \
        [wddl::deck $header $netlist $kit_netlists $cells $walks $ports $kit_ports $vdd]]
    return [wddl::figures $cells $walks [wddl::results $text] $netlist $vdd]
}

# Command line

proc wddl::main {arguments} {
    variable root
    variable tables
    variable kit
    set settings [command::settings benches/wddl/wddl.tcl $arguments \
        {-tables -kit -step -phase -slew -load} {step phase slew load} \
        [dict create tables [file join $root $tables] kit [file join $root $kit]]]
    foreach name {step phase slew load} {
        if {[dict exists $settings $name]} {
            set wddl::$name [dict get $settings $name]
        }
    }
    foreach line [wddl::run [dict get $settings directory] [file normalize [dict get $settings header]] \
            [file normalize [dict get $settings netlist]] [dict get $settings vdd] \
            [dict get $settings tables] [dict get $settings kit]] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wddl::main $argv} message]} {
        puts stderr "wddl: $message"
        exit 1
    }
}
