* enable: settling of tia_sg13g2 after the sequencer's enable request, from 0 V on every node
* The sequencer (rtl/sequencer.v, built by `make rtl` into build/rtl/sequencer.so) runs inside
* ngspice through d_cosim. It drives EN and FS of xdut from a 500 MHz clock; the request rises
* at 10 ns; the input is dark; the transient starts with every node at 0 V (uic).
* settle_ns  time from the request to the last moment at which v(out), v(ref) or the current
*            from the VDD source lies more than 1 % from its final value.
*            Final values come from a DC operating point of a second instance, xfin, with EN
*            high, FS low and the same dark input: there REF equals OUT less the hold
*            capacitor's gate leakage times the hold resistance. Never from the transient
*            (second review, case 1). The current condition sees a bias that starts late
*            (second review, case 2).
*            Still outside the band at the end of the run (150 ns), or no request seen:
*            settle_ns = failed.
* en_ns, fs_ns, ready_ns  the sequencer's en rise, fs fall and ready rise, from the request;
*            printed for the record, judged by no row.
* enable.txt in the run folder holds v(en), v(fs), v(out) and v(ref), each after its time column,
* for the datasheet's plot.
.include ../../cells/tia_sg13g2.spice

* defaults for a run outside signoff; the corner's .param lines come later and win
.param vdd=1.2 cpd=150f cload=50f

vsup vdd 0 {vdd}
vg2en g2en 0 {vdd}
xdut in out ref en fs g2en vdd 0 tia_sg13g2
iin 0 in dc 0
cpd in 0 {cpd}
cload out 0 {cload}

* the same cell held enabled and released, for the final values
vsupf vddf 0 {vdd}
venf enf 0 {vdd}
vfsf fsf 0 0
xfin inf outf reff enf fsf g2en vddf 0 tia_sg13g2
iinf 0 inf dc 0
cpdf inf 0 {cpd}
cloadf outf 0 {cload}

* sequencer: clk rising at 1 ns + k x 2 ns, reset released at 4 ns, request at 10 ns.
* Bridges switch at 0.6 V with 10 ps delays (their default is 1 ns).
vclk clk 0 pulse(0 {vdd} 0.99n 20p 20p 0.98n 2n)
vrst rst_n 0 pwl(0 0 4n 0 4.02n {vdd})
vreq req 0 pwl(0 0 10n 0 10.02n {vdd})
abridge_in [clk rst_n req] [clk_d rst_n_d req_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
aseq [clk_d rst_n_d req_d] [en_d fs_d ready_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay=10p
abridge_out [en_d fs_d ready_d] [en fs ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rready ready 0 1meg

.control
op
let out_final = v(outf)
let ref_final = v(reff)
let idd_final = -i(vsupf)
* kept as text: the transient makes a new plot, where these vectors are not seen
set out_f = "$&out_final"
set ref_f = "$&ref_final"
set idd_f = "$&idd_final"
tran 10p 150n 0 uic
wrdata enable.txt v(en) v(fs) v(out) v(ref)
let idd_t = -i(vsup)
let bad = (abs(v(out) - $out_f) gt 0.01*abs($out_f)) or (abs(v(ref) - $ref_f) gt 0.01*abs($ref_f)) or (abs(idd_t - $idd_f) gt 0.01*abs($idd_f))
let n_last = length(bad) - 1
let bad_end = bad[n_last]
set settle_txt = failed
if bad_end = 0 and vecmax(bad) > 0
  meas tran t_ok when bad=0.5 fall=last
  let settle_v = (t_ok - 10n)*1e9
  if settle_v > 0
    set settle_txt = "$&settle_v"
  end
end
echo "settle_ns = $settle_txt"
* each meas runs only where its crossing exists, so that none fails
set en_txt = failed
set fs_txt = failed
set ready_txt = failed
if vecmax(v(en)) > 0.6
  meas tran t_en when v(en)=0.6 rise=1
  let en_v = (t_en - 10n)*1e9
  set en_txt = "$&en_v"
end
if vecmax(v(fs)) > 0.6 and v(fs)[n_last] < 0.6
  meas tran t_fs when v(fs)=0.6 fall=1
  let fs_v = (t_fs - 10n)*1e9
  set fs_txt = "$&fs_v"
end
if vecmax(v(ready)) > 0.6
  meas tran t_ready when v(ready)=0.6 rise=1
  let ready_v = (t_ready - 10n)*1e9
  set ready_txt = "$&ready_v"
end
echo "en_ns = $en_txt"
echo "fs_ns = $fs_txt"
echo "ready_ns = $ready_txt"
.endc
.end
