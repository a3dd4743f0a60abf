* one sg13_lv_nmos at given VGS, VDS, VSB (magnitudes as PSP reports them): drain current and saturation margin
* The device, with its sizes, is the subcircuit one_mos (d g s b) in one_mos.spice, written by the test.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include one_mos.spice
.param vgs_v=0 vds_v=1.2 vsb_v=0
vd d 0 {vds_v}
vg g 0 {vgs_v}
vb b 0 {-vsb_v}
xdut d g 0 b one_mos
.control
op
* with gate, source and bulk at one potential this is all the current the device leaks
let id_a = abs(i(vd))
print id_a
let sat_mv = 1000*(abs(@n.xdut.xm.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm.nsg13_lv_nmos[vdss]))
print sat_mv
.endc
.end
