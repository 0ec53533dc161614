# Characteriser: the deck, its windows and the commands of each grid point

namespace eval char {
    # Index grid: 20-80% input slews in ns and drive-1 loads in pF
    variable slews {0.01 0.023 0.0531 0.1223 0.2821 0.6507 1.5}
    variable loads {0.0005 0.0013 0.0035 0.0094 0.0254 0.0686 0.185}

    # Window of one edge: the ramp, then a settling time that grows with the
    # load. At ss_100C_1v60 the slowest arc (aoi31_1's B1) came within 2% of
    # its rail 0.41 ns after a fast edge into the least load and 4.3 ns into
    # the largest. The window gives about twice that at large loads, so the
    # supply current has died away before the next edge's quiet interval.
    variable settle_base 0.5e-9
    variable settle_per_farad 45e3

    # Largest time step: a tenth of the fastest output edge at the grid point.
    # A measured edge is the rail-to-rail time of a straight edge with the
    # measured 20%-80% transition, as for the input ramp. The edge measured at
    # the next faster slew and the same load, times the margin, sets the step.
    # The margin covers an edge that is faster at the slower slew, and it was
    # set against a run at a tenth of the step: at 0.9 three WDDL transitions at
    # ss_100C_1v60, 1.5 ns and 25.4 fF came out 1.02% off. The first row has no
    # such edge and takes the model of char::fastest_edge as it is.
    variable edge_base 10e-12
    variable edge_per_farad 5e3
    variable edge_ramp_share 0.07
    variable steps_per_edge 10
    variable step_margin 0.75

    # A first stage that reads the input follows its ramp, so its output can
    # switch within one step at the slow ramps into large loads. ngspice places a
    # time point at every corner of a PWL source and shortens the steps after
    # it, so a source of its own puts corners at these shares of every input ramp.
    variable ramp_corners {0.25 0.5 0.75}

    # The quiet interval before each edge, as a share of the window
    variable quiet_share 0.02

    # Settled: within this share of VDD from the expected rail
    variable settle_limit 0.02

    # Reruns of one grid point, each with twice the window
    variable reruns 3
}

# Output edges
# The fastest output edge of one arc at a slew and its own load in pF, in s. An
# output stage that reads the related input follows its ramp, so at slow ramps
# its edge is a share of the ramp. An output stage driven by an internal net
# switches at its own speed whatever the ramp: buf_2 and the WDDL cells give
# 40 to 50 ps edges at 1.5 ns, so the ramp never widens their step.

proc char::output_edge {slew load follows} {
    variable edge_base
    variable edge_per_farad
    variable edge_ramp_share
    set edge [expr {$edge_base + $edge_per_farad * $load * 1e-12}]
    if {$follows} {
        set edge [expr {max($edge, $edge_ramp_share * [format %.6g [char::ramp $slew]])}]
    }
    return $edge
}

# An arc's output follows its input ramp where the output's own stage reads the
# related input and no internal net that the related input switches
proc char::follows_ramp {arc} {
    set cell [dict get $arc cell_data]
    set related [dict get $arc related]
    set switched [list $related]
    foreach stage [dict get $cell stages] {
        set literals [wolay::literals [dict get $stage tree]]
        if {[dict get $stage output] eq [dict get $arc output]} {
            foreach literal $literals {
                if {$literal ne $related && $literal in $switched} {
                    return 0
                }
            }
            return [expr {$related in $literals}]
        }
        foreach literal $literals {
            if {$literal in $switched} {
                lappend switched [dict get $stage output]
                break
            }
        }
    }
    error "cell [dict get $cell name] has no stage driving [dict get $arc output]"
}

# The least output edge over every arc of the session, loads in pF in arc order
# (the model, for the first row)
proc char::fastest_edge {arcs slew loads} {
    if {![llength $arcs] || [llength $arcs] != [llength $loads]} {
        error "[llength $arcs] arcs for [llength $loads] loads"
    }
    set edges [lmap arc $arcs load $loads {char::output_edge $slew $load [char::follows_ramp $arc]}]
    return [tcl::mathfunc::min {*}$edges]
}

