# Template cells and the per-kind dispatch

namespace eval wolay {}

proc wolay::cell_layout {description} {
    switch -- [dict get $description template] {
        ""   { return [wolay::build_stage_cell $description] }
        tap  { return [wolay::tap_cell $description] }
        fill { return [wolay::fill_cell $description] }
        conb { return [wolay::conb_cell $description] }
    }
    error "cell [dict get $description name]: unknown template"
}

proc wolay::layout_ports {description} {
    return [dict get [wolay::cell_ports $description] order]
}

proc wolay::lef_class {description} {
    switch -- [dict get $description template] {
        ""   { return CORE }
        tap  { return "CORE WELLTAP" }
        fill { return "CORE SPACER" }
        conb { return CORE }
    }
    error "cell [dict get $description name]: unknown template"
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

# Tie cell
# Column 0 holds the diode-connected nMOS (gate and drain on hold) under the pMOS
# that hold turns on to drive HI, and column 1 the nMOS that HI turns on to drive
# LO. hold reaches its gate pad through the contact's li1, and HI through an li1
# bar at the upper pad level, which is also the HI pin.
proc wolay::conb_cell {description} {
    set nFinger $::wolay::wref_n
    set pFinger [format %.3f $::wolay::wref_p]
    set arrangement [dict create columns 2 literals {0 1} names {hold HI} risers {} routes {} \
        n [dict create rail VGND kinds [list [list gate $nFinger] [list gate $nFinger]] \
            heights [list $nFinger $nFinger] nets {hold VGND LO} straps {} \
            contacts [list [list 0 hold $nFinger] [list 1 VGND $nFinger] [list 2 LO $nFinger]]] \
        p [dict create rail VPWR kinds [list [list gate $pFinger] gap] \
            heights [list $pFinger 0] nets {HI VPWR ""} straps {} \
            contacts [list [list 0 HI $pFinger] [list 1 VPWR $pFinger]]]]
    set width [format %.3f [expr {[wolay::position_x 2] + [wolay::rule site_width]}]]

    set layout [dict create name [dict get $description name] shapes {} pins {} hints {}]
    wolay::frame layout $width logic
    wolay::paint_diffusion layout $arrangement
    wolay::paint_gates layout $description $arrangement
    wolay::paint_contacts layout $description $arrangement

    # hold to its pad, HI to its pad
    set half [expr {[wolay::rule licon_size] / 2.0}]
    set x [wolay::position_x 0]
    set liTop [expr {[wolay::rule n_bottom] + $nFinger - [wolay::rule licon_diff_end] + [wolay::rule li_end]}]
    wolay::shape layout li [expr {$x - $half}] $liTop [expr {$x + $half}] [wolay::rule pad_lower_li_high]
    set padX [expr {[wolay::position_x 1] + [wolay::rule column_pitch]}]
    set padHalf [expr {[wolay::rule pad_li_width] / 2.0}]
    set low [wolay::rule pad_upper_li_low]
    set high [wolay::rule pad_upper_li_high]
    set pBottom [expr {[wolay::rule p_top] - $pFinger + [wolay::rule licon_diff_end] - [wolay::rule li_end]}]
    wolay::shape layout li [expr {$x - $half}] $low [expr {$x + $half}] $pBottom
    wolay::shape layout li [expr {$x - $half}] $low [expr {$padX + $padHalf}] $high
    wolay::pin layout HI li [expr {$x - $half}] $low [expr {$padX + $padHalf}] $high signal output
    return $layout
}