* HINV_1 chain, 10 mA for 1 ns pulling the middle gate's NOUT down
* Written apart from wolmark.ratio as the second simulation of its glitch figure. The middle
* gate's input is low, so its NOUT is high and the next gate's NOUT is low.
.include header.spice
.include HINV_1.spice
.options method=gear reltol=1e-4 trtol=1

vsupply vdd 0 {vdd}
vground vss 0 0
vin in 0 {vdd}
x1 in in p1 n1 vdd vss HINV_1
x2 p1 n1 p2 n2 vdd vss HINV_1
x3 p2 n2 p3 n3 vdd vss HINV_1
x4 p3 n3 p4 n4 vdd vss HINV_1

* ideal clamp in place of the junction, held at 27 C as in the strike benches
istrike n2 vss pulse(0 10m 2n 50p 50p 1n 1)
dclamp vss n2 dclamp temp=27
.model dclamp d(is=1e-15 n=0.02 cjo=0 rs=0)

.tran 0.002n 33n 0 0.01n
.meas tran before find v(n3) at=2n
.meas tran peak max v(n3) from=2n to=33n

.control
set num_threads=1
run
quit
.endc
.end
