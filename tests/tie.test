# Tie-cell bench: reading the measures, and a run on the extracted conb_1

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root benches tie settle.tcl]

set cases tests/cases/tie

test tie-starts "eight starts, each node at either rail" -body {
    tie::starts
} -result {000 001 010 011 100 101 110 111}

test tie-good "every start settled gives 0" -body {
    tie::unsettled [read_text $cases/good.txt] 1.8
} -result 0

test tie-edges "HI just under 90% and LO just over 10% of VDD each count, the values just inside do not" -body {
    tie::unsettled [read_text $cases/edges.txt] 1.8
} -result 2

# Each boundary on its own, so that two thresholds moved the same way cannot
# cancel: one start of the good log is set just inside or just past its share
# of the 1.8 V supply (1.62 V for HI, 0.18 V for LO).
proc tie_one_edge {measure value} {
    set text [read_text $::cases/good.txt]
    set count [regsub -line "^$measure\\s*=.*$" $text "$measure = $value" text]
    if {$count != 1} {
        error "good.txt has $count lines for $measure"
    }
    return [tie::unsettled $text 1.8]
}

foreach {measure value expected} {
    hi_010 1.621 0
    hi_010 1.619 1
    lo_100 0.179 0
    lo_100 0.181 1
} {
    test tie-edge-$measure-$value "$measure at $value V alone gives $expected" -body {
        tie_one_edge $measure $value
    } -result $expected
}

test tie-missing "a missing measure is refused, never read as settled" -body {
    list [catch {tie::unsettled [read_text $cases/missing.txt] 1.8} message] $message
} -result {1 {no measure lo_101}}

test tie-garbled "a measure that is not a number is refused" -body {
    list [catch {tie::unsettled [read_text $cases/garbled.txt] 1.8} message] $message
} -result {1 {measure hi_010 is not a number: nan}}

test tie-empty "an empty log is refused" -body {
    list [catch {tie::unsettled "" 1.8} message] $message
} -result {1 {no measure hi_000}}

test tie-deck "the deck starts each instance's nodes from its name" -body {
    set deck [tie::deck header.sp netlist.sp 1.8]
    list [regexp {v\(xs101\.hold\)=1\.8 v\(hi_101\)=0 v\(lo_101\)=1\.8} $deck] \
        [llength [regexp -all -inline -line {^Xs[01]{3} } $deck]]
} -result {1 8}

# A second simulation: the extracted conb_1 at tt, and a stand-in whose pMOS gate
# is tied to the supply instead of held low. There nothing drives HI, so the four
# starts with HI at 0 stay unsettled. Where HI and LO both start at the supply, LO
# falls and couples the floating HI down to about 1.54 V, under 90%, so only the two
# starts with HI high and LO low pass.
test tie-extracted "the extracted conb_1 settles from every start at tt" -body {
    set netlist build/extracted/conb_1.spice
    if {![file isfile $netlist]} {
        error "no $netlist; run signoff extract signoff/wolay.toml first"
    }
    tie::run [fresh_directory tie-extracted] [corner_header [fresh_directory tie_models] tt] [file normalize $netlist] 1.8
} -result 0

test tie-broken "a tie cell whose pMOS gate is tied high never pulls HI up" -body {
    set netlist [makeFile ".subckt conb_1 VGND VNB VPB VPWR HI LO
Xdiode hold hold VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xup HI VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
Xdown LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends" conb_1_broken.spice]
    tie::run [fresh_directory tie-broken] [corner_header [fresh_directory tie_models] tt] $netlist 1.8
} -result 6

foreach directory [glob -nocomplain -directory [temporaryDirectory] tie-*] {
    file delete -force $directory
}
# Command line

test tie-usage "an unknown option gives the usage" -body {
    run_script benches/tie/settle.tcl -corner tt
} -result {1 {tie: usage: tclsh benches/tie/settle.tcl ?-header VALUE? ?-netlist VALUE? ?-directory VALUE? ?-vdd VALUE?}}

test tie-odd "an option without its value gives the usage" -body {
    lindex [run_script benches/tie/settle.tcl -vdd] 1
} -result {tie: usage: tclsh benches/tie/settle.tcl ?-header VALUE? ?-netlist VALUE? ?-directory VALUE? ?-vdd VALUE?}

test tie-no-header "a run without a header is refused" -body {
    run_script benches/tie/settle.tcl -netlist build/extracted/conb_1.spice -directory build/tests/tie_none -vdd 1.8
} -result {1 {tie: no header given}}

test tie-bad-supply "a supply that is not a positive number is refused" -body {
    run_script benches/tie/settle.tcl -header build/extracted/conb_1.spice -netlist build/extracted/conb_1.spice \
        -directory build/tests/tie_none -vdd 0
} -result {1 {tie: vdd '0' is not a positive number}}

cleanupTests