# Measured edges
# The fastest output edge of a grid point in s, the least rising or falling
# transition of any arc there over 0.6. The least is taken over every side
# state, so it can be faster than any entry of the Liberty tables. figures:
# arc index to the arc's figures at the point, transitions in ns.

proc char::measured_edge {figures} {
    set least ""
    dict for {index arc} $figures {
        foreach edge {rise fall} {
            if {![dict exists $arc $edge transition]} {
                error "arc $index has no $edge transition"
            }
            set value [dict get $arc $edge transition]
            if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                error "arc $index: $edge transition '$value' is not a positive number"
            }
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    if {$least eq ""} {
        error "no arc to take an edge from"
    }
    return [expr {$least * 1e-9 / 0.6}]
}

# An edge of at least steps_per_edge steps; the tolerance covers the six digits
# of the step
proc char::step_holds {step edge} {
    variable steps_per_edge
    return [expr {$edge >= $steps_per_edge * $step * (1 - 1e-6)}]
}

# Windows
# A grid point runs two transients, one for each input edge, each from its own
# operating point. The input holds its level before the edge in the operating
# point and switches at start, its ramp lasting ramp. Each edge's window is
# width long, and the transient stops at stop, one window after start. Times
# are in s, from the slew, the fastest output edge in s and the largest load
# in pF.

proc char::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

proc char::window {slew edge most {scale 1}} {
    variable settle_base
    variable settle_per_farad
    variable steps_per_edge
    variable quiet_share
    set ramp [format %.6g [char::ramp $slew]]
    set width [expr {$scale * [format %.6g [expr {$ramp + $settle_base + $settle_per_farad * $most * 1e-12}]]}]
    set quiet [format %.6g [expr {$quiet_share * $width}]]
    set start $quiet
    set stop [expr {$start + $width}]
    return [dict create ramp $ramp width $width quiet $quiet start $start stop $stop \
        step [format %.6g [expr {$edge / $steps_per_edge}]]]
}

proc char::number {value} {
    return [format %.6g $value]
}

# Times carry more digits, so that a window starts on the time point that
# ngspice places at the source corner.
proc char::time {value} {
    return [format %.12g $value]
}

# Input pulse of one transient: the level before the edge, a ramp at start to
# the other level, held past the stop. A shift in s moves the edge later.
proc char::pulse {vdd window edge {shift 0}} {
    dict with window {}
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] before after
    return [list $before $after [char::time [expr {$start + $shift}]] [char::time $ramp] [char::time $ramp] \
        [char::time [expr {2 * $stop}]] [char::time [expr {8 * $stop}]]]
}

# Corners of the pacing source: the ramp_corners shares of every input ramp,
# the level alternating between 0 and 1 V, and a last corner past the stop
proc char::pace {arcs window} {
    variable ramp_corners
    dict with window {}
    set times {}
    foreach arc $arcs {
        set start [dict get [char::schedule $arc $window] start]
        foreach share $ramp_corners {
            lappend times [char::time [expr {$start + $share * $ramp}]]
        }
    }
    set corners {}
    set level 0
    foreach time [lsort -real -unique $times] {
        lappend corners $time $level
        set level [expr {1 - $level}]
    }
    return [concat $corners [char::time [expr {4 * $stop}]] $level]
}

# Time of a level check, given in windows after the first edge
proc char::check_time {window place} {
    return [expr {[dict get $window start] + $place * [dict get $window width]}]
}

# An arc's own edge and the length of its span, in s
proc char::schedule {arc window} {
    set width [dict get $window width]
    set shift [expr {[dict get $arc offset] * $width}]
    return [dict create shift $shift start [expr {[dict get $window start] + $shift}] \
        span [expr {[dict get $arc span] * $width}]]
}

