* 10 pC strike pulling up the POUT of a loaded HINV_1 holding 0
.lib cornerMOShv.lib CORNER
.include HINV_1.spice
.param cl=250f q=10p
.temp TEMP
.options method=gear reltol=1e-4
VDD vdd 0 VSUPPLY
VSS vss 0 0
VA in 0 0

* driver, struck gate with its load, next gate, its load
XA in in ap an vdd vss HINV_1
XB ap an bp bn vdd vss HINV_1
CBP bp vss {cl}
CBN bn vss {cl}
XC bp bn cp cn vdd vss HINV_1
XD cp cn dp dn vdd vss HINV_1

* the clamp is held at 27 C: with n = 0.02 its saturation current would grow by e^500 at 125 C
Istrike vdd bp exp(0 {q/195p} 10n 5p 10n 200p)
Dclamp bp vdd dideal temp=27
.model dideal d(is=1e-15 n=0.02 cjo=0 rs=0)

.tran 10p 200n
.control
set num_threads=1

* band edges of this corner
set vil_p = VIL_P
set vih_p = VIH_P
set vih_n = VIH_N
echo "edge vil_p = $vil_p"
echo "edge vih_p = $vih_p"
echo "edge vih_n = $vih_n"

foreach load 0 40f 250f
  alterparam cl = $load
  reset
  run
  echo "load = $load"
  meas tran struck_before find v(bp) at=9n
  meas tran struck_back_at when v(bp)=$vil_p fall=1 td=10n
  meas tran next_pout_before find v(cp) at=9n
  meas tran next_pout_dip min v(cp) from=10n to=200n
  meas tran next_nout_dip min v(cn) from=10n to=200n
end
.endc
.end
