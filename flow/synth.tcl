# ==============================================================================
# synth.tcl    SAR logic to sky130_fd_sc_hd gates
# ==============================================================================
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ------------------------------------------------------------------------------
# Read and synthesise
# ------------------------------------------------------------------------------
read_slang rtl/sar_logic.sv
synth -top sar_logic -flatten

# ------------------------------------------------------------------------------
# Map to the kit's cells
# ------------------------------------------------------------------------------
# The lpflow cells are isolation and retention cells, which abc would otherwise
# take for ordinary gates.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# A constant output (dnt) gets a tie cell, because SPICE could join it to vss
# only through a 0 V source.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# short numbered names for the nets and cells that abc made
yosys rename -enumerate

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
file mkdir build/synth
write_json build/synth/sar_logic.json
tee -o build/synth/stat.txt stat -liberty $liberty
