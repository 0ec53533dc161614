# Cell description errors in both paths

source [file join [file dirname [file normalize [info script]]] support.tcl]

proc layout_error {text} {
    set path [makeFile $text description.tcl]
    error_of {wolay::cell_ports [wolay::read_cell $path]}
}

proc schematic_error {text} {
    error_of {schematic::describe $text}
}

set faulty {
    no-stage          {cell c {}}                                     {cell c: no stage*}
    unknown-template  {cell c {template ring}}                        {cell c: unknown template 'ring'}
    drive-zero        {cell c {stage Y {A} -drive 0}}                 {cell c, stage Y: *}
    drive-fraction    {cell c {stage Y {A} -drive 1.5}}               {cell c, stage Y: *}
    drive-word        {cell c {stage Y {A} -drive two}}               {cell c, stage Y: *}
    drive-octal       {cell c {stage Y {A} -drive 010}}               {cell c, stage Y: *}
    drive-missing     {cell c {stage Y {A} -drive}}                   {cell c, stage Y: *}
    unknown-option    {cell c {stage Y {A} -speed 2}}                 {cell c, stage Y: unknown option '-speed'}
    stage-twice       {cell c {stage Y {A}; stage Y {B}}}             {cell c: stage Y is defined twice}
    undriven          {cell c {stage Y {a*B}}}                        {cell c*: internal net 'a' has no driver}
    template-stages   {cell c {template tap; stage Y {A}}}            {cell c: *template*stage*}
    parse-error       {cell c {stage Y {A*}}}                         {cell c, stage Y, column 3: *}
    template-twice    {cell c {template tap; template fill}}          {cell c: more than one template}
    supply-input      {cell c {stage Y {VPWR*A}}}                     {cell c*: *VPWR*}
    supply-output     {cell c {stage VGND {A}}}                       {cell c*: *VGND*supply*}
    stray-stage       {stage Y {A}; cell c {stage Z {B}}}             {invalid command name "stage"}
    two-cells         {cell c {stage Y {A}}; cell d {stage Y {A}}}    {cell d: *}
    case-fold         {cell c {stage n {A}; stage Y {n*N}}}           {cell c*differ only in case}
    rail-case         {cell c {stage vgnd {A}; stage Y {vgnd}}}       {cell c*differ only in case}
}
foreach {name text expected} $faulty {
    test description-layout-$name "layout path refuses $name" -body {
        layout_error $text
    } -match glob -result $expected
    test description-schematic-$name "schematic path refuses $name" -body {
        schematic_error $text
    } -match glob -result $expected
}

# Checks of the schematic path alone
test description-schematic-supply "a supply name is not a signal" -body {
    schematic_error {cell c {stage Y {VPWR*A}}}
} -result {cell c, stage Y: 'VPWR' is a supply name}

test description-schematic-case "names that differ only in case are refused" -body {
    schematic_error {cell c {stage n {A}; stage Y {n*N}}}
} -match glob -result {cell c: names '[nN]' and '[nN]' differ only in case}

test description-schematic-rail-case "a net named like a rail in another case is refused" -body {
    schematic_error {cell c {stage vgnd {A}; stage Y {vgnd}}}
} -result {cell c: names 'VGND' and 'vgnd' differ only in case}

test description-schematic-no-cell "a file without a cell is refused" -body {
    schematic_error {set x 1}
} -result {no cell command}

test description-schematic-ports "ports are inputs, rails and outputs in that order" -body {
    schematic::ports [schematic::describe {
        cell c {
            stage t {B10*B2}
            stage Y2 {t+A}
            stage Y10 {t}
        }
    }]
} -result {A B2 B10 VGND VNB VPB VPWR Y2 Y10}

cleanupTests
