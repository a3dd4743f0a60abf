v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -40 -80 -40 {lab=IN}
N -140 0 -80 0 {lab=EN}
N -140 20 -80 20 {lab=FS}
N -140 40 -80 40 {lab=G2EN}
N 80 -40 140 -40 {lab=OUT}
N 80 0 140 0 {lab=REF}
N 0 -120 0 -80 {lab=VDD}
N 0 80 0 120 {lab=VSS}
C {views/xschem/tia_sky130.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -140 -40 0 0 {name=p1 lab=IN}
C {opin.sym} 140 -40 0 0 {name=p2 lab=OUT}
C {opin.sym} 140 0 0 0 {name=p3 lab=REF}
C {ipin.sym} -140 0 0 0 {name=p4 lab=EN}
C {ipin.sym} -140 20 0 0 {name=p5 lab=FS}
C {ipin.sym} -140 40 0 0 {name=p6 lab=G2EN}
C {iopin.sym} 0 -120 3 0 {name=p7 lab=VDD}
C {iopin.sym} 0 120 1 0 {name=p8 lab=VSS}
