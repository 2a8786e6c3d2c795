* ---------------------------------------------------------------------------
* lovtwin.spice   Lovtwin read path, top level
* ---------------------------------------------------------------------------
.include bitcell.spice
.include array.spice
.include clamp.spice
.include preamp.spice
.include sense_latch.spice
.include bias.spice
.include sense_channel.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/col_mux.spice
.include ../build/netlist/read_ctrl.spice

.subckt lovtwin VDD VSS CLK RST_N REQ ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 VREF
+ DOUT0 DOUT1 DOUT2 DOUT3 VALID READY far_word=15 background=0

* Sequencer
Xctrl VDD VSS CLK RST_N REQ ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 RA0 RA1 RA2 RA3
+ WLEN SEL0 SEL1 EQ_N SAE OLE VALID READY read_ctrl

* Control line drivers, each line runs past four channels
* A select line falls only after a delay cell, so the unselected pair leaves
* its clamp once the word line is up and never floats across the edge. It
* rises at once.
Xssel0 sel0_l SEL0 VDD VSS sg13g2_dlygate4sd1_1
Xssel1 sel1_l SEL1 VDD VSS sg13g2_dlygate4sd1_1
Xosel0 sel0_o SEL0 sel0_l VDD VSS sg13g2_or2_1
Xosel1 sel1_o SEL1 sel1_l VDD VSS sg13g2_or2_1
Xdsel0 sel0_d sel0_o VDD VSS sg13g2_buf_4
Xdsel1 sel1_d sel1_o VDD VSS sg13g2_buf_4
Xdeq   eq_n_d EQ_N VDD VSS sg13g2_buf_4
Xdsae  sae_d  SAE  VDD VSS sg13g2_buf_8
Xdole  ole_d  OLE  VDD VSS sg13g2_buf_2

* Bias and reference
Xbias VDD VSS VREF VBP VBN bias

* Array and row decoder
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VSS array far_word={far_word} background={background}
Xdec VDD VSS RA0 RA1 RA2 RA3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 row_decoder

* Column multiplexers and sense channels
Xmux0 VDD VSS BL0  BL1  BL2  BL3  sel0_d sel1_d XT0 ST0 XC0 SC0 col_mux
Xmux1 VDD VSS BL4  BL5  BL6  BL7  sel0_d sel1_d XT1 ST1 XC1 SC1 col_mux
Xmux2 VDD VSS BL8  BL9  BL10 BL11 sel0_d sel1_d XT2 ST2 XC2 SC2 col_mux
Xmux3 VDD VSS BL12 BL13 BL14 BL15 sel0_d sel1_d XT3 ST3 XC3 SC3 col_mux

Xch0 VDD VSS VREF VBP VBN XT0 ST0 XC0 SC0 eq_n_d sae_d ole_d DOUT0 sense_channel
Xch1 VDD VSS VREF VBP VBN XT1 ST1 XC1 SC1 eq_n_d sae_d ole_d DOUT1 sense_channel
Xch2 VDD VSS VREF VBP VBN XT2 ST2 XC2 SC2 eq_n_d sae_d ole_d DOUT2 sense_channel
Xch3 VDD VSS VREF VBP VBN XT3 ST3 XC3 SC3 eq_n_d sae_d ole_d DOUT3 sense_channel
.ends lovtwin
