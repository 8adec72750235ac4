* HINV_1 pair delay at a fanout of four
* Written apart from wolmark.ratio as the second simulation of its pair delay. The test
* supplies header.spice, HINV_1.spice and middles.spice (.param midp and midn).
.include header.spice
.include HINV_1.spice
.include middles.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0
vin in 0 pwl(0 0 2n 0 2.05n {vdd} 100n {vdd} 100.05n 0)

* six stages, each output driving the next stage and three more inputs
xa in in ap an vdd vss HINV_1
xb ap an bp bn vdd vss HINV_1
xc bp bn cp cn vdd vss HINV_1
xd cp cn dp dn vdd vss HINV_1
xe dp dn ep en vdd vss HINV_1
xf ep en fp fn vdd vss HINV_1
xa1 ap an la1p la1n vdd vss HINV_1
xa2 ap an la2p la2n vdd vss HINV_1
xa3 ap an la3p la3n vdd vss HINV_1
xb1 bp bn lb1p lb1n vdd vss HINV_1
xb2 bp bn lb2p lb2n vdd vss HINV_1
xb3 bp bn lb3p lb3n vdd vss HINV_1
xc1 cp cn lc1p lc1n vdd vss HINV_1
xc2 cp cn lc2p lc2n vdd vss HINV_1
xc3 cp cn lc3p lc3n vdd vss HINV_1
xd1 dp dn ld1p ld1n vdd vss HINV_1
xd2 dp dn ld2p ld2n vdd vss HINV_1
xd3 dp dn ld3p ld3n vdd vss HINV_1
xe1 ep en le1p le1n vdd vss HINV_1
xe2 ep en le2p le2n vdd vss HINV_1
xe3 ep en le3p le3n vdd vss HINV_1
xf1 fp fn lf1p lf1n vdd vss HINV_1
xf2 fp fn lf2p lf2n vdd vss HINV_1
xf3 fp fn lf3p lf3n vdd vss HINV_1

.tran 0.01n 200n 0 0.05n

* third stage to fifth, after the input rises (both fall) and after it falls (both rise)
.meas tran p_rise trig v(cp) val='midp' fall=1 targ v(ep) val='midp' fall=1
.meas tran n_rise trig v(cn) val='midn' fall=1 targ v(en) val='midn' fall=1
.meas tran p_fall trig v(cp) val='midp' rise=1 targ v(ep) val='midp' rise=1
.meas tran n_fall trig v(cn) val='midn' rise=1 targ v(en) val='midn' rise=1

.control
set num_threads=1
run
quit
.endc
.end
