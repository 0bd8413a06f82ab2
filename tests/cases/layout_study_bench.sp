layout study cell, mirror currents and the PNP's emitter voltage
.include tests/cases/layout_study.spice

* The NMOS mirror copies the rhigh feed into nout, and the PMOS mirror copies
* the rppd and PNP branch into pout. Both outputs are held by the bench.
vdd vdd 0 {vdd}
vnout nout 0 1.5
vpout pout 0 1.0
x1 vdd 0 nbias nout pbias pout vbe layout_study

.control
op
let inout = -1e6*i(vnout)
let ipout = 1e6*i(vpout)
let vbe_mv = 1e3*v(vbe)
echo "nout_ua = $&inout"
echo "pout_ua = $&ipout"
echo "vbe_mv = $&vbe_mv"
.endc
.end
