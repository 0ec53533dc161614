# Pull-down and pull-up networks and the 2N device count

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Duals
set gates {
    nand2   {A*B}           {S(A,B)}          {P(A,B)}
    nor2    {A+B}           {P(A,B)}          {S(A,B)}
    aoi21   {A1*A2+B1}      {P(S(A1,A2),B1)}  {S(P(A1,A2),B1)}
    oai21   {(A1+A2)*B1}    {S(P(A1,A2),B1)}  {P(S(A1,A2),B1)}
    aoi31   {A*B*C+D}       {P(S(A,B,C),D)}   {S(P(A,B,C),D)}
}
foreach {name expression down up} $gates {
    test networks-layout-$name "layout path networks of $expression" -body {
        set stage [dict create output Y tree [wolay::parse $expression c Y]]
        lmap network [wolay::stage_networks c $stage] {show_network $network}
    } -result [list $down $up]
    test networks-schematic-$name "schematic path networks of $expression" -body {
        set down [schematic::pulldown [schematic::parse $expression c Y]]
        list [show_network $down] [show_network [schematic::dual $down]]
    } -result [list $down $up]
}

# Device count
foreach {name expression down up} $gates {
    test count-layout-$name "layout path has 2N devices in $expression" -body {
        set tree [wolay::parse $expression c Y]
        set stage [dict create output Y tree $tree]
        lassign [wolay::stage_networks c $stage] down up
        list [wolay::check_count c Y $tree $down $up] \
            [llength [wolay::devices $down]] [llength [wolay::devices $up]]
    } -result [list [expr {2 * [llength [regexp -all -inline {[A-Z][0-9]*} $expression]]}] \
        [llength [regexp -all -inline {[A-Z][0-9]*} $expression]] \
        [llength [regexp -all -inline {[A-Z][0-9]*} $expression]]]
    test count-schematic-$name "schematic path writes one nMOS and one pMOS per literal of $expression" -body {
        set text [schematic::netlist [schematic::describe "cell c {stage Y {$expression}}"] test {n 0.42 p 1.42}]
        set devices [regexp -all -inline -line {^XM[NP][0-9]+ \S+ \S+} $text]
        set literals [regexp -all -inline {[A-Z][0-9]*} $expression]
        set expected {}
        foreach type {N P} {
            set occurrence 0
            foreach literal $literals {
                lappend expected "XM$type$occurrence" $literal
                incr occurrence
            }
        }
        expr {[lmap device $devices {lindex $device 0}] eq [lmap {device gate} $expected {set device}]
            && [lmap device $devices {lindex $device 2}] eq [lmap {device gate} $expected {set gate}]}
    } -result 1
}

test count-layout-missing "check_count refuses a network with a device missing" -body {
    set tree [wolay::parse {A*B} c Y]
    set down {series {dev 0 A}}
    set up {parallel {dev 0 A} {dev 1 B}}
    error_of {wolay::check_count c Y $tree $down $up}
} -result {cell c, stage Y: 3 devices for 2 literals, not 4}

test count-layout-extra "check_count refuses a network with an extra device" -body {
    set tree [wolay::parse {A*B} c Y]
    set down {series {dev 0 A} {dev 1 B}}
    set up {parallel {dev 0 A} {dev 1 B} {dev 1 B}}
    error_of {wolay::check_count c Y $tree $down $up}
} -result {cell c, stage Y: 5 devices for 2 literals, not 4}

test count-layout-duplicate "check_count refuses one literal twice in place of another" -body {
    set tree [wolay::parse {A*B} c Y]
    set down {series {dev 0 A} {dev 0 A}}
    set up {parallel {dev 0 A} {dev 1 B}}
    error_of {wolay::check_count c Y $tree $down $up}
} -match glob -result {cell c, stage Y: 4 devices for 2 literals*}

# Series convention
# The children of a series node run from the output towards the rail in both networks.

test wiring-schematic-nand2 "nand2 pull-down runs Y, A, inner net, B, VGND" -body {
    schematic::wire [schematic::pulldown [schematic::parse {A*B} c Y]] Y VGND _Y_n
} -result {{A Y _Y_n1} {B _Y_n1 VGND}}

test wiring-schematic-nor2 "nor2 pull-up runs Y, A, inner net, B, VPWR" -body {
    schematic::wire [schematic::dual [schematic::pulldown [schematic::parse {A+B} c Y]]] Y VPWR _Y_p
} -result {{A Y _Y_p1} {B _Y_p1 VPWR}}

cleanupTests
