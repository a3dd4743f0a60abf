* op bench body, shared by benches/sg13g2/op.sp and benches/sky130/op.sp
* The including deck loads the models and the cell, sets the default parameters and
* places xdut; this file holds the sources, loads and measurements.
* idd_ma: current from the VDD source with EN and G2EN high.
* idd_off_ua: the same with EN low; a clean off state reads nanoamperes.

vsup vdd 0 {vdd}
ven en 0 {vdd}
vg2en g2en 0 {vdd}
* FS low: the offset hold is released; REF loads only the cell
vfs fs 0 0
* dark photodiode: no current, its capacitance only
iin 0 in dc 0
cpd in 0 {cpd}
cload out 0 {cload}

.control
op
let idd_ma = -i(vsup)*1e3
print idd_ma
alter ven dc=0
op
let idd_off_ua = -i(vsup)*1e6
print idd_off_ua
.endc
