# Planted faults: each patch says what it is and still applies to the tree

source [file join [file dirname [file normalize [info script]]] support.tcl]

foreach path [lsort [glob -directory [file join $::root tests faults] *.patch]] {
    set name [file rootname [file tail $path]]

    test fault-$name-marked "$name.patch opens by calling itself a deliberate test bug" -body {
        string match "Deliberate test bug:*" [read_text tests/faults/$name.patch]
    } -result 1

    test fault-$name-applies "$name.patch applies to the tree as it is" -body {
        exec patch -p1 --dry-run --force --silent -d $::root -i $path
    } -result {}
}

# keyadd_wrong_gate is caught by the block's own testbench in tests/block.test, which
# no signoff item runs, so a unit test that applies the patch also counts.
test fault-list "every planted fault is named by a fault entry, a unit test or a pending row" -body {
    set config [read_text signoff/wolay.toml]
    set pending [read_text signoff/pending]
    set units [join [lmap test [glob -directory [file join $::root tests] *.test] {
        expr {[file tail $test] eq "faults.test" ? "" : [read_text tests/[file tail $test]]}
    }]]
    set loose {}
    foreach path [lsort [glob -directory [file join $::root tests faults] *.patch]] {
        set relative tests/faults/[file tail $path]
        set name [file rootname [file tail $path]]
        if {[string first "patch = \"$relative\"" $config] < 0 && ![regexp -line "^unbuilt:fault:$name\\s" $pending]
                && [string first $name.patch $units] < 0} {
            lappend loose $name
        }
    }
    set loose
} -result {}

cleanupTests
