* Stand-in template for tests/test_netlist.py; the real one is src/saunter/templates/.
.subckt {{ cell }} in out vdd vss
XM1 out in vss vss sg13_lv_nmos w={{ devices.m1.w_um }}u l={{ devices.m1.l_um }}u ng={{ devices.m1.ng }}
XRF1 in out rppd w={{ devices.rf1.w_um }}u l={{ devices.rf1.l_um }}u
.ends {{ cell }}
