# Expression parsers of the layout path and the schematic path

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Valid expressions
set valid {
    precedence-1    {A*B+C}           {or(and(A,B),C)}
    precedence-2    {A+B*C}           {or(A,and(B,C))}
    parentheses-1   {(A+B)*C}         {and(or(A,B),C)}
    parentheses-2   {((A))}           {A}
    flatten-and     {A*(B*C)*D}       {and(A,B,C,D)}
    flatten-or      {(A+B)+(C+D)}     {or(A,B,C,D)}
    flatten-mixed   {A*B*C+D}         {or(and(A,B,C),D)}
    nested          {A*(B+C*(D+E))}   {and(A,or(B,and(C,or(D,E))))}
    whitespace      " A1 *\tA2+\n B1 " {or(and(A1,A2),B1)}
    names           {A_T*b_2+Z9}      {or(and(A_T,b_2),Z9)}
}
foreach {name expression expected} $valid {
    test parser-layout-$name "layout path reads $expression" -body {
        show_layout_tree [wolay::parse $expression c Y]
    } -result $expected
    test parser-schematic-$name "schematic path reads $expression" -body {
        show_schematic_tree [schematic::parse $expression c Y]
    } -result $expected
}

# Malformed expressions
# The column is that of the first offending character, or one past the end.
set malformed {
    empty           {}          1   {*}
    blank           {   }       4   {*}
    open-unbalanced {(A}        3   {missing ')'}
    close-unbalanced {A)}       2   {*')'*}
    nested-unbalanced {(A+(B*C)} 9  {missing ')'}
    extra-close     {A*(B+C))}  8   {*')'*}
    digit-first     {1A}        1   {*'1'*}
    minus           {A-B}       2   {*'-'*}
    dangling-or     {A+}        3   {*}
    dangling-and    {A* }       4   {*}
    leading-and     {*A}        1   {*'*'*}
    two-names       {A B}       3   {*'B'*}
    empty-group     {()}        2   {*')'*}
    underscore-first {_A}       1   {*'_'*}
}
foreach {name expression column detail} $malformed {
    test parser-layout-$name "layout path refuses '$expression'" -body {
        error_of {wolay::parse $expression c Y}
    } -match glob -result "cell c, stage Y, column $column: $detail"
    test parser-schematic-$name "schematic path refuses '$expression'" -body {
        error_of {schematic::parse $expression c Y}
    } -match glob -result "cell c, stage Y, column $column: $detail"
}

cleanupTests
