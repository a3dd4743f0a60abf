* one rppd, 1 um wide and 5 um long, body at b
.subckt res1 a b
XR1 a b b rppd w=1e-6 l=5e-6
.ends res1
