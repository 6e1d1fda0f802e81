#-----------------------------------------------------------------------
# pdn.tcl
# Power grid of pump_ctrl on the RTL's vdd and vss
#-----------------------------------------------------------------------

# ------------------------------------------------------------ global connections
# The RTL's own vdd and vss ports become the grid's nets, so the block
# keeps the supply names of spice/pump_ctrl.spice.
add_global_connection -net {vdd} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {vdd} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# ------------------------------------------------------------ voltage domain
set_voltage_domain -name {CORE} -power {vdd} -ground {vss}

# ------------------------------------------------------------ standard cell grid
# The stock 27 um strap pitch does not fit the 29 um core, so the straps
# are set at half that.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44}  -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.60} -offset {3.40}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {13.60} -offset {3.40}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
