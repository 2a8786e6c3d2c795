v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* row_decoder_nand3.sym   decoder NAND3, A next to the output
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=1u wp=2u"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 0 -30 {}
L 4 -20 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 180 360 {}
L 4 40 0 60 0 {}
L 4 -60 -20 -20 -20 {}
L 4 -60 0 -20 0 {}
L 4 -60 20 -20 20 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
T {A} -55 -32 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
T {B} -55 -12 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
T {C} -55 8 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 35 -12 0 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -20 -55 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp} -20 45 0 0 0.15 0.15 {}
