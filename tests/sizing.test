# Series-rule sizing in both paths

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Hand-worked widths, wref_n 0.42 and wref_p 1.42
# For (A*B+C)*D the D devices cross the longer branch A*B, so they take 3 Wref,n.
set worked {
    aoi31     {A1*A2*A3+B1} 1 {{A1 1.260 2.840} {A2 1.260 2.840} {A3 1.260 2.840} {B1 0.420 2.840}}
    unequal   {(A*B+C)*D}   1 {{A 1.260 2.840} {B 1.260 2.840} {C 0.840 2.840} {D 1.260 1.420}}
    nand2     {A*B}         1 {{A 0.840 1.420} {B 0.840 1.420}}
    nand2-x2  {A*B}         2 {{A 1.680 2.840} {B 1.680 2.840}}
    aoi31-x2  {A1*A2*A3+B1} 2 {{A1 2.520 5.680} {A2 2.520 5.680} {A3 2.520 5.680} {B1 0.840 5.680}}
}
foreach {name expression drive expected} $worked {
    test sizing-layout-$name "layout path sizes $expression at drive $drive" -body {
        layout_widths $expression $drive
    } -result $expected
    test sizing-schematic-$name "schematic path sizes $expression at drive $drive" -body {
        schematic_widths $expression $drive
    } -result $expected
}

# One function written in two orders
set orders {
    parallel-first  {A*B+C}         {C+A*B}
    series-group    {(A+B)*C*D}     {C*D*(A+B)}
    deep-branch     {(A*B+C)*D}     {D*(C+B*A)}
    two-groups      {(A+B*C)*(D+E)} {(E+D)*(C*B+A)}
}
foreach {name first second} $orders {
    test sizing-layout-order-$name "layout path sizes $first and $second alike" -body {
        expr {[by_gate [layout_widths $first]] eq [by_gate [layout_widths $second]]}
    } -result 1
    test sizing-schematic-order-$name "schematic path sizes $first and $second alike" -body {
        expr {[by_gate [schematic_widths $first]] eq [by_gate [schematic_widths $second]]}
    } -result 1
}

test sizing-drive-doubles "drive 2 doubles every width in both paths" -body {
    set expression {(A+B*C)*(D+E)}
    set doubled {}
    foreach widths [list [layout_widths $expression 1] [schematic_widths $expression 1]] \
            twice [list [layout_widths $expression 2] [schematic_widths $expression 2]] {
        foreach row $widths row2 $twice {
            lappend doubled [expr {2 * [lindex $row 1] == [lindex $row2 1] && 2 * [lindex $row 2] == [lindex $row2 2]}]
        }
    }
    lsort -unique $doubled
} -result 1

# Both paths agree
set agreement {
    {A}                   1 0.42 1.42
    {A*B}                 1 0.42 1.42
    {A+B}                 1 0.42 1.42
    {A1*A2+B1}            1 0.42 1.42
    {(A1+A2)*B1}          1 0.42 1.42
    {A*B*C+D}             1 0.42 1.42
    {(A*B+C)*D}           1 0.42 1.42
    {(A+B)*(C+D*E)}       1 0.42 1.42
    {A*(B+C*(D+E))}       2 0.42 1.42
    {A1*A2+B1*B2+C1}      3 0.45 1.385
    {(A+B+C)*(D*E+F)*G}   1 0.42 1.175
}
set number 0
foreach {expression drive wref_n wref_p} $agreement {
    test sizing-agree-[incr number] "both paths size $expression alike" -body {
        set layout [layout_widths $expression $drive $wref_n $wref_p]
        set schematic [schematic_widths $expression $drive $wref_n $wref_p]
        expr {$layout eq $schematic ? "equal" : "layout $layout, schematic $schematic"}
    } -result equal
}

cleanupTests
