* response: ac response of tia_sg13g2 with G2EN high and low, for the two-pole fit
* ------------------------------------------------------------------------------
* Same instance and drive as benches/sg13g2/ac.sp. Writes response_on.txt and response_off.txt
* (wrdata: frequency, real, imaginary of v(out)) into the run folder and prints bw_on_ghz and
* bw_off_ghz from the same sweeps.
.include ../../../cells/tia_sg13g2.spice

* defaults for a run outside signoff; the corner's .param lines come later and win
.param vdd=1.2 cpd=150f cload=50f

vsup vdd 0 {vdd}
ven en 0 {vdd}
vg2en g2en 0 {vdd}
vfs fs 0 0
xdut in out ref en fs g2en vdd 0 tia_sg13g2
iin 0 in dc 0 ac 1
cpd in 0 {cpd}
cload out 0 {cload}

.control
* G2EN high
ac dec 100 10meg 50g
wrdata response_on.txt v(out)
let db_on = db(v(out))
let lim_on = db_on[0] - 3
meas ac bw_on when db_on=$&lim_on fall=1
let bw_on_ghz = bw_on/1e9
print bw_on_ghz

* G2EN low
alter vg2en dc=0
ac dec 100 10meg 50g
wrdata response_off.txt v(out)
let db_off = db(v(out))
let lim_off = db_off[0] - 3
meas ac bw_off when db_off=$&lim_off fall=1
let bw_off_ghz = bw_off/1e9
print bw_off_ghz
.endc
.end