# Names
# Arcs and leakage vectors are numbered from 1 in the order given, so names stay
# short and never clash between cells.

proc char::node {kind index {port ""}} {
    if {$port eq ""} {
        return ${kind}_$index
    }
    return ${kind}_${index}_[string tolower $port]
}

proc char::output_nodes {cell kind index} {
    set outputs {}
    foreach output [dict get $cell outputs] {
        dict set outputs $output [char::node $kind $index $output]
    }
    return $outputs
}

# Nodes of one instance, in the cell's port order. Inputs at 1 are tied to the
# common supply vpwr, which no measurement reads.
proc char::connect {cell supply values outputs} {
    set nodes {}
    foreach port [dict get $cell ports] {
        if {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {$port in {VPB VPWR}} {
            lappend nodes $supply
        } elseif {[dict exists $outputs $port]} {
            lappend nodes [dict get $outputs $port]
        } elseif {[dict exists $values $port]} {
            set value [dict get $values $port]
            lappend nodes [expr {$value eq "0" ? "0" : ($value eq "1" ? "vpwr" : $value)}]
        } else {
            error "cell [dict get $cell name]: port $port is not connected"
        }
    }
    return [join $nodes]
}

# Charge meters
# The charge through a source, integrated by ngspice itself: a CCCS copies the
# source's current into 1 pF, so the node's voltage is the charge in pC drawn
# from the source. We do not integrate the printed current (meas integ)
# because ngspice's trapezoidal rule rings on the settled output nodes, by
# microamperes from one time point to the next, and takes a first-order step
# after each source corner. An integral that starts or ends at such a step
# picks up half the ringing current times the step, far more than the
# nanoamperes of leakage that the quiet interval should show. The meter's
# capacitor takes the same steps as the cell's own charges and stays exact.
# The transient's operating point holds the meter at 0 (.ic), and the 10 GOhm
# resistor gives it a DC path for the leakage operating point. The resistor
# takes less than 1e-4 of any charge within the longest window.

proc char::integrator {kind index} {
    set node q${kind}_$index
    return [list "F${kind}_$index $node 0 v${kind}_$index 1" "C${kind}_$index $node 0 1p" "R${kind}_$index $node 0 10G" \
        ".ic v($node)=0"]
}

# Deck
# plan: from char::plan. A cell that has arcs is held for its leakage by its
# first instance, whose inputs that no arc switches sit on sources of their
# own. A cell without arcs gets an instance for each leakage vector.

proc char::deck {title corner options plan vdd} {
    set lines [char::deck_head $title $corner $options [dict get $plan netlists] $vdd]
    lappend lines "Vpace pace 0 PWL(0 0 1 0)" "Rpace pace 0 1k"

    set index 0
    set designated {}
    foreach leak [dict get $plan leaks] {
        incr index
        if {[dict get $leak instance] ne ""} {
            dict set designated [dict get $leak instance] 1
            continue
        }
        set cell [dict get $leak cell_data]
        set name [dict get $cell name]
        set vector [dict get $leak vector]
        set outputs [char::output_nodes $cell leak $index]
        lappend lines "" "* leakage $index: $name [char::when [dict get $cell inputs] $vector]" \
            "Vleak_$index [char::node leak $index] 0 {vdd}" \
            "Xleak_$index [char::connect $cell [char::node leak $index] $vector $outputs] $name"
    }

    set arcs [dict get $plan arcs]
    set instance 0
    foreach entry [dict get $plan instances] {
        incr instance
        set cell [dict get $entry cell_data]
        set name [dict get $cell name]
        set outputs [char::output_nodes $cell arc $instance]
        set values [dict get $entry values]
        set sides {}
        if {[dict exists $designated $instance]} {
            dict for {pin value} [dict get $entry values] {
                dict set values $pin [char::node side $instance $pin]
                lappend sides "Vside_${instance}_[string tolower $pin] [char::node side $instance $pin] 0 DC [expr {$value ? $vdd : 0}]"
            }
        }
        set titles {}
        set sources {}
        set loads {}
        set meters {}
        foreach index [dict get $entry arcs] {
            set arc [lindex $arcs [expr {$index - 1}]]
            set related [dict get $arc related]
            dict set values $related [char::node in $index]
            lappend titles "arc $index: $name [dict get $arc output] from $related\
                [char::when [dict keys [dict get $arc state]] [dict get $arc state]]"
            lappend sources "Vin_$index [char::node in $index] 0 PULSE(0 {vdd} 1n 10p 10p 1n 10n)"
            lappend loads "Cload_$index [char::node arc $instance [dict get $arc output]] 0 1f"
            lappend meters {*}[char::integrator in $index]
        }
        lappend lines "" {*}[lmap title $titles {string cat "* " $title}] {*}$sides \
            "Vsup_$instance [char::node sup $instance] 0 {vdd}" {*}$sources \
            "Xarc_$instance [char::connect $cell [char::node sup $instance] $values $outputs] $name" \
            {*}$loads {*}[char::integrator sup $instance] {*}$meters
    }
    lappend lines "" ".end"
    return [join $lines \n]\n
}

# Title, models, corner, options, netlists and the common supply
proc char::deck_head {title corner options netlists vdd} {
    set lines [list "* $title" \
        ".lib [char::model_library] [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd"]
    if {$options ne ""} {
        lappend lines ".options $options"
    }
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines "" "Vpwr vpwr 0 {vdd}"
    return $lines
}

proc char::model_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "no model library at $path"
    }
    return $path
}

