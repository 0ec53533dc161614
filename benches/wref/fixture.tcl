# Inverter fixture shared by the reference-width sweep and its check

package require fileutil

namespace eval wref {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable ports {A VGND VNB VPB VPWR Y}

    # Corner tt_025C_1v80
    variable section tt
    variable temperature 25
    variable vdd 1.8

    # The input is a straight ramp of 50 ps (0 to 100%), rising at 100 ps and
    # falling at 600 ps. The driving inverter shapes the edge that the device
    # under test sees, so the ramp itself matters little.
    variable ramp 50e-12
    variable rise_at 100e-12
    variable fall_at 600e-12
    variable stop 1.1e-9
    variable step 1e-12
}

proc wref::write_text {path text} {
    file mkdir [file dirname $path]
    fileutil::writeFile -translation lf $path $text
}

proc wref::model_library {} {
    variable section
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "no model library at $path"
    }
    return ".lib $path $section"
}

# Subcircuit parsing
# Continuation lines are joined first, so a port list may run over several lines.

proc wref::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Returns {ports body}, where body holds the device and parasitic lines. Anything
# outside the subcircuit other than comments and .end is refused, because a stray
# .option or .include would change the whole deck.
proc wref::read_subckt {text name source} {
    variable ports
    set found 0
    set inside 0
    set body {}
    set number 0
    foreach line [wref::logical_lines $text] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$inside} {
            if {$keyword eq ".ends"} {
                set inside 0
            } elseif {$keyword eq ".subckt"} {
                error "$source: line $number: nested .subckt inside $name"
            } else {
                lappend body $line
            }
            continue
        }
        if {$keyword eq "" || [string index $keyword 0] eq "*" || $keyword eq ".end"} {
            continue
        }
        if {$keyword eq ".subckt" && [lindex $words 1] eq $name && !$found} {
            set found 1
            set inside 1
            set found_ports [lrange $words 2 end]
            continue
        }
        error "$source: line $number is not part of subcircuit $name: $line"
    }
    if {!$found} {
        error "$source: no .subckt $name"
    }
    if {$inside} {
        error "$source: .subckt $name has no .ends"
    }
    if {[lsort $found_ports] ne [lsort $ports]} {
        error "$source: $name has ports {$found_ports}, expected the set {$ports}"
    }
    return [list $found_ports $body]
}

proc wref::subckt_text {name ports body} {
    return [join [list ".subckt $name $ports" {*}$body ".ends $name"] \n]\n
}

# Total drawn width of each device type in a subcircuit body, in um
proc wref::widths {body} {
    set widths [dict create n 0.0 p 0.0]
    foreach line $body {
        if {![regexp {\msky130_fd_pr__([np])fet_01v8\S*} $line - type]} {
            continue
        }
        if {![regexp {\mw=([0-9.eE+-]+)(\S*)} $line - value unit] || $unit ne ""
                || ![string is double -strict $value]} {
            error "device without a plain width in um: $line"
        }
        dict set widths $type [expr {[dict get $widths $type] + $value}]
    }
    return $widths
}

# Schematic inverter
# Returns {ports body} of inv_1 as wolay/schematic.tcl writes it.

proc wref::schematic_inverter {directory arguments} {
    variable root
    set directory [file normalize $directory]
    set command [list [info nameofexecutable] wolay/schematic.tcl {*}$arguments -out $directory cells/inv_1.tcl]
    set here [pwd]
    cd $root
    try {
        exec {*}$command 2>@1
    } on error message {
        error "schematic.tcl failed: $message"
    } finally {
        cd $here
    }
    set path [file join $directory inv_1.spice]
    return [wref::read_subckt [fileutil::cat $path] inv_1 $path]
}

# Deck pieces

proc wref::instance {instance subckt ports connections} {
    set nodes [lmap port $ports {dict get $connections $port}]
    return "$instance [join $nodes] $subckt"
}

proc wref::sources {} {
    variable vdd
    variable ramp
    variable rise_at
    variable fall_at
    set points [list 0 0 $rise_at 0 [expr {$rise_at + $ramp}] $vdd \
        $fall_at $vdd [expr {$fall_at + $ramp}] 0]
    return [list "VPWR vpwr 0 $vdd" "VIN in 0 PWL([join $points])"]
}

# One driver, the device under test and four loads. The output's rising delay
# is taken from the falling input of the device under test, and the reverse.
proc wref::chain {tag dut dut_ports reference reference_ports} {
    variable vdd
    set half [expr {$vdd / 2.0}]
    set rails {VGND 0 VNB 0 VPB vpwr VPWR vpwr}
    set lines [list [wref::instance Xdrv_$tag $reference $reference_ports \
        [dict merge $rails [dict create A in Y a_$tag]]]]
    lappend lines [wref::instance Xdut_$tag $dut $dut_ports \
        [dict merge $rails [dict create A a_$tag Y y_$tag]]]
    foreach index {1 2 3 4} {
        lappend lines [wref::instance Xload${index}_$tag $reference $reference_ports \
            [dict merge $rails [dict create A y_$tag Y z${index}_$tag]]]
    }
    lappend lines ".meas tran rise_$tag trig v(a_$tag) val=$half fall=1 targ v(y_$tag) val=$half rise=1"
    lappend lines ".meas tran fall_$tag trig v(a_$tag) val=$half rise=1 targ v(y_$tag) val=$half fall=1"
    return $lines
}

proc wref::deck {title subckts chains} {
    variable temperature
    variable step
    variable stop
    set lines [list "* $title" [wref::model_library] ".temp $temperature" ""]
    lappend lines {*}$subckts {*}[wref::sources] "" {*}$chains ""
    lappend lines ".tran $step $stop" ".end"
    return [join $lines \n]\n
}

# ngspice run
# One batch process, single-threaded, in its own folder. Returns the log text.

proc wref::run {directory deck} {
    file mkdir $directory
    wref::write_text [file join $directory deck.spice] $deck
    wref::write_text [file join $directory .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set log [file join $directory ngspice.log]
    set here [pwd]
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    cd $directory
    try {
        exec ngspice -b deck.spice >& ngspice.log
    } trap CHILDSTATUS {- options} {
        error "ngspice exited with status [lindex [dict get $options -errorcode] 2], see $log"
    } on error message {
        error "ngspice did not run: $message"
    } finally {
        cd $here
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }
    set text [fileutil::cat $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported an error, see $log: [string trim $line]"
        }
    }
    return $text
}

# Every name must appear exactly once with one positive value in seconds
proc wref::measures {text names} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line - name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "measurement $name is printed twice"
            }
            if {![string is double -strict $value] || $value <= 0 || $value >= 1e-6} {
                error "measurement $name is not a delay in seconds: $value"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measurement $name is missing from the ngspice output"
        }
    }
    return $values
}
