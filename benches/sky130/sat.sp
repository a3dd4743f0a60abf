* sat: least saturation margin of tia_sky130 at its operating point, EN and G2EN high, dark input
* sat_margin_mv = least |vds| - |vdsat| in mV over the devices meant to be saturated.
* BSIM4 reports vbs and vdsat. The lines below print them as vsb and vdss, the words of the SG13G2 deck.
* Schematic only: it probes the devices by their names in the cell, which extraction renumbers.
* Each device also prints a line 'sat DEVICE vgs .. vds .. vsb .. vdss .. margin_mv ..' (no '=').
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
iin 0 in dc 0
cpd in 0 {cpd}
cload out 0 {cload}

.control
* The devices meant to be saturated, as INSTANCE.MODEL inside xdut. Edit this list with the cell.
set sat_devices = ( xm1.msky130_fd_pr__nfet_01v8 xm2a.msky130_fd_pr__nfet_01v8 xm2b.msky130_fd_pr__nfet_01v8 xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8 )

op
set f_vgs = "[vgs]"
set f_vds = "[vds]"
set f_vbs = "[vbs]"
set f_vdss = "[vdsat]"
let least = 1e9
foreach dev $sat_devices
  let d_vgs = @m.xdut.$dev$f_vgs
  let d_vds = @m.xdut.$dev$f_vds
  let d_vsb = -@m.xdut.$dev$f_vbs
  let d_vdss = @m.xdut.$dev$f_vdss
  let d_mv = 1000*(abs(d_vds) - abs(d_vdss))
  echo "sat $dev vgs $&d_vgs vds $&d_vds vsb $&d_vsb vdss $&d_vdss margin_mv $&d_mv"
  if d_mv < least
    let least = d_mv
    set least_dev = $dev
  end
end
echo "sat least $least_dev"
let sat_margin_mv = least
print sat_margin_mv
.endc
.end
