# ---------------------------------------------------------------------------
# final_netlist.tcl   routed controller netlist to Yosys JSON
# ---------------------------------------------------------------------------
yosys -import

# Kit cells as black boxes, so every instance keeps its cell and pins
read_liberty -lib $::env(LIBERTY)
read_verilog $::env(NETLIST)
hierarchy -check -top $::env(TOP)

write_json $::env(JSON)
