# ---------------------------------------------------------------------------
# read_ctrl.sdc   read_ctrl at 500 MHz, both clock edges
# ---------------------------------------------------------------------------
current_design read_ctrl

# Clock
# The period is written as a number, because the platform reads it from this
# line for synthesis.
create_clock -name clk -period 2.0 [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Drivers, as in the path bench
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {RST_N REQ ADDR*}]

# Loads, the control line drivers and the decoder inputs
# Each RA bit drives an inverter and two NAND2 of the decoder.
set_load 0.020 [get_ports RA*]
set_load 0.005 [get_ports WLEN]
set_load 0.005 [get_ports {SEL0 SEL1}]
set_load 0.005 [get_ports EQ_N]
set_load 0.010 [get_ports SAE]
set_load 0.005 [get_ports OLE]
set_load 0.010 [get_ports VALID]
set_load 0.010 [get_ports READY]

# Inputs
# The path bench moves REQ and ADDR half a cycle after the rising edge and
# releases RST_N a quarter cycle after it, through buffers like the clock's.
set_input_delay -clock clk -max 1.2 [get_ports {REQ ADDR*}]
set_input_delay -clock clk -min 0.8 [get_ports {REQ ADDR*}]
set_input_delay -clock clk -max 0.6 [get_ports RST_N]
set_input_delay -clock clk -min 0.4 [get_ports RST_N]

# Outputs
# Every control line must settle within half a cycle of the edge that
# launches it, so it is steady at the next edge of either polarity. EQ_N is
# launched by both edges. READY goes only to the host, which samples it with
# REQ at the next rising edge, so it is timed over the whole cycle.
set controls [get_ports {RA* WLEN SEL0 SEL1 EQ_N SAE OLE VALID}]
set_output_delay -clock clk 0.0 [all_outputs]
set_output_delay -clock clk 0.0 -clock_fall -add_delay $controls
