v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* row_decoder_wordline.sch   word-line driver, fast rise, slow fall
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.71p as=3.06p pd=9.76u ps=19.36u}
T {word line to 90% within the access budget} 40 -130 0 0 0.25 0.25 {}
N -20 -100 -40 -100 {lab=A}
C {lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 -130 20 -150 {lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {lab=Y}
C {lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0 l=2u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.0748p as=0.0748p pd=1.12u ps=1.12u}
T {weak on purpose: the word line falls in 4 to 8 ns,} 40 130 0 0 0.25 0.25 {}
T {slow against a high-resistance cell's R x C} 40 150 0 0 0.25 0.25 {}
N -20 100 -40 100 {lab=A}
C {lab_pin.sym} -40 100 0 0 {name=l5 sig_type=std_logic lab=A}
N 20 70 20 50 {lab=Y}
C {lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=Y}
N 20 130 20 150 {lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} -300 120 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -300 180 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -300 240 0 0 {name=p4 lab=VSS sim_pinnumber=4}
