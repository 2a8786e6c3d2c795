v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* row_decoder_nand2.sch   decoder NAND2, A next to the output
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=\{wp*0.34u\} as=\{wp*0.34u\} pd=\{2*(wp+0.34u)\} ps=\{2*(wp+0.34u)\}}
N -20 -100 -40 -100 {lab=A}
C {lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 -130 20 -150 {lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {lab=Y}
C {lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MP1 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=\{wp*0.34u\} as=\{wp*0.34u\} pd=\{2*(wp+0.34u)\} ps=\{2*(wp+0.34u)\}}
N 140 -100 120 -100 {lab=B}
C {lab_pin.sym} 120 -100 0 0 {name=l5 sig_type=std_logic lab=B}
N 180 -130 180 -150 {lab=VDD}
C {lab_pin.sym} 180 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 180 -70 180 -50 {lab=Y}
C {lab_pin.sym} 180 -50 0 1 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=\{wn*0.34u\} as=\{wn*0.34u\} pd=\{2*(wn+0.34u)\} ps=\{2*(wn+0.34u)\}}
N -20 100 -40 100 {lab=A}
C {lab_pin.sym} -40 100 0 0 {name=l9 sig_type=std_logic lab=A}
N 20 70 20 50 {lab=Y}
C {lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=Y}
N 20 130 20 150 {lab=n1}
C {lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=\{wn*0.34u\} as=\{wn*0.34u\} pd=\{2*(wn+0.34u)\} ps=\{2*(wn+0.34u)\}}
N -20 240 -40 240 {lab=B}
C {lab_pin.sym} -40 240 0 0 {name=l13 sig_type=std_logic lab=B}
N 20 210 20 190 {lab=n1}
C {lab_pin.sym} 20 190 0 1 {name=l14 sig_type=std_logic lab=n1}
N 20 270 20 290 {lab=VSS}
C {lab_pin.sym} 20 290 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} -300 120 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} -300 180 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {iopin.sym} -300 240 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -300 300 0 0 {name=p5 lab=VSS sim_pinnumber=5}
