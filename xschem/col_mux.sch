v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* col_mux.sch   column-pair multiplexer, force and sense gates
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -600 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -600 120 0 0 {name=p3 lab=BL0 sim_pinnumber=3}
C {iopin.sym} -600 160 0 0 {name=p4 lab=BL1 sim_pinnumber=4}
C {iopin.sym} -600 200 0 0 {name=p5 lab=BL2 sim_pinnumber=5}
C {iopin.sym} -600 240 0 0 {name=p6 lab=BL3 sim_pinnumber=6}
C {ipin.sym} -600 280 0 0 {name=p7 lab=SEL0 sim_pinnumber=7}
C {ipin.sym} -600 320 0 0 {name=p8 lab=SEL1 sim_pinnumber=8}
C {iopin.sym} -600 360 0 0 {name=p9 lab=XT sim_pinnumber=9}
C {iopin.sym} -600 400 0 0 {name=p10 lab=ST sim_pinnumber=10}
C {iopin.sym} -600 440 0 0 {name=p11 lab=XC sim_pinnumber=11}
C {iopin.sym} -600 480 0 0 {name=p12 lab=SC sim_pinnumber=12}
T {Select complements} -400 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N -320 -60 -340 -60 {lab=SEL0}
C {lab_pin.sym} -340 -60 0 0 {name=l1 sig_type=std_logic lab=SEL0}
N -280 -90 -280 -110 {lab=VDD}
C {lab_pin.sym} -280 -110 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -280 -30 -280 -10 {lab=sel0_n}
C {lab_pin.sym} -280 -10 0 1 {name=l3 sig_type=std_logic lab=sel0_n}
C {lab_pin.sym} -280 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {threshold near 0.45 V, so the hold switch turns on} -250 -90 0 0 0.25 0.25 {}
T {only after the force gate is off} -250 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N -320 100 -340 100 {lab=SEL0}
C {lab_pin.sym} -340 100 0 0 {name=l5 sig_type=std_logic lab=SEL0}
N -280 70 -280 50 {lab=sel0_n}
C {lab_pin.sym} -280 50 0 1 {name=l6 sig_type=std_logic lab=sel0_n}
N -280 130 -280 150 {lab=VSS}
C {lab_pin.sym} -280 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 240 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N -320 240 -340 240 {lab=SEL1}
C {lab_pin.sym} -340 240 0 0 {name=l9 sig_type=std_logic lab=SEL1}
N -280 210 -280 190 {lab=VDD}
C {lab_pin.sym} -280 190 0 1 {name=l10 sig_type=std_logic lab=VDD}
N -280 270 -280 290 {lab=sel1_n}
C {lab_pin.sym} -280 290 0 1 {name=l11 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} -280 240 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N -320 400 -340 400 {lab=SEL1}
C {lab_pin.sym} -340 400 0 0 {name=l13 sig_type=std_logic lab=SEL1}
N -280 370 -280 350 {lab=sel1_n}
C {lab_pin.sym} -280 350 0 1 {name=l14 sig_type=std_logic lab=sel1_n}
N -280 430 -280 450 {lab=VSS}
C {lab_pin.sym} -280 450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Force gates carry the cell current, sense gates carry none} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MFN0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.57p as=1.02p pd=3.76u ps=7.36u}
N -20 0 -40 0 {lab=SEL0}
C {lab_pin.sym} -40 0 0 0 {name=l17 sig_type=std_logic lab=SEL0}
N 20 -30 20 -50 {lab=XT}
C {lab_pin.sym} 20 -50 0 1 {name=l18 sig_type=std_logic lab=XT}
N 20 30 20 50 {lab=BL0}
C {lab_pin.sym} 20 50 0 1 {name=l19 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {under 1 kOhm at 0.2 V, ss_cold} 50 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MFP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 130 0 110 0 {lab=sel0_n}
C {lab_pin.sym} 110 0 0 0 {name=l21 sig_type=std_logic lab=sel0_n}
N 170 -30 170 -50 {lab=BL0}
C {lab_pin.sym} 170 -50 0 1 {name=l22 sig_type=std_logic lab=BL0}
N 170 30 170 50 {lab=XT}
C {lab_pin.sym} 170 50 0 1 {name=l23 sig_type=std_logic lab=XT}
C {lab_pin.sym} 170 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {off at 0.2 V, passes a high line} 200 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N -20 300 -40 300 {lab=SEL0}
C {lab_pin.sym} -40 300 0 0 {name=l25 sig_type=std_logic lab=SEL0}
N 20 270 20 250 {lab=ST}
C {lab_pin.sym} 20 250 0 1 {name=l26 sig_type=std_logic lab=ST}
N 20 330 20 350 {lab=BL0}
C {lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {no current, small} 50 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=MSP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 130 300 110 300 {lab=sel0_n}
C {lab_pin.sym} 110 300 0 0 {name=l29 sig_type=std_logic lab=sel0_n}
N 170 270 170 250 {lab=BL0}
C {lab_pin.sym} 170 250 0 1 {name=l30 sig_type=std_logic lab=BL0}
N 170 330 170 350 {lab=ST}
C {lab_pin.sym} 170 350 0 1 {name=l31 sig_type=std_logic lab=ST}
C {lab_pin.sym} 170 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {small, keeps the line light} 200 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MFN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.57p as=1.02p pd=3.76u ps=7.36u}
N 280 0 260 0 {lab=SEL0}
C {lab_pin.sym} 260 0 0 0 {name=l33 sig_type=std_logic lab=SEL0}
N 320 -30 320 -50 {lab=XC}
C {lab_pin.sym} 320 -50 0 1 {name=l34 sig_type=std_logic lab=XC}
N 320 30 320 50 {lab=BL1}
C {lab_pin.sym} 320 50 0 1 {name=l35 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 320 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MFP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 430 0 410 0 {lab=sel0_n}
C {lab_pin.sym} 410 0 0 0 {name=l37 sig_type=std_logic lab=sel0_n}
N 470 -30 470 -50 {lab=BL1}
C {lab_pin.sym} 470 -50 0 1 {name=l38 sig_type=std_logic lab=BL1}
N 470 30 470 50 {lab=XC}
C {lab_pin.sym} 470 50 0 1 {name=l39 sig_type=std_logic lab=XC}
C {lab_pin.sym} 470 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 280 300 260 300 {lab=SEL0}
C {lab_pin.sym} 260 300 0 0 {name=l41 sig_type=std_logic lab=SEL0}
N 320 270 320 250 {lab=SC}
C {lab_pin.sym} 320 250 0 1 {name=l42 sig_type=std_logic lab=SC}
N 320 330 320 350 {lab=BL1}
C {lab_pin.sym} 320 350 0 1 {name=l43 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 320 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 430 300 410 300 {lab=sel0_n}
C {lab_pin.sym} 410 300 0 0 {name=l45 sig_type=std_logic lab=sel0_n}
N 470 270 470 250 {lab=BL1}
C {lab_pin.sym} 470 250 0 1 {name=l46 sig_type=std_logic lab=BL1}
N 470 330 470 350 {lab=SC}
C {lab_pin.sym} 470 350 0 1 {name=l47 sig_type=std_logic lab=SC}
C {lab_pin.sym} 470 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MFN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.57p as=1.02p pd=3.76u ps=7.36u}
N 580 0 560 0 {lab=SEL1}
C {lab_pin.sym} 560 0 0 0 {name=l49 sig_type=std_logic lab=SEL1}
N 620 -30 620 -50 {lab=XT}
C {lab_pin.sym} 620 -50 0 1 {name=l50 sig_type=std_logic lab=XT}
N 620 30 620 50 {lab=BL2}
C {lab_pin.sym} 620 50 0 1 {name=l51 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 620 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MFP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 730 0 710 0 {lab=sel1_n}
C {lab_pin.sym} 710 0 0 0 {name=l53 sig_type=std_logic lab=sel1_n}
N 770 -30 770 -50 {lab=BL2}
C {lab_pin.sym} 770 -50 0 1 {name=l54 sig_type=std_logic lab=BL2}
N 770 30 770 50 {lab=XT}
C {lab_pin.sym} 770 50 0 1 {name=l55 sig_type=std_logic lab=XT}
C {lab_pin.sym} 770 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 580 300 560 300 {lab=SEL1}
C {lab_pin.sym} 560 300 0 0 {name=l57 sig_type=std_logic lab=SEL1}
N 620 270 620 250 {lab=ST}
C {lab_pin.sym} 620 250 0 1 {name=l58 sig_type=std_logic lab=ST}
N 620 330 620 350 {lab=BL2}
C {lab_pin.sym} 620 350 0 1 {name=l59 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 620 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 730 300 710 300 {lab=sel1_n}
C {lab_pin.sym} 710 300 0 0 {name=l61 sig_type=std_logic lab=sel1_n}
N 770 270 770 250 {lab=BL2}
C {lab_pin.sym} 770 250 0 1 {name=l62 sig_type=std_logic lab=BL2}
N 770 330 770 350 {lab=ST}
C {lab_pin.sym} 770 350 0 1 {name=l63 sig_type=std_logic lab=ST}
C {lab_pin.sym} 770 300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MFN3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.57p as=1.02p pd=3.76u ps=7.36u}
N 880 0 860 0 {lab=SEL1}
C {lab_pin.sym} 860 0 0 0 {name=l65 sig_type=std_logic lab=SEL1}
N 920 -30 920 -50 {lab=XC}
C {lab_pin.sym} 920 -50 0 1 {name=l66 sig_type=std_logic lab=XC}
N 920 30 920 50 {lab=BL3}
C {lab_pin.sym} 920 50 0 1 {name=l67 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 920 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MFP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 1030 0 1010 0 {lab=sel1_n}
C {lab_pin.sym} 1010 0 0 0 {name=l69 sig_type=std_logic lab=sel1_n}
N 1070 -30 1070 -50 {lab=BL3}
C {lab_pin.sym} 1070 -50 0 1 {name=l70 sig_type=std_logic lab=BL3}
N 1070 30 1070 50 {lab=XC}
C {lab_pin.sym} 1070 50 0 1 {name=l71 sig_type=std_logic lab=XC}
C {lab_pin.sym} 1070 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 880 300 860 300 {lab=SEL1}
C {lab_pin.sym} 860 300 0 0 {name=l73 sig_type=std_logic lab=SEL1}
N 920 270 920 250 {lab=SC}
C {lab_pin.sym} 920 250 0 1 {name=l74 sig_type=std_logic lab=SC}
N 920 330 920 350 {lab=BL3}
C {lab_pin.sym} 920 350 0 1 {name=l75 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 920 300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 300 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 1030 300 1010 300 {lab=sel1_n}
C {lab_pin.sym} 1010 300 0 0 {name=l77 sig_type=std_logic lab=sel1_n}
N 1070 270 1070 250 {lab=BL3}
C {lab_pin.sym} 1070 250 0 1 {name=l78 sig_type=std_logic lab=BL3}
N 1070 330 1070 350 {lab=SC}
C {lab_pin.sym} 1070 350 0 1 {name=l79 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1070 300 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {Hold switches tie the unselected pair to VSS while the other pair reads} 0 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MHN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N -20 600 -40 600 {lab=sel0_n}
C {lab_pin.sym} -40 600 0 0 {name=l400 sig_type=std_logic lab=sel0_n}
N 20 570 20 550 {lab=BL0}
C {lab_pin.sym} 20 550 0 1 {name=l401 sig_type=std_logic lab=BL0}
N 20 630 20 650 {lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 280 600 260 600 {lab=sel0_n}
C {lab_pin.sym} 260 600 0 0 {name=l404 sig_type=std_logic lab=sel0_n}
N 320 570 320 550 {lab=BL1}
C {lab_pin.sym} 320 550 0 1 {name=l405 sig_type=std_logic lab=BL1}
N 320 630 320 650 {lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l406 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MHN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 580 600 560 600 {lab=sel1_n}
C {lab_pin.sym} 560 600 0 0 {name=l408 sig_type=std_logic lab=sel1_n}
N 620 570 620 550 {lab=BL2}
C {lab_pin.sym} 620 550 0 1 {name=l409 sig_type=std_logic lab=BL2}
N 620 630 620 650 {lab=VSS}
C {lab_pin.sym} 620 650 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MHN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 880 600 860 600 {lab=sel1_n}
C {lab_pin.sym} 860 600 0 0 {name=l412 sig_type=std_logic lab=sel1_n}
N 920 570 920 550 {lab=BL3}
C {lab_pin.sym} 920 550 0 1 {name=l413 sig_type=std_logic lab=BL3}
N 920 630 920 650 {lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l415 sig_type=std_logic lab=VSS}
T {18 uA of a low-resistance cell at under 40 mV} 50 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MKT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N -20 900 -40 900 {lab=sel0_n}
C {lab_pin.sym} -40 900 0 0 {name=l500 sig_type=std_logic lab=sel0_n}
N 20 870 20 850 {lab=XT}
C {lab_pin.sym} 20 850 0 1 {name=l501 sig_type=std_logic lab=XT}
N 20 930 20 950 {lab=park_t}
C {lab_pin.sym} 20 950 0 1 {name=l502 sig_type=std_logic lab=park_t}
C {lab_pin.sym} 20 900 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MKT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 280 900 260 900 {lab=sel1_n}
C {lab_pin.sym} 260 900 0 0 {name=l504 sig_type=std_logic lab=sel1_n}
N 320 870 320 850 {lab=park_t}
C {lab_pin.sym} 320 850 0 1 {name=l505 sig_type=std_logic lab=park_t}
N 320 930 320 950 {lab=ST}
C {lab_pin.sym} 320 950 0 1 {name=l506 sig_type=std_logic lab=ST}
C {lab_pin.sym} 320 900 0 1 {name=l507 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MKC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 580 900 560 900 {lab=sel0_n}
C {lab_pin.sym} 560 900 0 0 {name=l508 sig_type=std_logic lab=sel0_n}
N 620 870 620 850 {lab=XC}
C {lab_pin.sym} 620 850 0 1 {name=l509 sig_type=std_logic lab=XC}
N 620 930 620 950 {lab=park_c}
C {lab_pin.sym} 620 950 0 1 {name=l510 sig_type=std_logic lab=park_c}
C {lab_pin.sym} 620 900 0 1 {name=l511 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MKC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 880 900 860 900 {lab=sel1_n}
C {lab_pin.sym} 860 900 0 0 {name=l512 sig_type=std_logic lab=sel1_n}
N 920 870 920 850 {lab=park_c}
C {lab_pin.sym} 920 850 0 1 {name=l513 sig_type=std_logic lab=park_c}
N 920 930 920 950 {lab=SC}
C {lab_pin.sym} 920 950 0 1 {name=l514 sig_type=std_logic lab=SC}
C {lab_pin.sym} 920 900 0 1 {name=l515 sig_type=std_logic lab=VSS}
T {Park gates join S to X while both selects are low} 0 760 0 0 0.4 0.4 {}
T {a reset leaves no clamp open} 50 820 0 0 0.25 0.25 {}
