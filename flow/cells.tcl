# ----------------------------------------------------------------------------
#  cells.tcl   pips_ctrl to sky130_fd_sc_hd cells for the decks
# ----------------------------------------------------------------------------

yosys -import

set lib $::env(CELL_LIB)
set out $::env(CELL_OUT)

read_slang rtl/pips_ctrl.sv --top pips_ctrl
setattr -unset init

synth -top pips_ctrl -flatten

# Mapping, without the kit's probe and multi-supply cells
dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# The cells' pin directions, for the netlist writer
read_liberty -lib $lib
check -assert
tee -o $out.stat stat -liberty $lib
write_json $out.json
