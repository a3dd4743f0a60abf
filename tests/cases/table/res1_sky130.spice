* one sky130_fd_pr__res_high_po, 1.41 um wide and 10 um long (um: the kit sets scale=1e-6), body at b
.subckt res1 a b
XR1 a b b sky130_fd_pr__res_high_po w=1.41 l=10
.ends res1
