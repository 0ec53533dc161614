# Template cells and the per-kind dispatch

namespace eval wolay {}

proc wolay::cell_layout {description} {
    switch -- [dict get $description template] {
        ""   { return [wolay::build_stage_cell $description] }
        tap  { return [wolay::tap_cell $description] }
        fill { return [wolay::fill_cell $description] }
    }
    error "cell [dict get $description name]: unknown template"
}

proc wolay::layout_ports {description} {
    switch -- [dict get $description template] {
        ""   { return [dict get [wolay::cell_ports $description] order] }
        tap  { return {VGND VPWR} }
        fill { return $::wolay::port_rails }
    }
}

proc wolay::lef_class {description} {
    switch -- [dict get $description template] {
        ""   { return CORE }
        tap  { return "CORE WELLTAP" }
        fill { return "CORE SPACER" }
    }
}

# One site with an n-tap under VPWR and a p-tap under VGND, each strapped to its rail
proc wolay::tap_cell {description} {
    set width [wolay::rule site_width]
    set height [wolay::rule height]
    set layout [dict create name [dict get $description name] shapes {} pins {} hints {}]
    wolay::frame layout $width tap
    set x [expr {$width / 2.0}]
    set half [expr {[wolay::rule licon_size] / 2.0}]
    set low [wolay::rule tap_low]
    set high [expr {$low + [wolay::rule tap_length]}]
    set end [wolay::rule licon_tap_end]
    foreach {diff contact y0 y1 railY} [list \
            psubdiff psubdiffcont $low $high 0 \
            nsubdiff nsubdiffcont [expr {$height - $high}] [expr {$height - $low}] $height] {
        wolay::shape layout $diff [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        wolay::shape layout $contact [expr {$x - $half}] [expr {$y0 + $end}] [expr {$x + $half}] [expr {$y1 - $end}]
        wolay::shape layout li [expr {$x - $half}] [expr {min($y0, $railY)}] [expr {$x + $half}] [expr {max($y1, $railY)}]
    }
    return $layout
}

proc wolay::fill_cell {description} {
    set layout [dict create name [dict get $description name] shapes {} pins {} hints {}]
    wolay::frame layout [wolay::rule site_width] fill
    return $layout
}
