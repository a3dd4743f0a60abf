* ac bench body, shared by benches/sg13g2/ac.sp and benches/sky130/ac.sp
* The including deck loads the models and the cell, sets the default parameters and
* places xdut; this file holds the sources, loads and measurements.
* zt_dbohm       |v(out)| in dB at 10 MHz, for 1 A into IN
* bw_ghz         first frequency above 10 MHz where |v(out)| falls through zt_dbohm - 3 dB
*                no fall below 50 GHz, the top of the sweep, prints bw_ghz = failed
* peak_db        highest |v(out)| in dB from 10 MHz to 50 GHz minus zt_dbohm, 0 when it never rises
* in_rms_ua      input-referred noise current integrated from 10 kHz to this run's bw
* overshoot_pct  overshoot of OUT past its final value after a 10 uA step into IN,
*                in the direction OUT moves, in percent of the step
*                settledness rule: over the last 0.5 ns of the 2 ns run OUT stays within
*                1 percent of the step peak to peak, else overshoot_pct = failed
*                a run that rings on or diverges fails this rule
* bw_ratio       bw with G2EN high over bw with G2EN low, each against its own 10 MHz value
* A figure that rests on a failed one prints name = failed too.
* Each figure that can fail is printed by one echo line, from a text set to its value or to
* 'failed', so that no later line computes on a stale value. Such figures have 6 digits.
* bw_hz, bw_off_hz, tail_max and tail_min are steps on the way, printed by meas.
* Curves for saunter verify's plots go into the run folder: bode.txt (zt_db and phase in degrees
* with G2EN high), bode_off.txt (the same with G2EN low), step.txt (v(out)) and noise.txt (input
* noise density, A/sqrt(Hz)).

vsup vdd 0 {vdd}
ven en 0 {vdd}
vg2en g2en 0 {vdd}
* FS low: the offset hold is released; REF loads only the cell
vfs fs 0 0
* photodiode: current into IN, 1 A for ac and noise, a 10 uA step at 50 ps for tran
iin 0 in dc 0 ac 1 pulse(0 10u 50p 1p 1p 10n 20n)
cpd in 0 {cpd}
cload out 0 {cload}

.control
* G2EN high: transimpedance, bandwidth, peaking
ac dec 100 10meg 50g
let zt_db = db(v(out))
let zt_dbohm = zt_db[0]
print zt_dbohm
let zt_deg = 180/pi*cph(v(out))
wrdata bode.txt zt_db zt_deg
let peak_db = vecmax(zt_db) - zt_dbohm
print peak_db
let zt_lim = zt_dbohm - 3
* the response starts above zt_lim, so a point below it means a falling crossing
let below = zt_db lt zt_lim
let bw_hz = 0
if vecmax(below) > 0
  meas ac bw_hz when zt_db=$&zt_lim fall=1
end
let bw_on = bw_hz
set bw_txt = failed
set noise_txt = failed
if bw_on > 0
  let bw_ghz_v = bw_on/1e9
  set bw_txt = "$&bw_ghz_v"
  set bw_on_hz = "$&bw_on"
  noise v(out) iin dec 50 10k $&bw_on
  let in_rms_ua_v = inoise_total*1e6
  set noise_txt = "$&in_rms_ua_v"
  setplot noise1
  wrdata noise.txt inoise_spectrum
end
echo "bw_ghz = $bw_txt"
echo "in_rms_ua = $noise_txt"

* step response from the operating point
tran 1p 2n 0 1p
wrdata step.txt v(out)
let n_last = length(v(out)) - 1
let v_start = v(out)[0]
let v_final = v(out)[n_last]
let step_v = v_final - v_start
meas tran tail_max max v(out) from=1.5n to=2n
meas tran tail_min min v(out) from=1.5n to=2n
let tail_pp = tail_max - tail_min
let step_abs = abs(step_v)
set os_txt = failed
if step_abs > 0 and tail_pp <= 0.01*step_abs
  if step_v < 0
    let os_v = 100*(v_final - vecmin(v(out)))/step_abs
  else
    let os_v = 100*(vecmax(v(out)) - v_final)/step_abs
  end
  if os_v < 0
    let os_v = 0
  end
  set os_txt = "$&os_v"
end
echo "overshoot_pct = $os_txt"

* G2EN low: the same bandwidth without the gm2 cell
alter vg2en dc=0
ac dec 100 10meg 50g
let zt_off_db = db(v(out))
let zt_off_deg = 180/pi*cph(v(out))
wrdata bode_off.txt zt_off_db zt_off_deg
let lim_off = zt_off_db[0] - 3
let below_off = zt_off_db lt lim_off
let bw_off_hz = 0
if vecmax(below_off) > 0
  meas ac bw_off_hz when zt_off_db=$&lim_off fall=1
end
set ratio_txt = failed
if bw_off_hz > 0
  if $?bw_on_hz
    let ratio_v = $bw_on_hz/bw_off_hz
    set ratio_txt = "$&ratio_v"
  end
end
echo "bw_ratio = $ratio_txt"
.endc
