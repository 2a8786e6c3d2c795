* ---------------------------------------------------------------------------
* sense_channel.spice   two clamps, preamplifier, latch and output latch
* ---------------------------------------------------------------------------

.subckt sense_channel VDD VSS VREF VBP VBN XT ST XC SC EQ_N SAE OLE DOUT

* ----- clamps --------------------------------------------------------------
Xclamp_t  VDD VSS VREF VBP VBN XT ST INT clamp
Xclamp_c  VDD VSS VREF VBP VBN XC SC INC clamp

* ----- preamplifier and latch ----------------------------------------------
Xpre      VDD VSS INT INC EQ_N OUTP OUTN preamp
Xlatch    VDD VSS OUTP OUTN SAE Q QB sense_latch

* ----- output latch and driver ---------------------------------------------
Xhold     QH Q OLE VDD VSS sg13g2_dlhq_1
Xdrive    DOUT QH VDD VSS sg13g2_buf_2

.ends sense_channel
