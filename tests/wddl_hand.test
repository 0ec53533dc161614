# Dual-rail bench against a capacitor-only simulation and a hand count of one cycle

source [file join [file dirname [file normalize [info script]]] support.tcl]

set work [fresh_directory wddl_hand]
set cell wddl_and2_2
set vdd 1.8

# Bench run
# One run of wddl_and2_2 at tt serves both tests. The first test to ask makes
# it, and a failed run fails every test that reads it.

proc wddl_hand_bench {} {
    global work cell vdd
    if {![info exists ::wddl_hand_run]} {
        set header [corner_header $work tt]
        set netlist [wddl_netlist $work $cell]
        set ::wddl_hand_run [list $netlist \
            {*}[run_script benches/wddl/wddl.tcl -header $header -netlist $netlist -vdd $vdd -directory $work/run]]
    }
    lassign $::wddl_hand_run netlist code output
    if {$code ne "0"} {
        error "the bench exited with $code: $output"
    }
    return [list $netlist [printed_figures $output]]
}

proc wddl_hand_figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the bench printed no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Extracted subcircuit
# Devices come back as {drain gate source model parameters}, capacitors as
# {name first second farads}. Any other card in the cell is refused.

proc wddl_hand_subcircuit {path name} {
    set devices {}
    set capacitors {}
    set inside 0
    set found 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            incr found $inside
            continue
        }
        if {$card eq ".ends"} {
            set inside 0
        }
        if {!$inside || $card eq "" || [string match {\**} $card]} {
            continue
        }
        switch -glob -- $card {
            x* - m* {
                set parameters {}
                foreach word [lrange $words 6 end] {
                    lassign [split $word =] key value
                    if {![string is double -strict $value]} {
                        error "$path: $word is not a plain number"
                    }
                    dict set parameters $key $value
                }
                lappend devices [list {*}[lrange $words 1 3] [lindex $words 5] $parameters]
            }
            c* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "$path: capacitor line '$line' is not 'name node node farads'"
                }
                lappend capacitors $words
            }
            default {
                error "$path: unexpected card in $name: $line"
            }
        }
    }
    if {$found != 1} {
        error "$path holds $found subcircuits $name"
    }
    return [list $devices $capacitors]
}

# Rail capacitance
# The cell's capacitors alone, every net on its own source at 0 V. Each rail in
# turn is ramped to 1 V, so the charge its source gives is its capacitance.

