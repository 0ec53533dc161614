# Set-up shared by the unit tests

package require tcltest
namespace import -force ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
if {[temporaryDirectory] eq [workingDirectory]} {
    configure -tmpdir [file join $::root build tests]
}
cd $::root

source [file join $::root wolay network.tcl]
source [file join $::root wolay sizing.tcl]
source [file join $::root wolay schematic.tcl]

# Trees and networks as text
# Both paths print alike, so a test states one expected form for both.

proc show_layout_tree {tree} {
    if {[lindex $tree 0] eq "lit"} {
        return [lindex $tree 1]
    }
    return "[lindex $tree 0]([join [lmap child [lrange $tree 1 end] {show_layout_tree $child}] ,])"
}

proc show_schematic_tree {tree} {
    if {[llength $tree] == 1} {
        return $tree
    }
    set kind [dict get {* and + or} [lindex $tree 0]]
    return "$kind\([join [lmap child [lrange $tree 1 end] {show_schematic_tree $child}] ,])"
}

proc show_network {network} {
    if {[llength $network] == 1} {
        return $network
    }
    switch -- [lindex $network 0] {
        dev       { return [lindex $network 2] }
        series    { set mark S }
        parallel  { set mark P }
    }
    return "$mark\([join [lmap child [lrange $network 1 end] {show_network $child}] ,])"
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Widths per literal occurrence
# Each result is a list of {gate nmos pmos}, in literal order.

proc layout_widths {expression {drive 1} {wref_n 0.42} {wref_p 1.42}} {
    set tree [wolay::parse $expression c Y]
    lassign [wolay::stage_networks c [dict create output Y tree $tree]] down up
    set widths {}
    foreach network [list [wolay::size_network $down $wref_n $drive] [wolay::size_network $up $wref_p $drive]] {
        foreach device [wolay::devices $network] {
            lassign $device - occurrence gate width
            dict lappend widths $occurrence $gate $width
        }
    }
    return [lmap occurrence [lsort -integer [dict keys $widths]] {
        set row [dict get $widths $occurrence]
        list [lindex $row 0] [lindex $row 1] [lindex $row 3]
    }]
}

proc schematic_widths {expression {drive 1} {wref_n 0.42} {wref_p 1.42}} {
    set description [schematic::describe "cell c {stage Y {$expression} -drive $drive}"]
    set text [schematic::netlist $description test [dict create n $wref_n p $wref_p]]
    set widths {}
    foreach line [split $text \n] {
        if {[regexp {^XM([NP])([0-9]+) \S+ (\S+) \S+ \S+ \S+ w=(\S+) } $line - type occurrence gate width]} {
            dict set widths $occurrence gate $gate
            dict set widths $occurrence $type $width
        }
    }
    return [lmap occurrence [lsort -integer [dict keys $widths]] {
        list [dict get $widths $occurrence gate] [dict get $widths $occurrence N] [dict get $widths $occurrence P]
    }]
}

# Widths by gate name, for comparing one function written in two orders
proc by_gate {rows} {
    set widths {}
    foreach row $rows {
        dict set widths [lindex $row 0] [lrange $row 1 2]
    }
    return [lsort -stride 2 -index 0 $widths]
}

# Command lines
# A project script run as its own process, given relative to the root. Returns
# {exit-code output}, stderr folded into the output.

proc run_script {script args} {
    set command [list [info nameofexecutable] [file join $::root $script] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list "failed to run ($code)" $output]
    }
    return [list 0 $output]
}

proc run_schematic {args} {
    return [run_script wolay/schematic.tcl {*}$args]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc normalised {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# An empty folder in the scratch directory, which cleanupTests removes at the end
# of the test file
proc fresh_directory {name} {
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# ngspice run
# One single-threaded batch process in its own folder. Returns a dict of the
# figures printed as "name = value" and of the lines that report an error.

proc ngspice_run {directory deck} {
    file mkdir $directory
    set channel [open [file join $directory deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10"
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

    set log [read_text [file join $directory ngspice.log]]
    set errors [lmap line [regexp -all -inline -nocase -line {^.*\merror\M.*$} $log] {string trim $line}]
    return [dict create status $status figures [printed_figures $log] errors $errors]
}

# Corner models
# The kit's model library at a corner as the lines a deck includes, and a header
# file as signoff writes one, with its gmin and the supply as vdd.

proc corner_lines {corner} {
    set corners {tt {tt 25} ss {ss 100}}
    if {![dict exists $corners $corner]} {
        error "no corner $corner"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library at $library"
    }
    lassign [dict get $corners $corner] section temperature
    return [list ".lib $library $section" ".temp $temperature"]
}

proc corner_header {directory corner} {
    set supplies {tt 1.8 ss 1.6}
    set lines [list "* $corner" {*}[corner_lines $corner] ".option gmin=1e-15" ".param vdd=[dict get $supplies $corner]"]
    file mkdir $directory
    set path [file join $directory header.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A deck's title line, then the header lines given, then the rest of the deck
proc with_header {deck header} {
    set lines [split $deck \n]
    return [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
}

# Figures that a command prints as "name = number", as a dict
proc printed_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# One netlist holding the named extracted cells, in the folder given
proc wddl_netlist {directory cells} {
    file mkdir $directory
    set path [file join $directory cells.spice]
    set channel [open $path w]
    foreach cell $cells {
        puts $channel [read_text [file join $::root build extracted $cell.spice]]
    }
    close $channel
    return $path
}
