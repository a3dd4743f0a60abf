* one sky130_fd_pr__nfet_01v8 at given VGS, VDS, VSB (magnitudes): drain current and saturation margin
* The device, with its sizes, is the subcircuit one_mos (d g s b) in one_mos.spice, written by the test.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include one_mos.spice
.param vgs_v=0 vds_v=1.8 vsb_v=0
vd d 0 {vds_v}
vg g 0 {vgs_v}
vb b 0 {-vsb_v}
xdut d g 0 b one_mos
.control
op
let id_a = abs(i(vd))
print id_a
let sat_mv = 1000*(abs(@m.xdut.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm.msky130_fd_pr__nfet_01v8[vdsat]))
print sat_mv
.endc
.end
