* op: supply current of tia_sky130, enabled and disabled, dark input
* idd_ma: current from the VDD source with EN and G2EN high.
* idd_off_ua: the same with EN low; a clean off state reads nanoamperes.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tia_sky130.spice

* defaults for a run outside signoff; the corner's .param lines come later and win
.param vdd=1.8 cpd=150f cload=50f

vsup vdd 0 {vdd}
ven en 0 {vdd}
vg2en g2en 0 {vdd}
* FS low: the offset hold is released; REF loads only the cell
vfs fs 0 0
xdut in out ref en fs g2en vdd 0 tia_sky130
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
.end
