# areaid.standardc over every outline, and the device kinds Magic extracts under it

package require tcltest
namespace import -force ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root tests support.tcl]
set ::scratch [fresh_directory gds]

proc marker_report {gds} {
    set report [exec python3 [file join $::root tests gds_marker.py] $gds]
    if {![regexp {uncovered_um2=([0-9.]+)} $report - uncovered]} {
        error "unreadable marker report: $report"
    }
    return $uncovered
}

proc extracted_models {cell} {
    set path [file join $::root build extracted $cell.spice]
    set channel [open $path r]
    set models {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^X\S+\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)} $line - model]} {
            lappend models $model
        }
    }
    close $channel
    return [lsort -unique $models]
}

set built_cells [lsort [lmap path [glob -directory [file join $::root cells] *.tcl] {file rootname [file tail $path]}]]

# marker on every built cell
foreach cell $built_cells {
    test marker-$cell "areaid.standardc covers the outline of $cell" -body {
        marker_report [file join $::root build gds $cell.gds]
    } -result 0.0000
}

test marker-missing "a GDS with no marker leaves the outline uncovered" -setup {
    set stripped [file join $::scratch inv_1_no_marker.gds]
    exec python3 -c "
import klayout.db as db, sys
layout = db.Layout()
layout.read(sys.argv\[1\])
layout.delete_layer(layout.find_layer(81, 4))
layout.write(sys.argv\[2\])
" [file join $::root build gds inv_1.gds] $stripped
} -body {
    marker_report $stripped
} -result 5.6304

test marker-no-file "a missing GDS is an error" -body {
    list [catch {marker_report [file join $::scratch absent.gds]} message] $message
} -result [list 1 "no GDS [file join $::scratch absent.gds]"]

# device kinds after extraction
foreach cell [lsearch -all -inline -not -regexp $built_cells {^(tap|fill)_}] {
    test devices-$cell "$cell extracts as nfet_01v8_lvt and pfet_01v8" -body {
        extracted_models $cell
    } -result {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}
}

cleanupTests
