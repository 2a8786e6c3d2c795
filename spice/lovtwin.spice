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
.include wires.spice

.subckt lovtwin VDD VSS CLK RST_N REQ ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 VREF
+ DOUT0 DOUT1 DOUT2 DOUT3 VALID READY far_word=15 background=0

* Sequencer
Xctrl VDD VSS CLK RST_N REQ ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 RA0 RA1 RA2 RA3
+ WLEN SEL0 SEL1 EQ_N SAE OLE VALID READY read_ctrl

* Controller to the control-line drivers
Xwire_ctrl_sel0 SEL0 sel0_w VSS wire_ctrl_sel0
Xwire_ctrl_sel1 SEL1 sel1_w VSS wire_ctrl_sel1
Xwire_ctrl_eq_n EQ_N eq_n_w VSS wire_ctrl_eq_n
Xwire_ctrl_sae  SAE  sae_w  VSS wire_ctrl_sae
Xwire_ctrl_ole  OLE  ole_w  VSS wire_ctrl_ole

* Control line drivers, each line runs past four channels
* A select line falls only after a delay cell, so the unselected pair leaves
* its clamp once the word line is up and never floats across the edge. It
* rises at once. The sd1 cell let the pair reach VSS while the word line
* still rose, and a high-resistance cell of it saw 0.247 V in the first
* read after power-up at fs_cold.
Xssel0 sel0_l sel0_w VDD VSS sg13g2_dlygate4sd3_1
Xssel1 sel1_l sel1_w VDD VSS sg13g2_dlygate4sd3_1
Xosel0 sel0_o sel0_w sel0_l VDD VSS sg13g2_or2_1
Xosel1 sel1_o sel1_w sel1_l VDD VSS sg13g2_or2_1
Xdsel0 sel0_d sel0_o VDD VSS sg13g2_buf_4
Xdsel1 sel1_d sel1_o VDD VSS sg13g2_buf_4
Xdeq   eq_n_d eq_n_w VDD VSS sg13g2_buf_4
* SAE passes two delay cells, so the clamps have recovered more of the
* word-line sag when it rises (0.175 V across the cell at ss_cold in place
* of 0.170 V with one sd2 cell). OLE passes one and opens first, which
* only shows the old word until the latch decides.
Xlsae  sae_m  sae_w  VDD VSS sg13g2_dlygate4sd3_1
Xlsae2 sae_l  sae_m  VDD VSS sg13g2_dlygate4sd2_1
Xdsae  sae_d  sae_l  VDD VSS sg13g2_buf_8
Xlole  ole_l  ole_w  VDD VSS sg13g2_dlygate4sd2_1
Xdole  ole_d  ole_l  VDD VSS sg13g2_buf_2

* Control lines, a tap at each multiplexer or channel
Xwire_sel0 sel0_d sel0_0 sel0_1 sel0_2 sel0_3 VSS wire_sel0
Xwire_sel1 sel1_d sel1_0 sel1_1 sel1_2 sel1_3 VSS wire_sel1
Xwire_eq_n eq_n_d eq_n_0 eq_n_1 eq_n_2 eq_n_3 VSS wire_eq_n
Xwire_sae  sae_d  sae_0  sae_1  sae_2  sae_3  VSS wire_sae
Xwire_ole  ole_d  ole_0  ole_1  ole_2  ole_3  VSS wire_ole

* Bias and reference, onto the channels' own buses
Xbias VDD VSS VREF VBP VBN bias
Xwire_vref VREF vref_0 vref_1 vref_2 vref_3 VSS wire_vref
Xwire_vbp  VBP  vbp_0  vbp_1  vbp_2  vbp_3  VSS wire_vbp
Xwire_vbn  VBN  vbn_0  vbn_1  vbn_2  vbn_3  VSS wire_vbn

* Array and row decoder
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VSS array far_word={far_word} background={background}
Xwire_ra0  RA0  ra0_w  VSS wire_ra0
Xwire_ra1  RA1  ra1_w  VSS wire_ra1
Xwire_ra2  RA2  ra2_w  VSS wire_ra2
Xwire_ra3  RA3  ra3_w  VSS wire_ra3
Xwire_wlen WLEN wlen_w VSS wire_wlen
Xdec VDD VSS ra0_w ra1_w ra2_w ra3_w wlen_w
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 row_decoder

* Column multiplexers
Xmux0 VDD VSS BL0  BL1  BL2  BL3  sel0_0 sel1_0 XT0 ST0 XC0 SC0 col_mux
Xmux1 VDD VSS BL4  BL5  BL6  BL7  sel0_1 sel1_1 XT1 ST1 XC1 SC1 col_mux
Xmux2 VDD VSS BL8  BL9  BL10 BL11 sel0_2 sel1_2 XT2 ST2 XC2 SC2 col_mux
Xmux3 VDD VSS BL12 BL13 BL14 BL15 sel0_3 sel1_3 XT3 ST3 XC3 SC3 col_mux

* Multiplexers to channels, force and sense apart
Xwire_xt0 XT0 xt0_c VSS wire_xt0
Xwire_st0 ST0 st0_c VSS wire_st0
Xwire_xc0 XC0 xc0_c VSS wire_xc0
Xwire_sc0 SC0 sc0_c VSS wire_sc0
Xwire_xt1 XT1 xt1_c VSS wire_xt1
Xwire_st1 ST1 st1_c VSS wire_st1
Xwire_xc1 XC1 xc1_c VSS wire_xc1
Xwire_sc1 SC1 sc1_c VSS wire_sc1
Xwire_xt2 XT2 xt2_c VSS wire_xt2
Xwire_st2 ST2 st2_c VSS wire_st2
Xwire_xc2 XC2 xc2_c VSS wire_xc2
Xwire_sc2 SC2 sc2_c VSS wire_sc2
Xwire_xt3 XT3 xt3_c VSS wire_xt3
Xwire_st3 ST3 st3_c VSS wire_st3
Xwire_xc3 XC3 xc3_c VSS wire_xc3
Xwire_sc3 SC3 sc3_c VSS wire_sc3

* Sense channels
Xch0 VDD VSS vref_0 vbp_0 vbn_0 xt0_c st0_c xc0_c sc0_c eq_n_0 sae_0 ole_0 dout0_c
+ sense_channel
Xch1 VDD VSS vref_1 vbp_1 vbn_1 xt1_c st1_c xc1_c sc1_c eq_n_1 sae_1 ole_1 dout1_c
+ sense_channel
Xch2 VDD VSS vref_2 vbp_2 vbn_2 xt2_c st2_c xc2_c sc2_c eq_n_2 sae_2 ole_2 dout2_c
+ sense_channel
Xch3 VDD VSS vref_3 vbp_3 vbn_3 xt3_c st3_c xc3_c sc3_c eq_n_3 sae_3 ole_3 dout3_c
+ sense_channel

* Data out to the macro edge
Xwire_dout0 dout0_c DOUT0 VSS wire_dout0
Xwire_dout1 dout1_c DOUT1 VSS wire_dout1
Xwire_dout2 dout2_c DOUT2 VSS wire_dout2
Xwire_dout3 dout3_c DOUT3 VSS wire_dout3
.ends lovtwin
