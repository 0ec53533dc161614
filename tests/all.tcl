# Unit tests: every tests/*.test file in this one process

package require tcltest 2.5

namespace eval totals {
    variable passed 0
    variable failed 0
}

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# Per-file counts
# Each file's cleanupTests clears its counts, so the hook adds them up first.
# A test skipped for a constraint counts as failed, because a check that cannot
# run is never a pass. Tests left out by -match or -skip do not count.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    incr ::totals::passed $numTests(Passed)
    incr ::totals::failed $numTests(Failed)
    foreach {reason count} [array get skippedBecause] {
        if {$reason ni {userSpecifiedSkip userSpecifiedNonMatch}} {
            incr ::totals::failed $count
        }
    }
}

# Test files
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set chosen 0
    foreach pattern [tcltest::matchFiles] {
        if {[string match $pattern $name]} {
            set chosen 1
        }
    }
    foreach pattern [tcltest::skipFiles] {
        if {[string match $pattern $name]} {
            set chosen 0
        }
    }
    if {!$chosen} {
        continue
    }
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "$name: error outside a test: $message"
        incr totals::failed
    }
}

# Counts of a file that stopped before its cleanupTests
tcltest::cleanupTestsHook

puts "tcltest: $totals::passed passed, $totals::failed failed"
exit [expr {$totals::failed > 0 || $totals::passed == 0}]