# Leakage
# One operating point for each vector over every cell, each instance's supply
# current printed in A, drawn current positive, before the next operating point
# starts a new plot. A cell with arcs is held at each vector by its first
# instance: the related inputs of its arcs through their pulse sources, and
# every other input through its side source. That keeps the leakage states out
# of the transients, where idle instances would only cost time. Afterwards the
# side sources go back to their levels in the instance.

proc char::leakage_commands {leaks arcs instances vdd} {
    set byVector {}
    set restore {}
    set index 0
    foreach leak $leaks {
        incr index
        set instance [dict get $leak instance]
        if {$instance eq ""} {
            dict lappend byVector 0 [list $index "" {}]
            continue
        }
        set entry [lindex $instances [expr {$instance - 1}]]
        set switched {}
        foreach arc [dict get $entry arcs] {
            dict set switched [dict get [lindex $arcs [expr {$arc - 1}]] related] $arc
        }
        set number 0
        set settings {}
        dict for {pin bit} [dict get $leak vector] {
            set number [expr {2 * $number + $bit}]
            set level [expr {$bit ? $vdd : 0}]
            if {[dict exists $switched $pin]} {
                lappend settings "alter @vin_[dict get $switched $pin]\[pulse\] = \[ $level $level 1e-09 1e-11 1e-11 1e-09 1e-08 \]"
            } else {
                set source "vside_${instance}_[string tolower $pin]"
                lappend settings "alter $source dc = $level"
                dict set restore $source [expr {[dict get $entry values $pin] ? $vdd : 0}]
            }
        }
        dict lappend byVector $number [list $index "vsup_$instance" $settings]
    }

    set lines {}
    foreach number [lsort -integer [dict keys $byVector]] {
        foreach entry [dict get $byVector $number] {
            lappend lines {*}[lindex $entry 2]
        }
        lappend lines op
        foreach entry [dict get $byVector $number] {
            lassign $entry index source
            if {$source eq ""} {
                set source vleak_$index
            }
            lappend lines "let leak_$index = 0 - i($source)" "print leak_$index"
        }
    }
    dict for {source level} $restore {
        lappend lines "alter $source dc = $level"
    }
    return $lines
}

