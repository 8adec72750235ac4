* HNAND2_1 alone, supply current after both input pairs rise, mos_ff 3.6 V -40 C
* written apart from wolmark.characterise as the second simulation of its static figure;
* abstol lies below the fA currents on which the reduced-swing levels creep
.include header.spice
.include HINV_1.spice
.include HNAND2_1.spice
.options method=gear reltol=1e-5 abstol=1e-15

vsupply vdd 0 3.6
vcell vcell 0 3.6
vground vss 0 0

* each HINV_1 turns a falling step into a rising pair
va a 0 pwl(0 3.6 1n 3.6 2n 0)
vb b 0 pwl(0 3.6 1n 3.6 2n 0)
xa a a pa na vdd vss HINV_1
xb b b pb nb vdd vss HINV_1
xcell pa na pb nb pout nout vcell vss HNAND2_1

.control
set num_threads=1
tran 0.1u 1.003m 0 0.5u
meas tran supply_10us find i(vcell) at=10.002u
meas tran supply_1ms find i(vcell) at=1.002m
meas tran pout_1ms find v(pout) at=1.002m
quit
.endc
.end
