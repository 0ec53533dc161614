# Global connections
# keyadd's instances are dont_touch, which global_connect passes over, so the
# block connects them itself before it sets dont_touch. These connect what the
# flow adds (taps and fill).
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# Core grid
# Rows are 4.08 um and alternate in flip, so each net's followpins repeat every
# 8.16 um. met4 and met5 straps are close enough that a core of a few rows
# holds a pair of each.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {8.16} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.800} -offset {3.450}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {13.600} -offset {3.400}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
