# ---------------------------------------------------------------------------
# synth.tcl   read_ctrl to sg13g2_stdcell, typical library
# ---------------------------------------------------------------------------
yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/read_ctrl.sv
hierarchy -check -top read_ctrl
synth -top read_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# two ports on one net, such as SAE and OLE, get a buffer each
insbuf -buf sg13g2_buf_1 A X
opt_clean

stat -liberty $liberty
write_json build/read_ctrl.json
write_verilog -noattr build/read_ctrl_synth.v
