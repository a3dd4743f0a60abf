* the same with an unreadable value (Cw3), which must fail
.subckt tia_sg13g2 IN OUT REF EN FS G2EN VDD VSS
Cw0 OUT__label7xn1 VSS 2e-15
Cw1 OUT VSS__label6xn3 1.5f
Cw2 IN__label0xn0 OUT__label7xn2 0.5e-15
Cw3 mid__a_1_2t0 VSS 7oo
Cw4 OUT__label7xn1 OUT__label7xn2 9e-15
Cw5 a__a_2_3t1 REF 0.25e-15
Cw6 OUTX VSS 4e-15
.ends
