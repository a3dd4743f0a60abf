* one MOS at the bias of a table point: drain current, Cgg from Im(Y11)/w and fT from |h21|
* The cell one_mos (d g s b) holds the device; the test writes it. Drain and source are AC grounds.
.param vgs_v=0.6 vds_v=0.6
vd d 0 {vds_v}
vg g 0 dc {vgs_v} ac 1
xdut d g 0 0 one_mos
.control
op
let id_a = abs(i(vd))
print id_a
ac dec 200 1e7 1e12
* the source's current flows out of the gate: -i(vg) is Y11
let cgg_ac = imag(-i(vg))/(2*pi*frequency)
meas ac cgg_f find cgg_ac at=1e8
let h21 = mag(i(vd)/i(vg))
meas ac ft_cross_hz when h21=1
* |h21| f a decade or more below the crossing: fT extrapolated at -20 dB/decade
let h21_f = h21*frequency
meas ac ft_extrap_hz find h21_f at=1e9
.endc
.end
