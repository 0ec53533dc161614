# Netlists written by wolay/schematic.tcl

source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases tests/cases/schematic
set sources [list cells/inv_1.tcl cells/nand2_1.tcl $cases/nor2_1.tcl $cases/aoi21_1.tcl \
    $cases/oai21_1.tcl $cases/aoi31_1.tcl $cases/wddl_and2_1.tcl cells/tap_1.tcl cells/fill_1.tcl]

# Expected netlists
set output [fresh_directory schematic]
set run [run_schematic -wref_n 0.42 -wref_p 1.42 -out $output {*}$sources]

test schematic-run "the writer exits 0 on every cell" -body {
    set run
} -result {0 {}}

foreach source $sources {
    set cell [file rootname [file tail $source]]
    test schematic-netlist-$cell "netlist of $cell equals the hand-written one" -body {
        set written [file join $output $cell.spice]
        if {![file exists $written]} {
            return "$written was not written"
        }
        set expected [normalised [read_text $cases/$cell.spice]]
        set actual [normalised [read_text $written]]
        expr {$actual eq $expected ? "equal" : "written:\n$actual"}
    } -result equal
}

test schematic-wref-file "widths are read from a wref file" -body {
    set directory [fresh_directory schematic-wref]
    set run [run_schematic -wref $cases/wref.tcl -out $directory cells/nand2_1.tcl]
    list $run [expr {[normalised [read_text [file join $directory nand2_1.spice]]]
        eq [normalised [read_text $cases/nand2_1.spice]]}]
} -result {{0 {}} 1}

test schematic-wref-override "a width on the command line overrides the file" -body {
    set directory [fresh_directory schematic-override]
    run_schematic -wref $cases/wref.tcl -wref_p 2.0 -out $directory cells/inv_1.tcl
    regexp -inline -line {^XMP0 .*$} [read_text [file join $directory inv_1.spice]]
} -result {{XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.000 l=0.15}}

test schematic-wref-both "with both widths given, the wref file need not exist" -body {
    lindex [run_schematic -wref $cases/absent_wref.tcl -wref_n 0.42 -wref_p 1.42 \
        -out [fresh_directory schematic-both] cells/inv_1.tcl] 0
} -result 0

# Agreement with the layout path
# Every device of each written netlist, as {type gate width}, beside the layout
# path's sized networks for the same description.
proc layout_devices {source} {
    set description [wolay::read_cell $source]
    set found {}
    foreach stage [dict get $description stages] {
        lassign [wolay::stage_networks [dict get $description name] $stage] down up
        foreach type {N P} network [list $down $up] wref {0.42 1.42} {
            foreach device [wolay::devices [wolay::size_network $network $wref [dict get $stage drive]]] {
                lappend found [list $type [lindex $device 2] [lindex $device 3]]
            }
        }
    }
    return [lsort $found]
}

proc netlist_devices {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^XM([NP])[0-9]+ \S+ (\S+) \S+ \S+ \S+ w=(\S+) } $line - type gate width]} {
            lappend found [list $type $gate $width]
        }
    }
    return [lsort $found]
}

foreach source $sources {
    set cell [file rootname [file tail $source]]
    test schematic-agree-$cell "layout path sizes every device of $cell as the netlist does" -body {
        set layout [layout_devices $source]
        set schematic [netlist_devices [file join $output $cell.spice]]
        expr {$layout eq $schematic ? "equal" : "layout $layout\nschematic $schematic"}
    } -result equal
}

# Independence
test schematic-independent "schematic.tcl uses nothing of the layout path" -body {
    regexp -all -inline -line {wolay::\w+|network\.tcl|sizing\.tcl|^\s*source\s|\[\s*source\s} \
        [read_text wolay/schematic.tcl]
} -result {}

# Failures
test schematic-garbled "a garbled description exits 1 and names the column" -body {
    set directory [fresh_directory schematic-garbled]
    run_schematic -wref_n 0.42 -wref_p 1.42 -out $directory $cases/garbled_1.tcl
} -result [list 1 "schematic: $cases/garbled_1.tcl: cell garbled_1, stage Y, column 10: missing ')'"]

test schematic-garbled-writes-nothing "no netlist is written when one cell fails" -body {
    set directory [fresh_directory schematic-partial]
    set run [run_schematic -wref_n 0.42 -wref_p 1.42 -out $directory cells/inv_1.tcl $cases/garbled_1.tcl]
    list [lindex $run 0] [glob -nocomplain -directory $directory *]
} -result {1 {}}

test schematic-template "an unknown template exits 1" -body {
    run_schematic -wref_n 0.42 -wref_p 1.42 -out [fresh_directory schematic-ring] $cases/ring_1.tcl
} -result [list 1 "schematic: $cases/ring_1.tcl: cell ring_1: unknown template 'ring'"]

test schematic-wref-missing "a missing wref file exits 1" -body {
    run_schematic -wref $cases/absent_wref.tcl -out [fresh_directory schematic-absent] cells/inv_1.tcl
} -result [list 1 "schematic: reference width file $cases/absent_wref.tcl not found"]

test schematic-wref-half "one width on the command line still needs the file" -body {
    run_schematic -wref $cases/absent_wref.tcl -wref_n 0.42 -out [fresh_directory schematic-half] cells/inv_1.tcl
} -result [list 1 "schematic: reference width file $cases/absent_wref.tcl not found"]

test schematic-wref-partial "a wref file that sets one width exits 1" -body {
    run_schematic -wref $cases/wref_partial.tcl -out [fresh_directory schematic-partial-wref] cells/inv_1.tcl
} -result [list 1 "schematic: $cases/wref_partial.tcl does not set wref_p"]

test schematic-wref-garbled "a garbled wref file exits 1" -body {
    run_schematic -wref $cases/wref_garbled.tcl -out [fresh_directory schematic-garbled-wref] cells/inv_1.tcl
} -match glob -result [list 1 "schematic: $cases/wref_garbled.tcl: *"]

test schematic-wref-value "a width that is not positive exits 1" -body {
    run_schematic -wref_n 0.42 -wref_p -1.42 -out [fresh_directory schematic-value] cells/inv_1.tcl
} -result {1 {schematic: wref_p '-1.42' is not a positive width in um}}

test schematic-option "an unknown option exits 1" -body {
    run_schematic -wref_n 0.42 -wref_p 1.42 -kit nokit cells/inv_1.tcl
} -result {1 {schematic: unknown option -kit}}

test schematic-no-cell "no cell file exits 1" -body {
    run_schematic -wref_n 0.42 -wref_p 1.42
} -result {1 {schematic: usage: tclsh wolay/schematic.tcl ?-wref FILE? ?-wref_n W? ?-wref_p W? ?-out DIR? CELLFILE...}}

test schematic-cell-missing "a missing cell file exits 1" -body {
    run_schematic -wref_n 0.42 -wref_p 1.42 -out [fresh_directory schematic-nofile] $cases/absent_1.tcl
} -result [list 1 "schematic: cell file $cases/absent_1.tcl not found"]

foreach directory [glob -nocomplain -directory [temporaryDirectory] schematic*] {
    file delete -force $directory
}

cleanupTests
