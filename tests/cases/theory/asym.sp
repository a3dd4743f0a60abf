* the asymmetric resistance of Rf1, Rf2 and gm2 (Groeneveld, section 4.1.3): ideal R and VCCS
* Four copies: driven from OUT with IN grounded (o_*) and from IN with OUT grounded (i_*),
* gm2's current entering OUT (*_in: gm2 (v(out) - v(mid)) into OUT) or leaving it (*_out).
* Each takes 1 mA into its driven node and prints the resistance there.
.param rf1=200 rf2=600 gm2=1m
* from OUT, current entering OUT
r1a ina mida {rf1}
r2a mida outa {rf2}
g2a 0 outa outa mida {gm2}
va ina 0 0
ia 0 outa dc 1m
* from OUT, current leaving OUT (controlling nodes in the other order)
r1b inb midb {rf1}
r2b midb outb {rf2}
g2b 0 outb midb outb {gm2}
vb inb 0 0
ib 0 outb dc 1m
* from IN, current entering OUT
r1c inc midc {rf1}
r2c midc outc {rf2}
g2c 0 outc outc midc {gm2}
vc outc 0 0
ic 0 inc dc 1m
* from IN, current leaving OUT
r1d ind midd {rf1}
r2d midd outd {rf2}
g2d 0 outd midd outd {gm2}
vd outd 0 0
id 0 ind dc 1m
.control
op
let r_out_in_ohm = v(outa)/1m
let r_out_out_ohm = v(outb)/1m
let r_in_in_ohm = v(inc)/1m
let r_in_out_ohm = v(ind)/1m
print r_out_in_ohm r_out_out_ohm r_in_in_ohm r_in_out_ohm
.endc
.end
