#-----------------------------------------------------------------------
# synth_pump_ctrl.tcl
# Yosys mapping of pump_ctrl to sky130_fd_sc_hd
#-----------------------------------------------------------------------

set liberty $::env(LIBERTY)
set source  $::env(RTL)
set netlist $::env(NETLIST)

# ------------------------------------------------------------ elaborate
# The cells are read as black boxes so that check knows their pin directions.
yosys read_liberty -lib $liberty
yosys read_slang $source --top pump_ctrl
yosys hierarchy -check -top pump_ctrl
yosys synth -top pump_ctrl -flatten

# ------------------------------------------------------------ map to cells
yosys dfflibmap -liberty $liberty
# Low-power isolation cells are kept out, because abc would otherwise pick them.
yosys abc -liberty $liberty -dont_use *lpflow*
# abc drives each flop reset from its own copy of the run gate.
yosys opt_merge -share_all
yosys opt_clean -purge

# The clock gate drives the clock pins of both skip flops, and abc picks
# the weakest AND for area. It is sized up to and2_4 here, so the flops
# get a sharp clock edge, as a clock tree would give them.
yosys select -assert-count 1 w:gated_clk %ci1 t:sky130_fd_sc_hd__and2_* %i
yosys chtype -set sky130_fd_sc_hd__and2_4 w:gated_clk %ci1 t:sky130_fd_sc_hd__and2_* %i
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets
yosys opt_clean -purge

# ------------------------------------------------------------ write
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
