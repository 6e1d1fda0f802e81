#-----------------------------------------------------------------------
# write_pump_ctrl_cdl.tcl
# OpenROAD netlist of pump_ctrl with supplies connected
#-----------------------------------------------------------------------

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# ------------------------------------------------------------ read
read_lef     $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef     $cells/lef/sky130_fd_sc_hd.lef
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design  pump_ctrl

# ------------------------------------------------------------ supplies
add_global_connection -net vdd -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect

# ------------------------------------------------------------ write
write_cdl -masters $cells/cdl/sky130_fd_sc_hd.cdl $::env(CDL)
exit
