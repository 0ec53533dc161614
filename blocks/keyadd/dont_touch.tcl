# Supply pins first, because global_connect passes over a dont_touch instance
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# Instances and signal nets
# A dont_touch supply net would stop the power grid, so VPWR and VGND stay free.
set block [ord::get_db_block]
set kept_instances 0
foreach instance [$block getInsts] {
    $instance setDoNotTouch true
    incr kept_instances
}
set kept_nets 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    $net setDoNotTouch true
    incr kept_nets
}
puts "dont_touch: $kept_instances instances, $kept_nets signal nets"
