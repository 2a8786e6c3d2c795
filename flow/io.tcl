# ---------------------------------------------------------------------------
# io.tcl   controller pins on the edges the floorplan gives
# ---------------------------------------------------------------------------
# East against the decoder and the select drivers
set_io_pin_constraint -region right:* -pin_names {RA[0] RA[1] RA[2] RA[3] WLEN SEL0 SEL1}

# South against the channel drivers
set_io_pin_constraint -region bottom:* -pin_names {EQ_N SAE OLE}

# West, the macro's own pins
set_io_pin_constraint -region left:* -pin_names {CLK RST_N REQ ADDR[0] ADDR[1] ADDR[2] ADDR[3] ADDR[4] VALID READY}
