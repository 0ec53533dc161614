# Layout rule table: every dimension the layout uses, in um, with its source

namespace eval wolay::rules {
    variable value
    variable source
    variable order {}
}

proc wolay::rules::define {name number origin} {
    variable value
    variable source
    variable order
    if {[info exists value($name)]} {
        error "rule $name is defined twice"
    }
    set value($name) $number
    set source($name) $origin
    lappend order $name
}

proc wolay::rules::derive {name expression origin} {
    define $name [format %.3f [uplevel 1 [list expr $expression]]] $origin
}

proc wolay::rule {name} {
    upvar #0 wolay::rules::value value
    if {![info exists value($name)]} {
        error "no rule '$name' in the rule table"
    }
    return $value($name)
}

namespace eval wolay::rules {

    # Kit rules (SkyWater SKY130 periphery rules)
    define grid            0.005 "manufacturing grid"
    define poly_width      0.15  "poly.1a, and the gate length L"
    define poly_space      0.21  "poly.2"
    define poly_overhang   0.13  "poly.8, poly past the channel"
    define diff_overhang   0.25  "poly.7, diffusion past the gate"
    define diff_space      0.27  "difftap.3"
    define licon_size      0.17  "licon.1"
    define licon_space     0.17  "licon.2"
    define licon_diff      0.04  "licon.5a, diffusion around a contact"
    define licon_diff_end  0.06  "licon.5c, on one pair of sides"
    define licon_tap_end   0.12  "licon.7, tap around a contact on one pair of sides"
    define licon_gate      0.055 "licon.11, diffusion contact to gate"
    define licon_poly      0.05  "licon.8, poly around a poly contact"
    define licon_poly_end  0.08  "licon.8a, on one pair of sides"
    define polycon_diff    0.19  "licon.14, poly contact to diffusion"
    define polycon_pdiff   0.235 "licon.9 with psd.5a, poly contact to p diffusion"
    define li_width        0.17  "li.1"
    define li_space        0.17  "li.3"
    define li_end          0.08  "li.5, li1 past a contact on one pair of sides"
    define mcon_size       0.17  "ct.1"
    define mcon_space      0.19  "ct.2"
    define m1_width        0.14  "m1.1"
    define m1_space        0.14  "m1.2"
    define m1_mcon         0.03  "m1.4, met1 around mcon"
    define m1_mcon_end     0.06  "m1.5, on one pair of sides"
    define nwell_pdiff     0.18  "difftap.8, n-well around p diffusion"
    define nwell_ndiff     0.34  "difftap.9, n-well to n diffusion"
    define implant_diff    0.125 "nsd.5a and psd.5a, implant around diffusion"
    define lvtn_gate       0.18  "lvtn.4b, LVTN around an lvt gate"
    define nfet_least      0.42  "difftap.2; the standard-cell 0.36 um exemption covers only nfet_01v8 and pfet_01v8, and the nfet_01v8_lvt model bins start at 0.42 um"
    define pfet_least      0.42  "difftap.2"

    # Template
    define height          4.08  "12 met1 tracks at 0.34 um"
    define site_width      0.46  "li1 and met2 pitch"
    define track_pitch     0.34  "met1 track pitch"
    define track_offset    0.17  "first met1 track above the cell edge"
    define rail_width      0.48  "met1 rails, centred on the top and bottom edges"
    define rail_li_width   0.17  "li1 under each rail, one li1 width"
    define well_overhang   0.19  "n-well and implants past the top and bottom edges, so flipped rows overlap"
    derive edge_diff       {$value(rail_li_width) / 2 + $value(li_space) + $value(li_end) - $value(licon_diff_end)} "a contact's li1 clears the rail li1 by li.3, which also keeps the diffusion over half of difftap.3 from the edge"

    # Columns
    # Gates sit on site centres and diffusion contacts on site edges, so a gate, a
    # contact and both licon.11 gaps fit in half a site.
    derive column_pitch    {$value(site_width) / 2} "half a site between a gate and its contact"
    derive contact_gate    {$value(licon_size) / 2 + $value(licon_gate) + $value(poly_width) / 2} "licon.1, licon.11 and poly.1a; must not exceed column_pitch"
    derive diff_end        {$value(licon_size) / 2 + $value(licon_diff)} "licon.1 and licon.5a at the ends of a diffusion"
    derive first_contact   {$value(site_width)} "one site from the left edge, so the diffusion end clears half of difftap.3"

    # Gate contacts
    # Neighbouring gates cannot both put a poly pad at one height, because two pads
    # 0.27 um wide on a 0.46 um pitch are closer than poly.2. Pads alternate between
    # a lower and an upper level.
    derive pad_poly_width  {$value(licon_size) + 2 * $value(licon_poly)} "licon.8 across the gate"
    derive pad_poly_height {$value(licon_size) + 2 * $value(licon_poly_end)} "licon.8a along the gate"
    derive pad_li_width    {$value(licon_size) + 2 * $value(li_end)} "li.5 across, so li1 clears the contact strips below by li.3"
    derive pad_to_ndiff    {$value(polycon_diff) + $value(licon_size) / 2} "licon.14, from the n row to the lower pad centre"
    derive pad_to_pdiff    {$value(polycon_pdiff) + $value(licon_size) / 2} "licon.9, from the p row to the upper pad centre"
    derive pad_levels      {$value(pad_poly_height) + $value(poly_space)} "poly.2 between the pads of neighbouring gates"
    derive channel         {$value(pad_to_ndiff) + $value(pad_levels) + $value(pad_to_pdiff)} "both pad levels and their clearances to the rows"

