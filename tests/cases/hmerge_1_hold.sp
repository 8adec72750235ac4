* HMERGE_1 holding Y while a strike on its HINV_1 driver splits the pair, 10 fF on Y
* Written apart from wolmark.characterise as the second simulation of its hold run. A flat
* 10 mA strike with an ideal clamp holds the struck driver output at its rail from 2 ns to
* 14 ns. The tolerances (reltol 1e-6, vntol 0.1 uV, abstol 1 fA) resolve the tens of
* microvolts that Y droops at the high rail.
.include header.spice
.include HINV_1.spice
.include HMERGE_1.spice
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-7

vsupply vdd 0 {vdd}
vground vss 0 0
.model ideal d(is=1e-15 n=0.02 cjo=0 rs=0)

* Y held low: the driver's outputs are high and the strike pulls its NOUT down to VSS
va_low a_low 0 0
xdrive_low a_low a_low p_low n_low vdd vss HINV_1
xmerge_low p_low n_low y_low vdd vss HMERGE_1
cy_low y_low 0 10f
istrike_low n_low vss pulse(0 10m 2n 50p 50p 12n 1)
dclamp_low vss n_low ideal temp=27

* Y held high: the driver's outputs are low and the strike pulls its POUT up to VDD
va_high a_high 0 {vdd}
xdrive_high a_high a_high p_high n_high vdd vss HINV_1
xmerge_high p_high n_high y_high vdd vss HMERGE_1
cy_high y_high 0 10f
istrike_high vdd p_high pulse(0 10m 2n 50p 50p 12n 1)
dclamp_high p_high vdd ideal temp=27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 14n 0 5p
wrdata hold.txt v(y_low) v(n_low) v(p_low) v(y_high) v(p_high) v(n_high)
quit
.endc
.end
