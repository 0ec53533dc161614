# Magic entry: builds every cell named in WOLAY_CELLS into WOLAY_OUT

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {rules network sizing euler layout templates paint} {
    source [file join $root wolay $part.tcl]
}

namespace eval wolay {
    variable wref_n
    variable wref_p
}
namespace eval wolay::reference {
    source [file join $::root wolay wref.tcl]
}
set wolay::wref_n $wolay::reference::wref_n
set wolay::wref_p $wolay::reference::wref_p
wolay::rules::place_rows $wolay::wref_p

set output [expr {[info exists env(WOLAY_OUT)] ? $env(WOLAY_OUT) : [file join $root build]}]
wolay::paint::site_lef [file join $output lef wolay_site.lef]
set failures 0
foreach path $env(WOLAY_CELLS) {
    if {[catch {
        set description [wolay::read_cell $path]
        set layout [wolay::cell_layout $description]
        wolay::paint::cell $layout [wolay::layout_ports $description] [wolay::lef_class $description] $output
        puts "wolay: built [dict get $description name], [format %.2f [dict get $layout width]] x [wolay::rule height] um"
    } message]} {
        puts stderr "wolay: $path: $message"
        incr failures
    }
}
if {$failures} {
    puts stderr "wolay: $failures cell(s) failed"
    exit 1
}
exit 0
