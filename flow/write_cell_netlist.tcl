# 6_final.v leaves out the physical-only cells (taps, fill and any decaps), so
# the netlist for the powerdown bench is written again with every placed cell
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
