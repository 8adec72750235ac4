* HNAND2_1 with its B pair swept and A held high by an HINV_1, typ_3p30V_25C
* Written apart from wolmark.characterise as the second simulation of a receiver's
* transfer points; the slope is taken by ngspice's deriv on a 1 mV sweep.
.include header.spice
.include HNAND2_1.spice
.include HINV_1.spice

vsupply vdd 0 3.3
vground vss 0 0
vb b 0 0

* A held at 1: an HINV_1 fed with 0
va a 0 0
xa a a pa na vdd vss HINV_1
xcell pa na b b pout nout vdd vss HNAND2_1
xload pout nout lp ln vdd vss HINV_1

.control
set num_threads=1
dc vb 0 3.3 1m
let sp = deriv(v(pout))
let sn = deriv(v(nout))
meas dc vil_p when sp=-1 cross=1
meas dc vih_p when sp=-1 cross=last
meas dc vil_n when sn=-1 cross=1
meas dc vih_n when sn=-1 cross=last
quit
.endc
.end
