v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* row_decoder_wordline.sym   word-line driver, fast rise, slow fall
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
A 4 25 0 5 180 360 {}
L 4 30 0 60 0 {}
L 4 -60 0 -20 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
T {A} -55 -12 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 35 -12 0 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -20 -55 0 0 0.2 0.2 {}
