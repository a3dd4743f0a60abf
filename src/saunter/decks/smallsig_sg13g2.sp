* smallsig: operating point and 10 MHz impedances of tia_sg13g2 for saunter's closed forms
* Same instance and drive as benches/sg13g2/ac.sp: EN and G2EN high, FS low, 1 A AC into IN,
* cpd on IN, cload on OUT. Prints each device figure the closed forms take (SI units), the
* supply current idd_a, and zt_ohm = |v(out)|, zin_ohm = |v(in)| at 10 MHz. Rf carries no DC current in the cell, so
* rf1_ohm and rf2_ohm come from copies of Rf1 and Rf2 (sizes rf1_w, rf1_l, rf2_w, rf2_l, from
* saunter) with 10 uA through each, divided by the bars drawn in parallel (rf1_bars, rf2_bars).
.include ../../../cells/tia_sg13g2.spice
.param vdd=1.2 cpd=150f cload=50f
* g2en=0 holds G2EN low, for the stage without the gm2 cell
.param g2en=1
.param rf1_w=1u rf1_l=0.5u rf2_w=1u rf2_l=2.31u rf1_bars=1 rf2_bars=1
xr1 r1 0 0 rppd w={rf1_w} l={rf1_l} b=0 m=1
ir1 0 r1 dc 10u
xr2 r2 0 0 rppd w={rf2_w} l={rf2_l} b=0 m=1
ir2 0 r2 dc 10u
* the bar counts as voltages, for the control block
vbars1 bars1 0 {rf1_bars}
vbars2 bars2 0 {rf2_bars}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vg2en g2en 0 {g2en*vdd}
vfs fs 0 0
xdut in out ref en fs g2en vdd 0 tia_sg13g2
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
let m1_gm = @n.xdut.xm1.nsg13_lv_nmos[gm]
let m1_gds = @n.xdut.xm1.nsg13_lv_nmos[gds]
let m1_id = @n.xdut.xm1.nsg13_lv_nmos[ids]
let m1_sid = @n.xdut.xm1.nsg13_lv_nmos[sid]
* gate capacitances with the overlaps, which PSP reports apart
let m1_cgs = @n.xdut.xm1.nsg13_lv_nmos[cgs] + @n.xdut.xm1.nsg13_lv_nmos[cgsol]
let m1_cgd = @n.xdut.xm1.nsg13_lv_nmos[cgd] + @n.xdut.xm1.nsg13_lv_nmos[cgdol]
let m1_cdd = @n.xdut.xm1.nsg13_lv_nmos[cjd] + @n.xdut.xm1.nsg13_lv_nmos[cdd]
print m1_gm m1_gds m1_id m1_sid m1_cgs m1_cgd m1_cdd
let m2a_gm = @n.xdut.xm2a.nsg13_lv_nmos[gm]
let m2b_gm = @n.xdut.xm2b.nsg13_lv_nmos[gm]
let m2b_gds = @n.xdut.xm2b.nsg13_lv_nmos[gds]
let m2b_id = @n.xdut.xm2b.nsg13_lv_nmos[ids]
let m2a_cgg = @n.xdut.xm2a.nsg13_lv_nmos[cgg] + @n.xdut.xm2a.nsg13_lv_nmos[cgsol] + @n.xdut.xm2a.nsg13_lv_nmos[cgdol]
let m2b_cdd = @n.xdut.xm2b.nsg13_lv_nmos[cjd] + @n.xdut.xm2b.nsg13_lv_nmos[cgdol]
let m2a_gds = @n.xdut.xm2a.nsg13_lv_nmos[gds]
let mp1_gm = @n.xdut.xmp1.nsg13_lv_pmos[gm]
let mp1_gds = @n.xdut.xmp1.nsg13_lv_pmos[gds]
let mp2_gm = @n.xdut.xmp2.nsg13_lv_pmos[gm]
let mp2_gds = @n.xdut.xmp2.nsg13_lv_pmos[gds]
let mp2_cdd = @n.xdut.xmp2.nsg13_lv_pmos[cjd] + @n.xdut.xmp2.nsg13_lv_pmos[cgdol]
let hdr_id = abs(@n.xdut.xmhdr.nsg13_lv_pmos[ids])
let hold_cdd = @n.xdut.xmfs_n.nsg13_lv_nmos[cjd] + @n.xdut.xmfs_p.nsg13_lv_pmos[cjd] + @n.xdut.xmrhold.nsg13_lv_pmos[cjd]
print m2a_gm m2b_gm m2b_id m2a_gds m2b_gds mp1_gm mp1_gds mp2_gm m2a_cgg m2b_cdd mp2_gds mp2_cdd hdr_id hold_cdd
ac lin 1 10meg 10meg
let zt_ohm = mag(v(out))
let zin_ohm = mag(v(in))
print zt_ohm zin_ohm
.endc
.end
