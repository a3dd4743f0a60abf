* startup: tia_sky130 from 0 V on every node, EN rising at 1 ns, dark input
* idd_end_ma   supply current averaged over the last 5 ns of the run
* start_ns     time from the EN edge to the last moment the supply current is more than 1 %
*              away from idd_end_ma
.include ../../../cells/tia_sky130.spice
.param vdd=1.8 cpd=150f cload=50f
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.02n {vdd})
vg2en g2en 0 {vdd}
vfs fs 0 0
xdut in out ref en fs g2en vdd 0 tia_sky130
iin 0 in dc 0
cpd in 0 {cpd}
cload out 0 {cload}
.control
tran 2p 20n uic
let idd_t = -i(vsup)*1e3
meas tran idd_end_ma avg idd_t from=15n to=20n
let dev = abs(idd_t - idd_end_ma)/idd_end_ma
meas tran t_last when dev=0.01 fall=last
let start_ns = (t_last - 1n)*1e9
print start_ns
.endc
.end