    # Rows
    derive p_top           {$value(height) - $value(edge_diff)} "top of the p diffusion"
    derive n_bottom        {$value(edge_diff)} "bottom of the n diffusion"

    # Internal met1
    derive strap_height    {$value(mcon_size) + 2 * $value(m1_mcon)} "ct.1 and m1.4 across a met1 strap"
    derive strap_pitch     {$value(strap_height) + $value(m1_space)} "m1.2 between straps"
    derive strap_low       {$value(rail_width) / 2 + $value(m1_space) + $value(strap_height) / 2} "m1.2 above the VGND rail"
    derive strap_high      {$value(height) - $value(strap_low)} "m1.2 below the VPWR rail"
    derive riser_width     {$value(mcon_size)} "met1 joining the output straps of the two rows"

    # Taps
    derive tap_low         {$value(edge_diff)} "p-tap bottom, as the n row"
    define tap_area        0.07011 "nsd.10b and psd.10b, least tap area"
    derive tap_length      {max($value(licon_size) + 2 * $value(licon_tap_end), $value(grid) * ceil($value(tap_area) / $value(licon_size) / $value(grid)))} "licon.7 at both ends, or longer to reach tap_area at one contact's width"
    derive tap_island      {$value(tap_low) + $value(tap_length) + $value(implant_diff)} "implant island around each tap, nsd.5a and psd.5a"
    define tap_distance    15.0  "latch-up rule, signoff's tap_distance_um on sky130"
}

# Rows that depend on the reference width
# The nwell edge is placed so that the p row holds Wref,p in one finger.
proc wolay::rules::place_rows {wref_p} {
    variable value
    foreach name {p_finger p_bottom pad_upper pad_lower n_top n_finger nwell_edge implant_edge pad_lower_track pad_upper_track li_reach_n li_reach_p} {
        if {[info exists value($name)]} {
            error "rows are already placed"
        }
    }
    derive p_finger     {$wref_p} "Wref,p, so the reference pMOS is one finger"
    derive p_bottom     {$value(p_top) - $value(p_finger)} "bottom of the p diffusion"
    derive pad_upper    {$value(p_bottom) - $value(pad_to_pdiff)} "upper gate pad level"
    derive pad_lower    {$value(pad_upper) - $value(pad_levels)} "lower gate pad level"
    derive n_top        {$value(pad_lower) - $value(pad_to_ndiff)} "top of the n diffusion"
    derive n_finger     {$value(n_top) - $value(n_bottom)} "largest nMOS finger"
    derive nwell_edge   {$value(p_bottom) - $value(nwell_pdiff)} "difftap.8 below the p diffusion"
    derive implant_edge {$value(nwell_edge)} "NSDM meets PSDM at the n-well edge"
    if {$value(n_finger) < $value(nfet_least)} {
        error "Wref,p $wref_p um leaves an n row of $value(n_finger) um, under the least nMOS width"
    }
    if {$value(nwell_edge) - $value(n_top) < $value(nwell_ndiff)} {
        error "n-well edge is closer than difftap.9 to the n row"
    }
    if {$value(contact_gate) > $value(column_pitch)} {
        error "a contact and a gate do not fit in half a site"
    }
    pin_track pad_lower {$value(n_top) - $value(licon_diff_end) + $value(li_end) + $value(li_space)} {$value(p_bottom)}
    pin_track pad_upper {$value(n_top)} {$value(p_bottom) + $value(licon_diff_end) - $value(li_end) - $value(li_space)}
    if {$value(pad_upper_li_low) - $value(pad_lower_li_high) < $value(li_space) - 1e-9} {
        error "the li1 of the two gate pad levels are closer than li.3"
    }
    derive li_reach_n   {$value(pad_lower_li_low) - $value(li_space)} "highest contact li1 over the n row, li.3 below the lower pads"
    derive li_reach_p   {$value(pad_upper_li_high) + $value(li_space)} "lowest contact li1 over the p row, li.3 above the upper pads"
}

# Pins sit where a met1 track crosses li1, so each pad level's li1 is stretched over
# the nearest met1 track that keeps li.3 to the diffusion contacts.
proc wolay::rules::pin_track {level lowExpression highExpression} {
    variable value
    set low [uplevel 1 [list expr $lowExpression]]
    set high [uplevel 1 [list expr $highExpression]]
    set half [expr {$value(li_width) / 2.0}]
    set centre $value($level)
    set best ""
    for {set track 0} {$track < round($value(height) / $value(track_pitch))} {incr track} {
        set y [expr {$value(track_offset) + $track * $value(track_pitch)}]
        set bottom [expr {min($centre, $y) - $half}]
        set top [expr {max($centre, $y) + $half}]
        if {$bottom < $low - 1e-9 || $top > $high + 1e-9} {
            continue
        }
        if {$best eq "" || abs($y - $centre) < abs($best - $centre)} {
            set best $y
        }
    }
    if {$best eq ""} {
        error "no met1 track can reach the $level gate pads"
    }
    derive ${level}_track   {$best} "met1 track over the $level gate pads"
    derive ${level}_li_low  {min($value($level), $best) - $value(li_width) / 2} "li1 of the $level pads, down to cover its track"
    derive ${level}_li_high {max($value($level), $best) + $value(li_width) / 2} "li1 of the $level pads, up to cover its track"
}

# Table of rules as text, for the datasheets and the README
proc wolay::rules::table {} {
    variable value
    variable source
    variable order
    set lines {}
    foreach name $order {
        lappend lines [list $name $value($name) $source($name)]
    }
    return $lines
}
