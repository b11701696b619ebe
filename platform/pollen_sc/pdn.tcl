# pollen_sc power grid: the cells' met1 rails (followpins) carry VPWR/VGND along the rows; met4 straps,
# one pitch of 28 met4 tracks, tie the rails together and are the block's power pins.
# Widths and pitches come from the template through generated.mk.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

set m4_pitch [expr {28 * $::env(POLLEN_M4_PITCH)}]
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width $::env(POLLEN_RAIL_WIDTH) -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch $m4_pitch -offset [expr {$m4_pitch / 4}]
add_pdn_connect -grid {grid} -layers {met1 met4}
