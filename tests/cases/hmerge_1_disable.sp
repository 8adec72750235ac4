* HMERGE_1 disable on PIN rising from PIN = NIN = 0, slew 1 ns, load 10 fF, typ_3p30V_25C
* Written apart from wolmark.characterise as the second simulation of one disable arc. Y is
* timed from PIN's 50 % point until it has fallen a tenth of vdd (0.33 V) from its level at
* the start of the ramp, with 100 kohm to VSS beside the load.
.include header.spice
.include HMERGE_1.spice
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-7

* supplies
vvdd vdd 0 3.3
vvss vss 0 0

* PIN from the P rail's low level to VDD, its ramp centred on 10 ns and 1/0.6 ns long
vpin pin 0 pwl(0 0.99 9.166667n 0.99 10.833333n 3.3)
vnin nin 0 0

xcell pin nin y vdd vss HMERGE_1
cy y 0 10f
rpull y vss 100k

.control
set num_threads=1
tran 1p 20n 0 5p
meas tran pin_half when v(pin)=2.145 rise=1
meas tran y_start find v(y) at=9.166667n
let y_moved_level = y_start - 0.33
meas tran y_moved when v(y)=$&y_moved_level td=9.166667n fall=1
quit
.endc
.end
