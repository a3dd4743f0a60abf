* nodecap: capacitance at IN, OUT, MID and the mirror node a of tia_sg13g2, G2EN high and low
* -------------------------------------------------------------------------------------------
* Same instance and drive as benches/sg13g2/ac.sp, without cpd and cload. Each node's figure is
* the sum of the device capacitances on it at the operating point: a MOS gate gives cgg and both
* overlaps, a drain cdd, its junction and the gate-drain overlap. mp1 is a diode, so its
* gate-drain capacitances join two terminals of one node and drop out. Resistor ends are measured
* on copies of rl, rf1 and rf2 (sizes rl_w ... rf2_l from saunter), each driven at one end with
* the other grounded. Figures in fF, suffix on or off for G2EN; c_*_gm2 is the part of m2a, m2b, mp1, mp2 and mtail.
.include ../../../cells/tia_sg13g2.spice
.param vdd=1.2
.param rl_w=4u rl_l=5.57u rf1_w=1u rf1_l=0.785u rf2_w=1u rf2_l=1.865u
vsup vdd 0 {vdd}
ven en 0 {vdd}
vg2en g2en 0 {vdd}
vfs fs 0 0
xdut in out ref en fs g2en vdd 0 tia_sg13g2
iin 0 in dc 0

* resistor copies for their end capacitance
xcrl crl 0 0 rppd w={rl_w} l={rl_l} b=0 m=1
vcrl crl 0 dc 0 ac 1
xcrf1 crf1 0 0 rppd w={rf1_w} l={rf1_l} b=0 m=1
vcrf1 crf1 0 dc 0 ac 1
xcrf2 crf2 0 0 rppd w={rf2_w} l={rf2_l} b=0 m=1
vcrf2 crf2 0 dc 0 ac 1

.control
ac lin 1 10meg 10meg
let rl_end = imag(-i(vcrl))/(2*pi*10meg)
let rf1_end = imag(-i(vcrf1))/(2*pi*10meg)
let rf2_end = imag(-i(vcrf2))/(2*pi*10meg)
let rl_end_ff = rl_end*1e15
let rf1_end_ff = rf1_end*1e15
let rf2_end_ff = rf2_end*1e15
print rl_end_ff rf1_end_ff rf2_end_ff
* each op makes a new plot, where the ac plot's vectors are out of reach: keep them as text
set rl_c = "$&rl_end_ff"
set rf1_c = "$&rf1_end_ff"
set rf2_c = "$&rf2_end_ff"

set state = on
set pass = 0
repeat 2
  if $pass = 1
    set state = off
    alter vg2en dc=0
  end
  op
  let m1_g = @n.xdut.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xm1.nsg13_lv_nmos[cgdol]
  let m1_d = @n.xdut.xm1.nsg13_lv_nmos[cdd] + @n.xdut.xm1.nsg13_lv_nmos[cjd] + @n.xdut.xm1.nsg13_lv_nmos[cgdol]
  let m2a_g = @n.xdut.xm2a.nsg13_lv_nmos[cgg] + @n.xdut.xm2a.nsg13_lv_nmos[cgsol] + @n.xdut.xm2a.nsg13_lv_nmos[cgdol]
  let m2a_d = @n.xdut.xm2a.nsg13_lv_nmos[cdd] + @n.xdut.xm2a.nsg13_lv_nmos[cjd] + @n.xdut.xm2a.nsg13_lv_nmos[cgdol]
  let m2b_g = @n.xdut.xm2b.nsg13_lv_nmos[cgg] + @n.xdut.xm2b.nsg13_lv_nmos[cgsol] + @n.xdut.xm2b.nsg13_lv_nmos[cgdol]
  let m2b_d = @n.xdut.xm2b.nsg13_lv_nmos[cdd] + @n.xdut.xm2b.nsg13_lv_nmos[cjd] + @n.xdut.xm2b.nsg13_lv_nmos[cgdol]
  let mp1_gd = @n.xdut.xmp1.nsg13_lv_pmos[cgg] + @n.xdut.xmp1.nsg13_lv_pmos[cdd] - @n.xdut.xmp1.nsg13_lv_pmos[cgd] - @n.xdut.xmp1.nsg13_lv_pmos[cdg] + @n.xdut.xmp1.nsg13_lv_pmos[cgsol] + @n.xdut.xmp1.nsg13_lv_pmos[cjd]
  let mp2_g = @n.xdut.xmp2.nsg13_lv_pmos[cgg] + @n.xdut.xmp2.nsg13_lv_pmos[cgsol] + @n.xdut.xmp2.nsg13_lv_pmos[cgdol]
  let mp2_d = @n.xdut.xmp2.nsg13_lv_pmos[cdd] + @n.xdut.xmp2.nsg13_lv_pmos[cjd] + @n.xdut.xmp2.nsg13_lv_pmos[cgdol]
  let mpu_d = @n.xdut.xmpu.nsg13_lv_pmos[cdd] + @n.xdut.xmpu.nsg13_lv_pmos[cjd] + @n.xdut.xmpu.nsg13_lv_pmos[cgdol]
  let hold_d = @n.xdut.xmrhold.nsg13_lv_pmos[cdd] + @n.xdut.xmrhold.nsg13_lv_pmos[cjd] + @n.xdut.xmrhold.nsg13_lv_pmos[cgdol] + @n.xdut.xmfs_n.nsg13_lv_nmos[cdd] + @n.xdut.xmfs_n.nsg13_lv_nmos[cjd] + @n.xdut.xmfs_n.nsg13_lv_nmos[cgdol] + @n.xdut.xmfs_p.nsg13_lv_pmos[cdd] + @n.xdut.xmfs_p.nsg13_lv_pmos[cjd] + @n.xdut.xmfs_p.nsg13_lv_pmos[cgdol]
  let c_in = m1_g*1e15 + $rf1_c
  let c_out_gm2 = (m2a_g + m2b_d + mp2_d)*1e15
  let c_out = (m1_d + hold_d)*1e15 + c_out_gm2 + $rl_c + $rf2_c
  let c_mid_gm2 = m2b_g*1e15
  let c_mid = c_mid_gm2 + $rf1_c + $rf2_c
  let c_a = (m2a_d + mp1_gd + mp2_g + mpu_d)*1e15
  let c_a_gm2 = (m2a_d + mp1_gd + mp2_g)*1e15
  let m1_cgd = (@n.xdut.xm1.nsg13_lv_nmos[cgd] + @n.xdut.xm1.nsg13_lv_nmos[cgdol])*1e15
  echo "c_in_ff_$state = $&c_in"
  echo "c_out_ff_$state = $&c_out"
  echo "c_out_gm2_ff_$state = $&c_out_gm2"
  echo "c_mid_ff_$state = $&c_mid"
  echo "c_mid_gm2_ff_$state = $&c_mid_gm2"
  echo "c_a_ff_$state = $&c_a"
  echo "c_a_gm2_ff_$state = $&c_a_gm2"
  echo "cf_ff_$state = $&m1_cgd"
  set pass = 1
end
.endc
.end
