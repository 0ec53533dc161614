# Magic entry: builds every cell named in WOLAY_CELLS into WOLAY_OUT

set root [file dirname [file dirname [file normalize [info script]]]]

proc build_all {root} {
    foreach part {rules network sizing euler placement layout route templates paint} {
        uplevel #0 [list source [file join $root wolay $part.tcl]]
    }
    namespace eval ::wolay::reference [list source [file join $root wolay wref.tcl]]
    set ::wolay::wref_n $::wolay::reference::wref_n
    set ::wolay::wref_p $::wolay::reference::wref_p
    wolay::rules::place_rows $::wolay::wref_p

    set output [expr {[info exists ::env(WOLAY_OUT)] ? $::env(WOLAY_OUT) : [file join $root build]}]
    wolay::paint::site_lef [file join $output lef wolay_site.lef]
    set failures 0
    foreach path $::env(WOLAY_CELLS) {
        if {[catch {
            set description [wolay::read_cell $path]
            set layout [wolay::cell_layout $description]
            wolay::paint::cell $layout [wolay::layout_ports $description] [wolay::lef_class $description] $output
        } message]} {
            puts stderr "wolay: $path: $message"
            incr failures
            continue
        }
        puts "wolay: built [dict get $description name],\
            [format %.2f [dict get $layout width]] x [wolay::rule height] um"
    }
    if {$failures} {
        error "$failures cell(s) failed"
    }
}

# Magic reports an error in a script and still exits 0, so the build runs under catch.
if {[catch {build_all $root} message]} {
    puts stderr "wolay: $message"
    exit 1
}
exit 0
