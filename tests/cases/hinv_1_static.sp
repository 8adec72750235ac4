* HINV_1 alone, supply current after its input pair rises, mos_ff 3.6 V -40 C
* Written apart from wolmark.characterise as the second simulation of the ratio study's
* static figure; abstol lies below the fA currents on which the reduced-swing levels creep.
.include header.spice
.include HINV_1.spice
.options method=gear reltol=1e-5 abstol=1e-15

vsupply vdd 0 3.6
vcell vcell 0 3.6
vground vss 0 0

* an HINV_1 turns a falling step into a rising pair
va a 0 pwl(0 3.6 1n 3.6 2n 0)
xa a a pin nin vdd vss HINV_1
xcell pin nin pout nout vcell vss HINV_1

.control
set num_threads=1
tran 0.1u 12u 0 0.5u
meas tran supply_10us find i(vcell) at=10.002u
quit
.endc
.end
