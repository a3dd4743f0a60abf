* one resistor: its resistance at the corner, from 10 uA through it (R4: corner composition)
* The cell res1 (a b) is the kit's resistor with its body at b; signoff or the test supplies it.
xdut a 0 res1
i1 0 a dc 10u
.control
op
let r_ohm = v(a)/10u
print r_ohm
.endc
.end
