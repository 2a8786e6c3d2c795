Read voltage near its floor on the extracted channel
====================================================

On the extracted channel the read voltage at SAE is 0.155 V at ss_cold
against 0.161 V on the schematic, 5 mV over the floor of 0.15 V (whole
sign-off run and `signoff sim --schematic`, path bench).

Cause: the bit line has not recovered its sag by SAE. The low-resistance
cell's current step is taken by the cascode alone until the OTA catches
up, and 1.5 ns after the word line the line is still 32 mV low at ss_cold
on the schematic and 38 mV on the extracted clamp (loop bench,
vbl_sae_mv). Extraction adds capacitance at the cascode gate and at X.

Trials on the loop bench at ss_cold and ff_hot, schematic:

=================================  ===========  ===============  ==========
Clamp                              vbl_sae_mv   phase margin     supply
=================================  ===========  ===============  ==========
12 uA bleed, 5 uA tail (kept)      32.4         65.1 deg         717 uA
16 uA bleed                        28.9         67.6 deg         +64 uA
7 uA tail                          23.3         59.2 deg         +32 uA
16 uA bleed and 7 uA tail          20.4         61.3 deg         +96 uA
37.5 fF compensation capacitor     32.8         49.9 deg         0
=================================  ===========  ===============  ==========

The faster clamps need 32 uA to 96 uA more at tt, where the supply current
is 717 uA against 800 uA, and extraction takes about 4 degrees of margin
off the 7 uA tail. The clamp stays as it is and the margin stands as an
open item.
