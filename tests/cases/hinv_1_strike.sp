* HINV_1 chain, 1 pC pulling down the middle gate's NOUT while it holds 1
* written apart from wolmark.seu as the second simulation of one of its cases
.include header.spice
.include HINV_1.spice
.options method=gear reltol=1e-5

vsupply vdd 0 3.3
vground vss 0 0
vin a 0 3.3

xa a a bp bn vdd vss HINV_1
xb bp bn cp cn vdd vss HINV_1
xc cp cn dp dn vdd vss HINV_1
xd dp dn ep en vdd vss HINV_1

* 1 pC as i(t) = I0 (exp(-t/200p) - exp(-t/5p)) from 2 ns, so I0 = 1p / 195p
istrike cn vss exp(0 5.1282m 2n 5p 2n 200p)
dclamp vss cn ideal temp=27
.model ideal d(is=1e-15 n=0.02 cjo=0 rs=0)

.control
set num_threads=1
tran 2p 34n
meas tran struck_min min v(cn) from=24n to=34n
meas tran struck_max max v(cn) from=24n to=34n
meas tran third_pout_max max v(dp) from=0 to=34n
meas tran third_nout_max max v(dn) from=0 to=34n
quit
.endc
.end
