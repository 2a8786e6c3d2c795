v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* row_decoder.sch   row decoder, NAND predecode and word-line drivers
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -1400 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -1400 120 0 0 {name=p3 lab=RA0 sim_pinnumber=3}
C {ipin.sym} -1400 160 0 0 {name=p4 lab=RA1 sim_pinnumber=4}
C {ipin.sym} -1400 200 0 0 {name=p5 lab=RA2 sim_pinnumber=5}
C {ipin.sym} -1400 240 0 0 {name=p6 lab=RA3 sim_pinnumber=6}
C {ipin.sym} -1400 280 0 0 {name=p7 lab=WLEN sim_pinnumber=7}
C {opin.sym} -1400 320 0 0 {name=p8 lab=WL0 sim_pinnumber=8}
C {opin.sym} -1400 360 0 0 {name=p9 lab=WL1 sim_pinnumber=9}
C {opin.sym} -1400 400 0 0 {name=p10 lab=WL2 sim_pinnumber=10}
C {opin.sym} -1400 440 0 0 {name=p11 lab=WL3 sim_pinnumber=11}
C {opin.sym} -1400 480 0 0 {name=p12 lab=WL4 sim_pinnumber=12}
C {opin.sym} -1400 520 0 0 {name=p13 lab=WL5 sim_pinnumber=13}
C {opin.sym} -1400 560 0 0 {name=p14 lab=WL6 sim_pinnumber=14}
C {opin.sym} -1400 600 0 0 {name=p15 lab=WL7 sim_pinnumber=15}
C {opin.sym} -1400 640 0 0 {name=p16 lab=WL8 sim_pinnumber=16}
C {opin.sym} -1400 680 0 0 {name=p17 lab=WL9 sim_pinnumber=17}
C {opin.sym} -1400 720 0 0 {name=p18 lab=WL10 sim_pinnumber=18}
C {opin.sym} -1400 760 0 0 {name=p19 lab=WL11 sim_pinnumber=19}
C {opin.sym} -1400 800 0 0 {name=p20 lab=WL12 sim_pinnumber=20}
C {opin.sym} -1400 840 0 0 {name=p21 lab=WL13 sim_pinnumber=21}
C {opin.sym} -1400 880 0 0 {name=p22 lab=WL14 sim_pinnumber=22}
C {opin.sym} -1400 920 0 0 {name=p23 lab=WL15 sim_pinnumber=23}
T {Address complements} -1000 -120 0 0 0.4 0.4 {}
C {row_decoder_inv.sym} -900 0 0 0 {name=xaddress0 wn=1.5u wp=3u}
N -960 0 -980 0 {lab=RA0}
C {lab_pin.sym} -980 0 0 0 {name=l1 sig_type=std_logic lab=RA0}
N -840 0 -820 0 {lab=ra0_n}
C {lab_pin.sym} -820 0 0 1 {name=l2 sig_type=std_logic lab=ra0_n}
C {lab_pin.sym} -900 -40 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {two NAND2 inputs, RA falling is the slow edge} -940 -80 0 0 0.25 0.25 {}
C {row_decoder_inv.sym} -900 160 0 0 {name=xaddress1 wn=1.5u wp=3u}
N -960 160 -980 160 {lab=RA1}
C {lab_pin.sym} -980 160 0 0 {name=l5 sig_type=std_logic lab=RA1}
N -840 160 -820 160 {lab=ra1_n}
C {lab_pin.sym} -820 160 0 1 {name=l6 sig_type=std_logic lab=ra1_n}
C {lab_pin.sym} -900 120 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -900 320 0 0 {name=xaddress2 wn=1.5u wp=3u}
N -960 320 -980 320 {lab=RA2}
C {lab_pin.sym} -980 320 0 0 {name=l9 sig_type=std_logic lab=RA2}
N -840 320 -820 320 {lab=ra2_n}
C {lab_pin.sym} -820 320 0 1 {name=l10 sig_type=std_logic lab=ra2_n}
C {lab_pin.sym} -900 280 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -900 480 0 0 {name=xaddress3 wn=1.5u wp=3u}
N -960 480 -980 480 {lab=RA3}
C {lab_pin.sym} -980 480 0 0 {name=l13 sig_type=std_logic lab=RA3}
N -840 480 -820 480 {lab=ra3_n}
C {lab_pin.sym} -820 480 0 1 {name=l14 sig_type=std_logic lab=ra3_n}
C {lab_pin.sym} -900 440 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 520 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Predecoders, active high} -500 -120 0 0 0.4 0.4 {}
C {row_decoder_nand2.sym} -500 0 0 0 {name=xpre00 wn=2u wp=1.5u}
N -560 -10 -580 -10 {lab=ra0_n}
C {lab_pin.sym} -580 -10 0 0 {name=l17 sig_type=std_logic lab=ra0_n}
N -560 10 -580 10 {lab=ra1_n}
C {lab_pin.sym} -580 10 0 0 {name=l18 sig_type=std_logic lab=ra1_n}
N -440 0 -420 0 {lab=pa0_n}
C {lab_pin.sym} -420 0 0 1 {name=l19 sig_type=std_logic lab=pa0_n}
C {lab_pin.sym} -500 -40 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {light, RA comes from a small cell} -540 -80 0 0 0.25 0.25 {}
C {row_decoder_inv.sym} -200 0 0 0 {name=xpreinv00 wn=2u wp=4u}
N -260 0 -280 0 {lab=pa0_n}
C {lab_pin.sym} -280 0 0 0 {name=l22 sig_type=std_logic lab=pa0_n}
N -140 0 -120 0 {lab=pa0}
C {lab_pin.sym} -120 0 0 1 {name=l23 sig_type=std_logic lab=pa0}
C {lab_pin.sym} -200 -40 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 40 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {four NAND3 inputs and 24 um of line} -240 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=Cwpa0 model=cparasitic C=5f spiceprefix=X}
N 0 -30 0 -50 {lab=pa0}
C {lab_pin.sym} 0 -50 0 1 {name=l26 sig_type=std_logic lab=pa0}
N 0 30 0 50 {lab=VSS}
C {lab_pin.sym} 0 50 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {row_decoder_nand2.sym} -500 160 0 0 {name=xpre01 wn=2u wp=1.5u}
N -560 150 -580 150 {lab=RA0}
C {lab_pin.sym} -580 150 0 0 {name=l28 sig_type=std_logic lab=RA0}
N -560 170 -580 170 {lab=ra1_n}
C {lab_pin.sym} -580 170 0 0 {name=l29 sig_type=std_logic lab=ra1_n}
N -440 160 -420 160 {lab=pa1_n}
C {lab_pin.sym} -420 160 0 1 {name=l30 sig_type=std_logic lab=pa1_n}
C {lab_pin.sym} -500 120 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -200 160 0 0 {name=xpreinv01 wn=2u wp=4u}
N -260 160 -280 160 {lab=pa1_n}
C {lab_pin.sym} -280 160 0 0 {name=l33 sig_type=std_logic lab=pa1_n}
N -140 160 -120 160 {lab=pa1}
C {lab_pin.sym} -120 160 0 1 {name=l34 sig_type=std_logic lab=pa1}
C {lab_pin.sym} -200 120 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=Cwpa1 model=cparasitic C=5f spiceprefix=X}
N 0 130 0 110 {lab=pa1}
C {lab_pin.sym} 0 110 0 1 {name=l37 sig_type=std_logic lab=pa1}
N 0 190 0 210 {lab=VSS}
C {lab_pin.sym} 0 210 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {row_decoder_nand2.sym} -500 320 0 0 {name=xpre02 wn=2u wp=1.5u}
N -560 310 -580 310 {lab=ra0_n}
C {lab_pin.sym} -580 310 0 0 {name=l39 sig_type=std_logic lab=ra0_n}
N -560 330 -580 330 {lab=RA1}
C {lab_pin.sym} -580 330 0 0 {name=l40 sig_type=std_logic lab=RA1}
N -440 320 -420 320 {lab=pa2_n}
C {lab_pin.sym} -420 320 0 1 {name=l41 sig_type=std_logic lab=pa2_n}
C {lab_pin.sym} -500 280 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 360 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -200 320 0 0 {name=xpreinv02 wn=2u wp=4u}
N -260 320 -280 320 {lab=pa2_n}
C {lab_pin.sym} -280 320 0 0 {name=l44 sig_type=std_logic lab=pa2_n}
N -140 320 -120 320 {lab=pa2}
C {lab_pin.sym} -120 320 0 1 {name=l45 sig_type=std_logic lab=pa2}
C {lab_pin.sym} -200 280 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 360 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=Cwpa2 model=cparasitic C=5f spiceprefix=X}
N 0 290 0 270 {lab=pa2}
C {lab_pin.sym} 0 270 0 1 {name=l48 sig_type=std_logic lab=pa2}
N 0 350 0 370 {lab=VSS}
C {lab_pin.sym} 0 370 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {row_decoder_nand2.sym} -500 480 0 0 {name=xpre03 wn=2u wp=1.5u}
N -560 470 -580 470 {lab=RA0}
C {lab_pin.sym} -580 470 0 0 {name=l50 sig_type=std_logic lab=RA0}
N -560 490 -580 490 {lab=RA1}
C {lab_pin.sym} -580 490 0 0 {name=l51 sig_type=std_logic lab=RA1}
N -440 480 -420 480 {lab=pa3_n}
C {lab_pin.sym} -420 480 0 1 {name=l52 sig_type=std_logic lab=pa3_n}
C {lab_pin.sym} -500 440 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 520 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -200 480 0 0 {name=xpreinv03 wn=2u wp=4u}
N -260 480 -280 480 {lab=pa3_n}
C {lab_pin.sym} -280 480 0 0 {name=l55 sig_type=std_logic lab=pa3_n}
N -140 480 -120 480 {lab=pa3}
C {lab_pin.sym} -120 480 0 1 {name=l56 sig_type=std_logic lab=pa3}
C {lab_pin.sym} -200 440 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 520 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=Cwpa3 model=cparasitic C=5f spiceprefix=X}
N 0 450 0 430 {lab=pa3}
C {lab_pin.sym} 0 430 0 1 {name=l59 sig_type=std_logic lab=pa3}
N 0 510 0 530 {lab=VSS}
C {lab_pin.sym} 0 530 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {row_decoder_nand2.sym} -500 640 0 0 {name=xpre10 wn=2u wp=1.5u}
N -560 630 -580 630 {lab=ra2_n}
C {lab_pin.sym} -580 630 0 0 {name=l61 sig_type=std_logic lab=ra2_n}
N -560 650 -580 650 {lab=ra3_n}
C {lab_pin.sym} -580 650 0 0 {name=l62 sig_type=std_logic lab=ra3_n}
N -440 640 -420 640 {lab=pb0_n}
C {lab_pin.sym} -420 640 0 1 {name=l63 sig_type=std_logic lab=pb0_n}
C {lab_pin.sym} -500 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 680 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -200 640 0 0 {name=xpreinv10 wn=2u wp=4u}
N -260 640 -280 640 {lab=pb0_n}
C {lab_pin.sym} -280 640 0 0 {name=l66 sig_type=std_logic lab=pb0_n}
N -140 640 -120 640 {lab=pb0}
C {lab_pin.sym} -120 640 0 1 {name=l67 sig_type=std_logic lab=pb0}
C {lab_pin.sym} -200 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 680 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=Cwpb0 model=cparasitic C=5f spiceprefix=X}
N 0 610 0 590 {lab=pb0}
C {lab_pin.sym} 0 590 0 1 {name=l70 sig_type=std_logic lab=pb0}
N 0 670 0 690 {lab=VSS}
C {lab_pin.sym} 0 690 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {row_decoder_nand2.sym} -500 800 0 0 {name=xpre11 wn=2u wp=1.5u}
N -560 790 -580 790 {lab=RA2}
C {lab_pin.sym} -580 790 0 0 {name=l72 sig_type=std_logic lab=RA2}
N -560 810 -580 810 {lab=ra3_n}
C {lab_pin.sym} -580 810 0 0 {name=l73 sig_type=std_logic lab=ra3_n}
N -440 800 -420 800 {lab=pb1_n}
C {lab_pin.sym} -420 800 0 1 {name=l74 sig_type=std_logic lab=pb1_n}
C {lab_pin.sym} -500 760 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 840 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -200 800 0 0 {name=xpreinv11 wn=2u wp=4u}
N -260 800 -280 800 {lab=pb1_n}
C {lab_pin.sym} -280 800 0 0 {name=l77 sig_type=std_logic lab=pb1_n}
N -140 800 -120 800 {lab=pb1}
C {lab_pin.sym} -120 800 0 1 {name=l78 sig_type=std_logic lab=pb1}
C {lab_pin.sym} -200 760 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 840 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=Cwpb1 model=cparasitic C=5f spiceprefix=X}
N 0 770 0 750 {lab=pb1}
C {lab_pin.sym} 0 750 0 1 {name=l81 sig_type=std_logic lab=pb1}
N 0 830 0 850 {lab=VSS}
C {lab_pin.sym} 0 850 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {row_decoder_nand2.sym} -500 960 0 0 {name=xpre12 wn=2u wp=1.5u}
N -560 950 -580 950 {lab=ra2_n}
C {lab_pin.sym} -580 950 0 0 {name=l83 sig_type=std_logic lab=ra2_n}
N -560 970 -580 970 {lab=RA3}
C {lab_pin.sym} -580 970 0 0 {name=l84 sig_type=std_logic lab=RA3}
N -440 960 -420 960 {lab=pb2_n}
C {lab_pin.sym} -420 960 0 1 {name=l85 sig_type=std_logic lab=pb2_n}
C {lab_pin.sym} -500 920 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 1000 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -200 960 0 0 {name=xpreinv12 wn=2u wp=4u}
N -260 960 -280 960 {lab=pb2_n}
C {lab_pin.sym} -280 960 0 0 {name=l88 sig_type=std_logic lab=pb2_n}
N -140 960 -120 960 {lab=pb2}
C {lab_pin.sym} -120 960 0 1 {name=l89 sig_type=std_logic lab=pb2}
C {lab_pin.sym} -200 920 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 1000 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=Cwpb2 model=cparasitic C=5f spiceprefix=X}
N 0 930 0 910 {lab=pb2}
C {lab_pin.sym} 0 910 0 1 {name=l92 sig_type=std_logic lab=pb2}
N 0 990 0 1010 {lab=VSS}
C {lab_pin.sym} 0 1010 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {row_decoder_nand2.sym} -500 1120 0 0 {name=xpre13 wn=2u wp=1.5u}
N -560 1110 -580 1110 {lab=RA2}
C {lab_pin.sym} -580 1110 0 0 {name=l94 sig_type=std_logic lab=RA2}
N -560 1130 -580 1130 {lab=RA3}
C {lab_pin.sym} -580 1130 0 0 {name=l95 sig_type=std_logic lab=RA3}
N -440 1120 -420 1120 {lab=pb3_n}
C {lab_pin.sym} -420 1120 0 1 {name=l96 sig_type=std_logic lab=pb3_n}
C {lab_pin.sym} -500 1080 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 1160 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -200 1120 0 0 {name=xpreinv13 wn=2u wp=4u}
N -260 1120 -280 1120 {lab=pb3_n}
C {lab_pin.sym} -280 1120 0 0 {name=l99 sig_type=std_logic lab=pb3_n}
N -140 1120 -120 1120 {lab=pb3}
C {lab_pin.sym} -120 1120 0 1 {name=l100 sig_type=std_logic lab=pb3}
C {lab_pin.sym} -200 1080 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 1160 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=Cwpb3 model=cparasitic C=5f spiceprefix=X}
N 0 1090 0 1070 {lab=pb3}
C {lab_pin.sym} 0 1070 0 1 {name=l103 sig_type=std_logic lab=pb3}
N 0 1150 0 1170 {lab=VSS}
C {lab_pin.sym} 0 1170 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {Wire estimate, 24 um of Metal2 at 0.2 fF/um} 40 -100 0 0 0.3 0.3 {}
T {Enable buffer} -1000 900 0 0 0.4 0.4 {}
C {row_decoder_inv.sym} -900 1040 0 0 {name=xenable1 wn=1.5u wp=3u}
N -960 1040 -980 1040 {lab=wlen_d2}
C {lab_pin.sym} -980 1040 0 0 {name=l105 sig_type=std_logic lab=wlen_d2}
T {Enable delay} -1400 900 0 0 0.4 0.4 {}
T {WLEN arrives after the predecode has settled,} -1440 940 0 0 0.25 0.25 {}
T {so a word line of the old row never glitches} -1440 960 0 0 0.25 0.25 {}
C {row_decoder_inv.sym} -1300 1040 0 0 {name=xdelay1 wn=0.5u wp=1u}
N -1360 1040 -1380 1040 {lab=WLEN}
C {lab_pin.sym} -1380 1040 0 0 {name=l305 sig_type=std_logic lab=WLEN}
N -1240 1040 -1220 1040 {lab=wlen_d1}
C {lab_pin.sym} -1220 1040 0 1 {name=l306 sig_type=std_logic lab=wlen_d1}
C {lab_pin.sym} -1300 1000 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 1080 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {row_decoder_inv.sym} -1300 1200 0 0 {name=xdelay2 wn=1u wp=2u}
N -1360 1200 -1380 1200 {lab=wlen_d1}
C {lab_pin.sym} -1380 1200 0 0 {name=l309 sig_type=std_logic lab=wlen_d1}
N -1240 1200 -1220 1200 {lab=wlen_d2}
C {lab_pin.sym} -1220 1200 0 1 {name=l310 sig_type=std_logic lab=wlen_d2}
C {lab_pin.sym} -1300 1160 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 1240 0 1 {name=l312 sig_type=std_logic lab=VSS}
N -840 1040 -820 1040 {lab=wlen_n}
C {lab_pin.sym} -820 1040 0 1 {name=l106 sig_type=std_logic lab=wlen_n}
C {lab_pin.sym} -900 1000 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 1080 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {keeps the WLEN load small} -940 960 0 0 0.25 0.25 {}
C {row_decoder_driver.sym} -900 1200 0 0 {name=xenable2 wn=2.5u wp=5u}
N -960 1200 -980 1200 {lab=wlen_n}
C {lab_pin.sym} -980 1200 0 0 {name=l109 sig_type=std_logic lab=wlen_n}
N -840 1200 -820 1200 {lab=wlen_b}
C {lab_pin.sym} -820 1200 0 1 {name=l110 sig_type=std_logic lab=wlen_b}
C {lab_pin.sym} -900 1160 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 1240 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {sixteen NAND3 inputs} -940 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -700 1200 0 0 {name=Cwlen model=cparasitic C=5f spiceprefix=X}
N -700 1170 -700 1150 {lab=wlen_b}
C {lab_pin.sym} -700 1150 0 1 {name=l113 sig_type=std_logic lab=wlen_b}
N -700 1230 -700 1250 {lab=VSS}
C {lab_pin.sym} -700 1250 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {Row gates and word-line drivers} 300 -120 0 0 0.4 0.4 {}
C {row_decoder_nand3.sym} 400 0 0 0 {name=xrow0 wn=2u wp=1u}
N 340 -20 320 -20 {lab=pa0}
C {lab_pin.sym} 320 -20 0 0 {name=l115 sig_type=std_logic lab=pa0}
N 340 0 320 0 {lab=pb0}
C {lab_pin.sym} 320 0 0 0 {name=l116 sig_type=std_logic lab=pb0}
N 340 20 320 20 {lab=wlen_b}
C {lab_pin.sym} 320 20 0 0 {name=l117 sig_type=std_logic lab=wlen_b}
N 460 0 480 0 {lab=row0_n}
C {lab_pin.sym} 480 0 0 1 {name=l118 sig_type=std_logic lab=row0_n}
C {lab_pin.sym} 400 -40 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 40 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {three in series, drives the word-line driver} 360 -80 0 0 0.25 0.25 {}
C {row_decoder_wordline.sym} 700 0 0 0 {name=xdriver0}
N 640 0 620 0 {lab=row0_n}
C {lab_pin.sym} 620 0 0 0 {name=l121 sig_type=std_logic lab=row0_n}
N 760 0 780 0 {lab=WL0}
C {lab_pin.sym} 780 0 0 1 {name=l122 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 700 -40 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 40 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {16 access gates and 32 um of word line} 660 -80 0 0 0.25 0.25 {}
C {row_decoder_nand3.sym} 400 160 0 0 {name=xrow1 wn=2u wp=1u}
N 340 140 320 140 {lab=pa1}
C {lab_pin.sym} 320 140 0 0 {name=l125 sig_type=std_logic lab=pa1}
N 340 160 320 160 {lab=pb0}
C {lab_pin.sym} 320 160 0 0 {name=l126 sig_type=std_logic lab=pb0}
N 340 180 320 180 {lab=wlen_b}
C {lab_pin.sym} 320 180 0 0 {name=l127 sig_type=std_logic lab=wlen_b}
N 460 160 480 160 {lab=row1_n}
C {lab_pin.sym} 480 160 0 1 {name=l128 sig_type=std_logic lab=row1_n}
C {lab_pin.sym} 400 120 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 200 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 160 0 0 {name=xdriver1}
N 640 160 620 160 {lab=row1_n}
C {lab_pin.sym} 620 160 0 0 {name=l131 sig_type=std_logic lab=row1_n}
N 760 160 780 160 {lab=WL1}
C {lab_pin.sym} 780 160 0 1 {name=l132 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 700 120 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 320 0 0 {name=xrow2 wn=2u wp=1u}
N 340 300 320 300 {lab=pa2}
C {lab_pin.sym} 320 300 0 0 {name=l135 sig_type=std_logic lab=pa2}
N 340 320 320 320 {lab=pb0}
C {lab_pin.sym} 320 320 0 0 {name=l136 sig_type=std_logic lab=pb0}
N 340 340 320 340 {lab=wlen_b}
C {lab_pin.sym} 320 340 0 0 {name=l137 sig_type=std_logic lab=wlen_b}
N 460 320 480 320 {lab=row2_n}
C {lab_pin.sym} 480 320 0 1 {name=l138 sig_type=std_logic lab=row2_n}
C {lab_pin.sym} 400 280 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 360 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 320 0 0 {name=xdriver2}
N 640 320 620 320 {lab=row2_n}
C {lab_pin.sym} 620 320 0 0 {name=l141 sig_type=std_logic lab=row2_n}
N 760 320 780 320 {lab=WL2}
C {lab_pin.sym} 780 320 0 1 {name=l142 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 700 280 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 360 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 480 0 0 {name=xrow3 wn=2u wp=1u}
N 340 460 320 460 {lab=pa3}
C {lab_pin.sym} 320 460 0 0 {name=l145 sig_type=std_logic lab=pa3}
N 340 480 320 480 {lab=pb0}
C {lab_pin.sym} 320 480 0 0 {name=l146 sig_type=std_logic lab=pb0}
N 340 500 320 500 {lab=wlen_b}
C {lab_pin.sym} 320 500 0 0 {name=l147 sig_type=std_logic lab=wlen_b}
N 460 480 480 480 {lab=row3_n}
C {lab_pin.sym} 480 480 0 1 {name=l148 sig_type=std_logic lab=row3_n}
C {lab_pin.sym} 400 440 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 520 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 480 0 0 {name=xdriver3}
N 640 480 620 480 {lab=row3_n}
C {lab_pin.sym} 620 480 0 0 {name=l151 sig_type=std_logic lab=row3_n}
N 760 480 780 480 {lab=WL3}
C {lab_pin.sym} 780 480 0 1 {name=l152 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 700 440 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 520 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 640 0 0 {name=xrow4 wn=2u wp=1u}
N 340 620 320 620 {lab=pa0}
C {lab_pin.sym} 320 620 0 0 {name=l155 sig_type=std_logic lab=pa0}
N 340 640 320 640 {lab=pb1}
C {lab_pin.sym} 320 640 0 0 {name=l156 sig_type=std_logic lab=pb1}
N 340 660 320 660 {lab=wlen_b}
C {lab_pin.sym} 320 660 0 0 {name=l157 sig_type=std_logic lab=wlen_b}
N 460 640 480 640 {lab=row4_n}
C {lab_pin.sym} 480 640 0 1 {name=l158 sig_type=std_logic lab=row4_n}
C {lab_pin.sym} 400 600 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 680 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 640 0 0 {name=xdriver4}
N 640 640 620 640 {lab=row4_n}
C {lab_pin.sym} 620 640 0 0 {name=l161 sig_type=std_logic lab=row4_n}
N 760 640 780 640 {lab=WL4}
C {lab_pin.sym} 780 640 0 1 {name=l162 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 700 600 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 680 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 800 0 0 {name=xrow5 wn=2u wp=1u}
N 340 780 320 780 {lab=pa1}
C {lab_pin.sym} 320 780 0 0 {name=l165 sig_type=std_logic lab=pa1}
N 340 800 320 800 {lab=pb1}
C {lab_pin.sym} 320 800 0 0 {name=l166 sig_type=std_logic lab=pb1}
N 340 820 320 820 {lab=wlen_b}
C {lab_pin.sym} 320 820 0 0 {name=l167 sig_type=std_logic lab=wlen_b}
N 460 800 480 800 {lab=row5_n}
C {lab_pin.sym} 480 800 0 1 {name=l168 sig_type=std_logic lab=row5_n}
C {lab_pin.sym} 400 760 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 840 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 800 0 0 {name=xdriver5}
N 640 800 620 800 {lab=row5_n}
C {lab_pin.sym} 620 800 0 0 {name=l171 sig_type=std_logic lab=row5_n}
N 760 800 780 800 {lab=WL5}
C {lab_pin.sym} 780 800 0 1 {name=l172 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 700 760 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 840 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 960 0 0 {name=xrow6 wn=2u wp=1u}
N 340 940 320 940 {lab=pa2}
C {lab_pin.sym} 320 940 0 0 {name=l175 sig_type=std_logic lab=pa2}
N 340 960 320 960 {lab=pb1}
C {lab_pin.sym} 320 960 0 0 {name=l176 sig_type=std_logic lab=pb1}
N 340 980 320 980 {lab=wlen_b}
C {lab_pin.sym} 320 980 0 0 {name=l177 sig_type=std_logic lab=wlen_b}
N 460 960 480 960 {lab=row6_n}
C {lab_pin.sym} 480 960 0 1 {name=l178 sig_type=std_logic lab=row6_n}
C {lab_pin.sym} 400 920 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1000 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 960 0 0 {name=xdriver6}
N 640 960 620 960 {lab=row6_n}
C {lab_pin.sym} 620 960 0 0 {name=l181 sig_type=std_logic lab=row6_n}
N 760 960 780 960 {lab=WL6}
C {lab_pin.sym} 780 960 0 1 {name=l182 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 700 920 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1000 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 1120 0 0 {name=xrow7 wn=2u wp=1u}
N 340 1100 320 1100 {lab=pa3}
C {lab_pin.sym} 320 1100 0 0 {name=l185 sig_type=std_logic lab=pa3}
N 340 1120 320 1120 {lab=pb1}
C {lab_pin.sym} 320 1120 0 0 {name=l186 sig_type=std_logic lab=pb1}
N 340 1140 320 1140 {lab=wlen_b}
C {lab_pin.sym} 320 1140 0 0 {name=l187 sig_type=std_logic lab=wlen_b}
N 460 1120 480 1120 {lab=row7_n}
C {lab_pin.sym} 480 1120 0 1 {name=l188 sig_type=std_logic lab=row7_n}
C {lab_pin.sym} 400 1080 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1160 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 1120 0 0 {name=xdriver7}
N 640 1120 620 1120 {lab=row7_n}
C {lab_pin.sym} 620 1120 0 0 {name=l191 sig_type=std_logic lab=row7_n}
N 760 1120 780 1120 {lab=WL7}
C {lab_pin.sym} 780 1120 0 1 {name=l192 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 700 1080 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1160 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 1280 0 0 {name=xrow8 wn=2u wp=1u}
N 340 1260 320 1260 {lab=pa0}
C {lab_pin.sym} 320 1260 0 0 {name=l195 sig_type=std_logic lab=pa0}
N 340 1280 320 1280 {lab=pb2}
C {lab_pin.sym} 320 1280 0 0 {name=l196 sig_type=std_logic lab=pb2}
N 340 1300 320 1300 {lab=wlen_b}
C {lab_pin.sym} 320 1300 0 0 {name=l197 sig_type=std_logic lab=wlen_b}
N 460 1280 480 1280 {lab=row8_n}
C {lab_pin.sym} 480 1280 0 1 {name=l198 sig_type=std_logic lab=row8_n}
C {lab_pin.sym} 400 1240 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1320 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 1280 0 0 {name=xdriver8}
N 640 1280 620 1280 {lab=row8_n}
C {lab_pin.sym} 620 1280 0 0 {name=l201 sig_type=std_logic lab=row8_n}
N 760 1280 780 1280 {lab=WL8}
C {lab_pin.sym} 780 1280 0 1 {name=l202 sig_type=std_logic lab=WL8}
C {lab_pin.sym} 700 1240 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1320 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 1440 0 0 {name=xrow9 wn=2u wp=1u}
N 340 1420 320 1420 {lab=pa1}
C {lab_pin.sym} 320 1420 0 0 {name=l205 sig_type=std_logic lab=pa1}
N 340 1440 320 1440 {lab=pb2}
C {lab_pin.sym} 320 1440 0 0 {name=l206 sig_type=std_logic lab=pb2}
N 340 1460 320 1460 {lab=wlen_b}
C {lab_pin.sym} 320 1460 0 0 {name=l207 sig_type=std_logic lab=wlen_b}
N 460 1440 480 1440 {lab=row9_n}
C {lab_pin.sym} 480 1440 0 1 {name=l208 sig_type=std_logic lab=row9_n}
C {lab_pin.sym} 400 1400 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1480 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 1440 0 0 {name=xdriver9}
N 640 1440 620 1440 {lab=row9_n}
C {lab_pin.sym} 620 1440 0 0 {name=l211 sig_type=std_logic lab=row9_n}
N 760 1440 780 1440 {lab=WL9}
C {lab_pin.sym} 780 1440 0 1 {name=l212 sig_type=std_logic lab=WL9}
C {lab_pin.sym} 700 1400 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1480 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 1600 0 0 {name=xrow10 wn=2u wp=1u}
N 340 1580 320 1580 {lab=pa2}
C {lab_pin.sym} 320 1580 0 0 {name=l215 sig_type=std_logic lab=pa2}
N 340 1600 320 1600 {lab=pb2}
C {lab_pin.sym} 320 1600 0 0 {name=l216 sig_type=std_logic lab=pb2}
N 340 1620 320 1620 {lab=wlen_b}
C {lab_pin.sym} 320 1620 0 0 {name=l217 sig_type=std_logic lab=wlen_b}
N 460 1600 480 1600 {lab=row10_n}
C {lab_pin.sym} 480 1600 0 1 {name=l218 sig_type=std_logic lab=row10_n}
C {lab_pin.sym} 400 1560 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1640 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 1600 0 0 {name=xdriver10}
N 640 1600 620 1600 {lab=row10_n}
C {lab_pin.sym} 620 1600 0 0 {name=l221 sig_type=std_logic lab=row10_n}
N 760 1600 780 1600 {lab=WL10}
C {lab_pin.sym} 780 1600 0 1 {name=l222 sig_type=std_logic lab=WL10}
C {lab_pin.sym} 700 1560 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1640 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 1760 0 0 {name=xrow11 wn=2u wp=1u}
N 340 1740 320 1740 {lab=pa3}
C {lab_pin.sym} 320 1740 0 0 {name=l225 sig_type=std_logic lab=pa3}
N 340 1760 320 1760 {lab=pb2}
C {lab_pin.sym} 320 1760 0 0 {name=l226 sig_type=std_logic lab=pb2}
N 340 1780 320 1780 {lab=wlen_b}
C {lab_pin.sym} 320 1780 0 0 {name=l227 sig_type=std_logic lab=wlen_b}
N 460 1760 480 1760 {lab=row11_n}
C {lab_pin.sym} 480 1760 0 1 {name=l228 sig_type=std_logic lab=row11_n}
C {lab_pin.sym} 400 1720 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1800 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 1760 0 0 {name=xdriver11}
N 640 1760 620 1760 {lab=row11_n}
C {lab_pin.sym} 620 1760 0 0 {name=l231 sig_type=std_logic lab=row11_n}
N 760 1760 780 1760 {lab=WL11}
C {lab_pin.sym} 780 1760 0 1 {name=l232 sig_type=std_logic lab=WL11}
C {lab_pin.sym} 700 1720 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1800 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 1920 0 0 {name=xrow12 wn=2u wp=1u}
N 340 1900 320 1900 {lab=pa0}
C {lab_pin.sym} 320 1900 0 0 {name=l235 sig_type=std_logic lab=pa0}
N 340 1920 320 1920 {lab=pb3}
C {lab_pin.sym} 320 1920 0 0 {name=l236 sig_type=std_logic lab=pb3}
N 340 1940 320 1940 {lab=wlen_b}
C {lab_pin.sym} 320 1940 0 0 {name=l237 sig_type=std_logic lab=wlen_b}
N 460 1920 480 1920 {lab=row12_n}
C {lab_pin.sym} 480 1920 0 1 {name=l238 sig_type=std_logic lab=row12_n}
C {lab_pin.sym} 400 1880 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1960 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 1920 0 0 {name=xdriver12}
N 640 1920 620 1920 {lab=row12_n}
C {lab_pin.sym} 620 1920 0 0 {name=l241 sig_type=std_logic lab=row12_n}
N 760 1920 780 1920 {lab=WL12}
C {lab_pin.sym} 780 1920 0 1 {name=l242 sig_type=std_logic lab=WL12}
C {lab_pin.sym} 700 1880 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1960 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 2080 0 0 {name=xrow13 wn=2u wp=1u}
N 340 2060 320 2060 {lab=pa1}
C {lab_pin.sym} 320 2060 0 0 {name=l245 sig_type=std_logic lab=pa1}
N 340 2080 320 2080 {lab=pb3}
C {lab_pin.sym} 320 2080 0 0 {name=l246 sig_type=std_logic lab=pb3}
N 340 2100 320 2100 {lab=wlen_b}
C {lab_pin.sym} 320 2100 0 0 {name=l247 sig_type=std_logic lab=wlen_b}
N 460 2080 480 2080 {lab=row13_n}
C {lab_pin.sym} 480 2080 0 1 {name=l248 sig_type=std_logic lab=row13_n}
C {lab_pin.sym} 400 2040 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2120 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 2080 0 0 {name=xdriver13}
N 640 2080 620 2080 {lab=row13_n}
C {lab_pin.sym} 620 2080 0 0 {name=l251 sig_type=std_logic lab=row13_n}
N 760 2080 780 2080 {lab=WL13}
C {lab_pin.sym} 780 2080 0 1 {name=l252 sig_type=std_logic lab=WL13}
C {lab_pin.sym} 700 2040 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2120 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 2240 0 0 {name=xrow14 wn=2u wp=1u}
N 340 2220 320 2220 {lab=pa2}
C {lab_pin.sym} 320 2220 0 0 {name=l255 sig_type=std_logic lab=pa2}
N 340 2240 320 2240 {lab=pb3}
C {lab_pin.sym} 320 2240 0 0 {name=l256 sig_type=std_logic lab=pb3}
N 340 2260 320 2260 {lab=wlen_b}
C {lab_pin.sym} 320 2260 0 0 {name=l257 sig_type=std_logic lab=wlen_b}
N 460 2240 480 2240 {lab=row14_n}
C {lab_pin.sym} 480 2240 0 1 {name=l258 sig_type=std_logic lab=row14_n}
C {lab_pin.sym} 400 2200 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2280 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 2240 0 0 {name=xdriver14}
N 640 2240 620 2240 {lab=row14_n}
C {lab_pin.sym} 620 2240 0 0 {name=l261 sig_type=std_logic lab=row14_n}
N 760 2240 780 2240 {lab=WL14}
C {lab_pin.sym} 780 2240 0 1 {name=l262 sig_type=std_logic lab=WL14}
C {lab_pin.sym} 700 2200 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2280 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {row_decoder_nand3.sym} 400 2400 0 0 {name=xrow15 wn=2u wp=1u}
N 340 2380 320 2380 {lab=pa3}
C {lab_pin.sym} 320 2380 0 0 {name=l265 sig_type=std_logic lab=pa3}
N 340 2400 320 2400 {lab=pb3}
C {lab_pin.sym} 320 2400 0 0 {name=l266 sig_type=std_logic lab=pb3}
N 340 2420 320 2420 {lab=wlen_b}
C {lab_pin.sym} 320 2420 0 0 {name=l267 sig_type=std_logic lab=wlen_b}
N 460 2400 480 2400 {lab=row15_n}
C {lab_pin.sym} 480 2400 0 1 {name=l268 sig_type=std_logic lab=row15_n}
C {lab_pin.sym} 400 2360 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2440 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {row_decoder_wordline.sym} 700 2400 0 0 {name=xdriver15}
N 640 2400 620 2400 {lab=row15_n}
C {lab_pin.sym} 620 2400 0 0 {name=l271 sig_type=std_logic lab=row15_n}
N 760 2400 780 2400 {lab=WL15}
C {lab_pin.sym} 780 2400 0 1 {name=l272 sig_type=std_logic lab=WL15}
C {lab_pin.sym} 700 2360 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2440 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {The driver chain is one inverter. Three stages were slower at ss_cold.} 300 2600 0 0 0.3 0.3 {}
