* op: supply current of tia_sky130, enabled and disabled, dark input
* Figures and their rules: benches/common/op.sp.
* models for a run outside signoff; signoff and saunter put the corner's in their place
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tia_sky130.spice

* defaults for a run outside signoff; the corner's .param lines come later and win
.param vdd=1.8 cpd=150f cload=50f

xdut in out ref en fs g2en vdd 0 tia_sky130
.include ../common/op.sp
.end
