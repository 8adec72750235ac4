* HINV_1 output levels after the settle window, and in DC, driven at the level table
.lib cornerMOShv.lib CORNER
.include HINV_1.spice
.temp TEMP
.param cl=2f
.options method=gear reltol=1e-4
VDD vdd 0 VSUPPLY
VSS vss 0 0
VP pin 0 pwl(0 0.99 1n 0.99 1.2n VSUPPLY 301n VSUPPLY 301.2n 0.99)
VN nin 0 pwl(0 0 1n 0 1.2n NHIGH 301n NHIGH 301.2n 0)
XA pin nin pout nout vdd vss HINV_1
CP pout vss {cl}
CN nout vss {cl}

* a chain of two from full-swing inputs gives the DC levels
VC cin 0 0
XC cin cin cp cn vdd vss HINV_1
XD cp cn dp dn vdd vss HINV_1

.control
set num_threads=1
op
echo "dc_pout_low = $&v(dp)"
echo "dc_nout_low = $&v(dn)"
alter VC = VSUPPLY
op
echo "dc_pout_high = $&v(dp)"
echo "dc_nout_high = $&v(dn)"
foreach load 2f 10f 50f
  alterparam cl = $load
  reset
  tran 10p 502n 0 0.5n
  echo "load = $load"
  meas tran pout_200ns find v(pout) at=201.1n
  meas tran nout_200ns find v(nout) at=501.1n
end
.endc
.end