proc wddl_hand_rail_deck {capacitors rails} {
    set nets {}
    set lines [list "* Rail capacitance from the extracted capacitors alone"]
    foreach capacitor $capacitors {
        lassign $capacitor - first second
        lappend lines [join $capacitor]
        foreach net [list $first $second] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set measures {}
    foreach net $nets {
        set index [lsearch -exact $rails $net]
        if {$index < 0} {
            lappend lines "V$net $net 0 0"
            continue
        }
        set start [expr {200 * $index}]
        lappend lines "V$net $net 0 pwl(0 0 [expr {$start + 50}]p 0 [expr {$start + 150}]p 1)"
        lappend measures "meas tran q_$net integ i(V$net) from=${start}p to=[expr {$start + 200}]p" "print q_$net"
    }
    if {[llength $measures] != 2 * [llength $rails]} {
        error "a rail of $rails has no capacitor"
    }
    lappend lines ".control" "tran 1p [expr {200 * [llength $rails]}]p" {*}$measures ".endc" ".end"
    return [join $lines \n]\n
}

test wddl-hand-rail-capacitance "cap_true and cap_false of wddl_and2_2 agree with a capacitor-only simulation to 0.01%" -body {
    lassign [wddl_hand_bench] netlist figures
    lassign [wddl_hand_subcircuit $netlist $cell] - capacitors
    set run [ngspice_run $work/rails [wddl_hand_rail_deck $capacitors {Y_T Y_F}]]
    if {[dict get $run status] != 0 || [llength [dict get $run errors]]} {
        error "capacitor run failed: [dict get $run errors]"
    }

    # The bench prints four decimals, which is within 0.006% at 0.92 fF.
    set verdicts {}
    foreach {rail name} {Y_T cap_true Y_F cap_false} {
        set printed [wddl_hand_figure $figures ${name}_$cell]
        set simulated [expr {-[wddl_hand_figure [dict get $run figures] q_[string tolower $rail]] * 1e15}]
        if {abs($printed - $simulated) <= 1e-4 * $simulated} {
            lappend verdicts "$name agrees"
        } else {
            lappend verdicts [format "%s: bench %.4f fF, capacitors alone %.5f fF" $name $printed $simulated]
        }
    }
    return $verdicts
} -result {{cap_true agrees} {cap_false agrees}}

# Per-unit device values
# Read with showmod in ngspice from the sky130A combined models at tt, bins
# nlowvt_model.40 (nfet_01v8_lvt) and pshort_model.32 (pfet_01v8). A device
# outside the width and length range of its bin is refused, because the other
# bins hold other values. Units are fF/um2 for cj, fF/um for cjsw, cjswg and
# cgo (cgso and cgdo), V for pb, um for dwc and nm for toxe.

set models {
    sky130_fd_pr__nfet_01v8_lvt {
        width {0.42 1.0} length {0.15 0.18}
        cj 1.21 mj 0.42197 pb 0.7477
        cjsw 0.0323031 mjsw 0.001 pbsw 0.1
        cjswg 0.179529 mjswg 0.8 pbswg 0.79644
        dwc 0.026 toxe 4.148 cgo 0.239289
    }
    sky130_fd_pr__pfet_01v8 {
        width {1.0 3.0} length {0.15 0.18}
        cj 0.7408 mj 0.34629 pb 0.6587
        cjsw 0.0992614 mjsw 0.29781 pbsw 0.7418
        cjswg 0.240056 mjswg 0.9274 pbswg 1.4338
        dwc 0 toxe 4.23 cgo 0.0524893
    }
}

# Junction capacitance averaged over a reverse bias from 0 to the supply, as a
# share of its zero-bias value
proc wddl_hand_bias_share {grading potential} {
    global vdd
    return [expr {$potential / ($vdd * (1 - $grading)) * ((1 + $vdd / $potential) ** (1 - $grading) - 1)}]
}

# The gate edge is the junction width, W less 2 dwc (dwj is not set), and with
# permod 1 it is taken out of pd and ps.
proc wddl_hand_junction {model area perimeter width} {
    set edge [expr {$width - 2 * [dict get $model dwc]}]
    set total 0.0
    foreach {part size} [list {} $area sw [expr {$perimeter - $edge}] swg $edge] {
        set share [wddl_hand_bias_share [dict get $model mj$part] [dict get $model pb$part]]
        set total [expr {$total + $share * [dict get $model cj$part] * $size}]
    }
    return $total
}

# Oxide with epsrox 3.9, and the overlap on both sides
proc wddl_hand_gate {model width length} {
    set oxide [expr {3.9 * 8.854e-3 / ([dict get $model toxe] * 1e-3)}]
    return [expr {$width * $length * $oxide + 2 * $width * [dict get $model cgo]}]
}

# Capacitance that the supply charges once per cycle, in fF, for a dict of
# switching nodes and the bench's load on each. A capacitor between two
# switching nodes is counted once.
proc wddl_hand_cycle {netlist nodes} {
    global cell models
    lassign [wddl_hand_subcircuit $netlist $cell] transistors capacitors
    set total [tcl::mathop::+ {*}[dict values $nodes]]

    foreach capacitor $capacitors {
        lassign $capacitor - first second farads
        if {[dict exists $nodes $first] || [dict exists $nodes $second]} {
            set total [expr {$total + $farads * 1e15}]
        }
    }

    foreach transistor $transistors {
        lassign $transistor drain gate source type parameters
        if {![dict exists $models $type]} {
            error "no per-unit values for $type"
        }
        set model [dict get $models $type]
        set width [dict get $parameters w]
        set length [dict get $parameters l]
        lassign [dict get $model width] narrowest widest
        lassign [dict get $model length] shortest longest
        if {$width < $narrowest || $width >= $widest || $length < $shortest || $length >= $longest} {
            error "$type w=$width l=$length is outside the bin the values were read from"
        }
        foreach {terminal side} [list $drain d $source s] {
            if {[dict exists $nodes $terminal]} {
                set total [expr {$total + [wddl_hand_junction $model \
                    [dict get $parameters a$side] [dict get $parameters p$side] $width]}]
            }
        }
        if {[dict exists $nodes $gate]} {
            set total [expr {$total + [wddl_hand_gate $model $width $length]}]
        }
    }
    return $total
}

# One cycle's energy
# At value 11 the NAND node t falls and Y_T rises in evaluation, and both go
# back in precharge, so the supply charges Y_T (with the bench's 9.4 fF) and t
# once each. The series node t_n1 was charged at value 10 and only discharges
# now.
#
# The hand count comes to 89% of the bench figure. The rest is short-circuit
# current in the NAND and the inverter, and the extra charge of the couplings
# from t to the inputs and to Y_T, which swing the other way.

test wddl-hand-energy "energy_wddl_and2_2_11 is within 20% of a hand count of the nodes it charges" -body {
    lassign [wddl_hand_bench] netlist figures
    set bench [wddl_hand_figure $figures energy_${cell}_11]
    set hand [expr {$vdd ** 2 * [wddl_hand_cycle $netlist {Y_T 9.4 t 0}]}]
    if {abs($hand - $bench) <= 0.2 * $bench} {
        return agrees
    }
    format "bench %.2f fJ, hand %.2f fJ (%.0f%%)" $bench $hand [expr {100 * $hand / $bench}]
} -result agrees

unset -nocomplain ::wddl_hand_run
file delete -force $work

cleanupTests
