* the TIA as ideal elements: M1 a VCCS gm from OUT, Ro at OUT, Rf1 and Rf2, gm2 into OUT
* sensing v(out) - v(mid), Cin at IN (cpd and cg, two lumps), Cl at OUT, Cf from IN to OUT.
* Prints zt and zin at 1 MHz, the bandwidth (first fall 3 dB below the 1 MHz value), the
* peaking, the input noise integrated to bw_hz_int (resistors only: gm and gm2 are noiseless),
* and |v(mid)/v(out)| at f_a and f_b in a copy whose OUT is driven by a voltage source.
.param gm=13m ro=230 rf1=200 rf2=660 gm2=0 cpd=150f cg=50f cl=80f cf=0 bw_hz_int=3g f_a=1g f_b=10g
.csparam f_a_c={f_a}
.csparam f_b_c={f_b}
.csparam bw_c={bw_hz_int}
gm1 out 0 in 0 {gm}
rro out 0 {ro}
r1 in mid {rf1}
r2 mid out {rf2}
g2 0 out out mid {gm2}
ccpd in 0 {cpd}
ccg in 0 {cg}
ccl out 0 {cl}
ccf in out {cf}
iin 0 in dc 0 ac 1
* the noise-transfer copy
r1n inn midn {rf1}
r2n midn outn {rf2}
ccn inn 0 {cpd+cg}
vo outn 0 dc 0 ac 1
.control
ac dec 200 1meg 200g
let zt_db = db(v(out))
let zt_ohm_v = mag(v(out))
let zin_ohm_v = mag(v(in))
let zt_ohm = zt_ohm_v[0]
let zin_ohm = zin_ohm_v[0]
print zt_ohm zin_ohm
let lim = zt_db[0] - 3
meas ac bw_hz when zt_db=lim fall=1
let peak_db = vecmax(zt_db) - zt_db[0]
print peak_db
noise v(out) iin dec 50 1k $&bw_c
let in_rms_a = inoise_total
print in_rms_a
ac lin 1 $&f_a_c $&f_a_c
let hn_a = mag(v(midn))
print hn_a
ac lin 1 $&f_b_c $&f_b_c
let hn_b = mag(v(midn))
print hn_b
.endc
.end
