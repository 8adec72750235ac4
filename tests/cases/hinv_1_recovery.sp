* HINV_1 chain, 10 mA for 10 ns pulling the middle gate's POUT up
* Written apart from wolmark.ratio as the second simulation of its recovery time. The middle
* gate's input is high, so its POUT is low; the test supplies bands.spice (.param vilp).
.include header.spice
.include HINV_1.spice
.include bands.spice
.options method=gear reltol=1e-4 trtol=1

vsupply vdd 0 {vdd}
vground vss 0 0
vin in 0 0
x1 in in p1 n1 vdd vss HINV_1
x2 p1 n1 p2 n2 vdd vss HINV_1
x3 p2 n2 p3 n3 vdd vss HINV_1
x4 p3 n3 p4 n4 vdd vss HINV_1

istrike vdd p2 pulse(0 10m 2n 50p 50p 10n 1)
dclamp p2 vdd dclamp temp=27
.model dclamp d(is=1e-15 n=0.02 cjo=0 rs=0)

.tran 0.002n 60n 0 0.01n
.meas tran back when v(p2)='vilp' fall=last

.control
set num_threads=1
run
quit
.endc
.end
