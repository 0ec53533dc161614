# Magic calls: the only place that paints, labels and writes views

namespace eval wolay::paint {}

proc wolay::paint::units {value} {
    return [expr {round($value * 200)}]
}

proc wolay::paint::box_at {x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
}

proc wolay::paint::rectangle_list {values} {
    return [join [lmap value $values {units $value}] " "]
}

# Writes build/mag, build/gds and build/lef for one cell description's layout.
proc wolay::paint::cell {layout portOrder class outputRoot} {
    set name [dict get $layout name]
    snap internal
    drc off
    load $name -silent
    select top cell
    erase *
    catch {cellname delete $name}
    load $name -silent

    foreach shape [dict get $layout shapes] {
        lassign $shape layer x1 y1 x2 y2
        box_at $x1 $y1 $x2 $y2
        paint $layer
    }

    # ports in the stated order
    foreach pin [dict get $layout pins] {
        lassign $pin net layer x1 y1 x2 y2 use direction
        set index [lsearch -exact $portOrder $net]
        if {$index < 0} {
            error "cell $name: pin $net is not among its ports ($portOrder)"
        }
        box_at $x1 $y1 $x2 $y2
        label $net c $layer
        port make [expr {$index + 1}]
        port use $use
        port class $direction
    }

    set width [dict get $layout width]
    set height [dict get $layout height]
    property FIXED_BBOX [rectangle_list [list 0 0 $width $height]]
    foreach {layer rectangle} [dict get $layout hints] {
        property MASKHINTS_$layer [rectangle_list $rectangle]
    }
    property LEFclass $class
    property LEFsite wolay_site
    property LEFsymmetry "X Y"

    # Magic renames a cell to the path it is saved under, so save from inside the folder.
    set outputRoot [file normalize $outputRoot]
    foreach folder {mag gds lef} {
        file mkdir [file join $outputRoot $folder]
    }
    set here [pwd]
    cd [file join $outputRoot mag]
    save $name
    cd $here
    gds write [file join $outputRoot gds $name.gds]
    lef write [file join $outputRoot lef $name.lef]
}

proc wolay::paint::site_lef {path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "VERSION 5.7 ;"
    puts $channel "BUSBITCHARS \"\[\]\" ;"
    puts $channel "DIVIDERCHAR \"/\" ;"
    puts $channel ""
    puts $channel "SITE wolay_site"
    puts $channel "  CLASS CORE ;"
    puts $channel "  SYMMETRY Y ;"
    puts $channel [format "  SIZE %.3f BY %.3f ;" [wolay::rule site_width] [wolay::rule height]]
    puts $channel "END wolay_site"
    puts $channel ""
    puts $channel "END LIBRARY"
    close $channel
}
