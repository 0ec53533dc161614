# keyadd testbench in Icarus Verilog, on the routed netlist unless another is named

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "simulate: $message"
    exit 2
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Options
set netlist build/block/results/wolay/keyadd/base/6_final.v
set models views/verilog
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/block/testbench
}
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -work - -models {
            incr index
            if {$index >= [llength $argv]} {
                fail "$word needs a value"
            }
            set [string range $word 1 end] [lindex $argv $index]
        }
        default {
            if {[string match -* $word]} {
                fail "unknown option $word"
            }
            lappend positional $word
        }
    }
}
if {[llength $positional] > 1} {
    fail "usage: simulate.tcl ?-work DIR? ?-models DIR? ?NETLIST?"
}
if {[llength $positional] == 1} {
    set netlist [lindex $positional 0]
}

# Inputs
if {![file isfile $netlist]} {
    fail "no netlist $netlist"
}
set modelFiles [lsort [glob -nocomplain -directory $models *.v]]
if {[llength $modelFiles] == 0} {
    fail "no Verilog models in $models"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# Compile and run
file mkdir $work
set image [file join $work keyadd_tb.vvp]
set log [file join $work keyadd_tb.log]
file delete -force $image $log
set bench [file join $root blocks keyadd keyadd_tb.v]
if {[catch {exec iverilog -g2005 -o $image -s keyadd_tb $bench $netlist {*}$modelFiles 2>@1} output]} {
    fail "iverilog failed:\n$output"
}
if {[catch {exec vvp -n $image > $log 2>@1} output]} {
    fail "vvp failed:\n$output\n[read_text $log]"
}

# Count
set vectors {}
set mismatches {}
foreach line [split [read_text $log] \n] {
    if {[regexp {^mismatch: } $line]} {
        puts $line
    } elseif {[regexp {^(vectors|mismatches) = (\d+)$} $line - name value]} {
        if {[set $name] ne ""} {
            fail "$name is printed twice"
        }
        set $name $value
    } elseif {[string trim $line] ne "" && ![string match {*\$finish called*} $line]} {
        fail "unexpected line from the testbench: $line"
    }
}
if {$vectors eq "" || $mismatches eq ""} {
    fail "the testbench printed no count (log $log)"
}
if {$vectors != 256} {
    fail "the testbench ran $vectors vectors, not 256"
}
# Exit 2 is kept for a run that could not count, so a wrong netlist exits 1.
puts "mismatches = $mismatches"
exit [expr {$mismatches == 0 ? 0 : 1}]
