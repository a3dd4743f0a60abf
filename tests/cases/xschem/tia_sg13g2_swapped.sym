v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist tia_sg13g2"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path cells/tia_sg13g2.spice])"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=REF dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=FS dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=G2EN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -55 -46.25 0 0 0.2 0.2 {}
T {OUT} 55 -46.25 0 1 0.2 0.2 {}
T {REF} 55 -6.25 0 1 0.2 0.2 {}
T {EN} -55 -6.25 0 0 0.2 0.2 {}
T {FS} -55 13.75 0 0 0.2 0.2 {}
T {G2EN} -55 33.75 0 0 0.2 0.2 {}
T {VDD} 3.75 -57.5 0 0 0.2 0.2 {}
T {VSS} 3.75 45 0 0 0.2 0.2 {}
T {@symname} -30 -25 0 0 0.25 0.25 {}
T {@name} 62.5 -77.5 0 0 0.2 0.2 {}