# Nodes that the grid point commands read, saved alone, because ngspice
# otherwise keeps every node of every instance for each transient
proc char::save_command {arcs instances} {
    set nodes {}
    set index 0
    foreach arc $arcs {
        incr index
        lappend nodes [char::node in $index] qin_$index
    }
    set instance 0
    foreach entry $instances {
        incr instance
        lappend nodes qsup_$instance {*}[dict values [char::output_nodes [dict get $entry cell_data] arc $instance]]
    }
    return "save [join [lmap node $nodes {string cat v( $node )}]]"
}

proc char::leakage_names {count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names leak_$index
    }
    return $names
}

# Grid point commands
# The commands of one transient, for the related inputs' edge given. Loads in
# pF for each arc. The charge meters are read by meas, whose figures carry six
# digits, and their differences are printed in full, because the meter of a
# leaking instance sits at up to a hundred volts. Each arc's figures are taken
# over its own edge and span. A lone arc's leakage is read over the quiet
# interval before its edge. An arc of a pair takes its leakage from the
# operating points instead.

proc char::point_commands {arcs instances slew loads window vdd edge} {
    set half [char::number [expr {$vdd / 2.0}]]
    set low [char::number [expr {0.2 * $vdd}]]
    set high [char::number [expr {0.8 * $vdd}]]
    set quiet [dict get $window quiet]
    set lines {}
    set index 0
    foreach arc $arcs load $loads {
        incr index
        set shift [dict get [char::schedule $arc $window] shift]
        lappend lines "alter @vin_$index\[pulse\] = \[ [char::pulse $vdd $window $edge $shift] \]" \
            "alter cload_$index = [char::number [expr {$load * 1e-12}]]"
    }
    lappend lines "alter @vpace\[pwl\] = \[ [char::pace $arcs $window] \]"
    lappend lines "tran [dict get $window step] [char::time [expr {[dict get $window stop] + $quiet}]] 0 [dict get $window step]"

    set instance 0
    foreach entry $instances {
        incr instance
        set members [dict get $entry arcs]
        foreach index $members {
            set arc [lindex $arcs [expr {$index - 1}]]
            set schedule [char::schedule $arc $window]
            dict with schedule {}
            set input [char::node in $index]
            set output [char::node arc $instance [dict get $arc output]]
            set tag ${index}_$edge
            set from [char::time $start]
            set direction [expr {[dict get $arc [expr {$edge eq "rise" ? "high" : "low"}]] ? "rise" : "fall"}]
            lassign [expr {$direction eq "rise" ? [list $low $high] : [list $high $low]}] first second
            lappend lines \
                "meas tran delay_$tag trig v($input) val=$half $edge=1 td=$from targ v($output) val=$half $direction=1 td=$from" \
                "meas tran slew_$tag trig v($output) val=$first $direction=1 td=$from targ v($output) val=$second $direction=1 td=$from"
            set end [expr {$start + $span}]
            set readings {}
            set charges {}
            if {[llength $members] == 1} {
                set readings [list sup 0 [expr {$start - $quiet}]]
                set charges {quiet sup 1 0}
            }
            lappend readings sup 1 $start sup 2 $end in 1 $start in 2 $end
            lappend charges drawn sup 2 1 input in {*}[expr {$edge eq "rise" ? {2 1} : {1 2}}]
            foreach {meter time at} $readings {
                set node q${meter}_[expr {$meter eq "sup" ? $instance : $index}]
                lappend lines "meas tran ${meter}_${tag}_$time find v($node) at=[char::time $at]"
            }
            foreach {kind meter later earlier} $charges {
                lappend lines "let ${kind}_$tag = ${meter}_${tag}_$later - ${meter}_${tag}_$earlier" "print ${kind}_$tag"
            }
        }
        foreach output [dict get $entry cell_data outputs] {
            set node [char::node arc $instance $output]
            foreach check [char::checks [llength $members]] {
                lassign $check label transient place
                if {$transient eq $edge} {
                    set at [char::check_time $window $place]
                    lappend lines "meas tran level_${instance}_${label}_[string tolower $output] find v($node) at=[char::time $at]"
                }
            }
        }
    }
    return $lines
}
