* smallsig: operating point and 10 MHz impedances of tia_sky130 for saunter's closed forms
* Same instance and drive as benches/sky130/ac.sp: EN and G2EN high, FS low, 1 A AC into IN,
* cpd on IN, cload on OUT. Prints each device figure the closed forms take (SI units), the
* supply current idd_a, and zt_ohm = |v(out)|, zin_ohm = |v(in)| at 10 MHz. Rf carries no DC current in the cell, so
* rf1_ohm and rf2_ohm come from copies of Rf1 and Rf2 (sizes rf1_w, rf1_l, rf2_w, rf2_l, from
* saunter) with 10 uA through each, divided by the bars drawn in parallel (rf1_bars, rf2_bars).
* BSIM4 gives no noise density at the operating point: m1_sid is the long-channel 4kT (2/3) gm,
* an estimate that the closed-form comparison may miss for a 0.15 um device.
* BSIM4 reports cgs and cgd as dQg/dVs and dQg/dVd (negative), and the overlaps apart.
.include ../../../cells/tia_sky130.spice
.param vdd=1.8 cpd=150f cload=50f
* g2en=0 holds G2EN low, for the stage without the gm2 cell
.param g2en=1
.param rf1_w=2.85 rf1_l=1.295 rf2_w=1.41 rf2_l=5.355 rf1_bars=1 rf2_bars=1
xr1 r1 0 0 sky130_fd_pr__res_high_po w={rf1_w} l={rf1_l}
ir1 0 r1 dc 10u
xr2 r2 0 0 sky130_fd_pr__res_high_po w={rf2_w} l={rf2_l}
ir2 0 r2 dc 10u
* the bar counts as voltages, for the control block
vbars1 bars1 0 {rf1_bars}
vbars2 bars2 0 {rf2_bars}
* the deck's temperature in kelvin, for m1_sid
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1meg
vsup vdd 0 {vdd}
ven en 0 {vdd}
vg2en g2en 0 {g2en*vdd}
vfs fs 0 0
xdut in out ref en fs g2en vdd 0 tia_sky130
iin 0 in dc 0 ac 1
cpd in 0 {cpd}
cload out 0 {cload}
.control
op
let rf1_ohm = v(r1)/10u/v(bars1)
let rf2_ohm = v(r2)/10u/v(bars2)
print rf1_ohm rf2_ohm
let vdd_v = v(vdd)
let vout_v = v(out)
let vmid_v = v(xdut.mid)
let vtail_v = v(xdut.tail)
let idd_a = -i(vsup)
print vdd_v vout_v vmid_v vtail_v idd_a
let m1_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_gds = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
let m1_id = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let m1_sid = 4*1.380649e-23*v(kelvin)*(2/3)*m1_gm
let m1_cgs = -@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgs] + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgso]
let m1_cgd = -@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgd] + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgdo]
let m1_cdd = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cdd]
print m1_gm m1_gds m1_id m1_sid m1_cgs m1_cgd m1_cdd
let m2a_gm = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[gm]
let m2b_gm = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[gm]
let m2b_gds = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[gds]
let m2b_id = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id]
let m2a_cgg = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[cgdo]
let m2b_cdd = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[cgdo]
let m2a_gds = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[gds]
let mp1_gm = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gm]
let mp1_gds = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gds]
let mp2_gm = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm]
let mp2_gds = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gds]
let mp2_cdd = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[capbd] + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[cgdo]
let hdr_id = abs(@m.xdut.xmhdr.msky130_fd_pr__pfet_01v8[id])
let hold_cdd = @m.xdut.xmfs_n.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xmfs_p.msky130_fd_pr__pfet_01v8[capbd] + @m.xdut.xmrhold.msky130_fd_pr__nfet_01v8[capbd]
print m2a_gm m2b_gm m2b_id m2a_gds m2b_gds mp1_gm mp1_gds mp2_gm m2a_cgg m2b_cdd mp2_gds mp2_cdd hdr_id hold_cdd
ac lin 1 10meg 10meg
let zt_ohm = mag(v(out))
let zin_ohm = mag(v(in))
print zt_ohm zin_ohm
.endc
.end
