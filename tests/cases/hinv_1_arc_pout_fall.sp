* HINV_1 POUT fall on PIN and NIN rising, slew 1 ns, load 10 fF, typ_3p30V_25C
.lib "%MODELS%" mos_tt
.temp 25
.include "%NETLIST%"

* supplies
vvdd vdd 0 3.3
vvss vss 0 0

* inputs from the all-low operating point, rising together
* The ramps share their 50 % point at 10 ns and last 1/0.6 ns, so 20 to 80 % takes 1 ns.
vpin pin 0 pwl(0 0.99 9.166667n 0.99 10.833333n 3.3)
vnin nin 0 pwl(0 0 9.166667n 0 10.833333n 2.61)

* cell, both outputs loaded
xcell pin nin pout nout vdd vss HINV_1
cpout pout 0 10f
cnout nout 0 10f

.control
set num_threads=1
tran 5p 211.666667n 0 10p

* input 50 % points
meas tran pin_half when v(pin)=2.145 rise=1
meas tran nin_half when v(nin)=1.305 rise=1

* swing from the start of the ramp to one ramp and 200 ns past the 50 % point
meas tran pout_start find v(pout) at=9.166667n
meas tran pout_end find v(pout) at=211.666667n
let pout_fifty = pout_start + 0.5 * (pout_end - pout_start)
let pout_twenty = pout_start + 0.2 * (pout_end - pout_start)
let pout_eighty = pout_start + 0.8 * (pout_end - pout_start)

* falling edge
meas tran pout_half when v(pout)=$&pout_fifty td=9.166667n fall=1
meas tran pout_upper when v(pout)=$&pout_twenty td=9.166667n fall=1
meas tran pout_lower when v(pout)=$&pout_eighty td=9.166667n fall=1
quit
.endc
.end
