* ac: transimpedance, bandwidth, peaking, step overshoot, input noise and gm2 bandwidth ratio of tia_sg13g2
* Figures and their rules: benches/common/ac.sp.
* models for a run outside signoff; signoff and saunter put the corner's in their place
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/tia_sg13g2.spice

* defaults for a run outside signoff; the corner's .param lines come later and win
.param vdd=1.2 cpd=150f cload=50f

xdut in out ref en fs g2en vdd 0 tia_sg13g2
.include ../common/ac.sp
.end
