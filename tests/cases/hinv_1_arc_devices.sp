* HINV_1 NOUT fall, single-device currents for the hand calculation, typ_3p30V_25C
.lib "%MODELS%" mos_tt
.temp 25

* supply and the NIN high level (vdd - 0.69)
vvdd vdd 0 3.3
vnin nin 0 2.61

* NOUT is swept, and each device sits behind its own ammeter
vnout nout 0 0

* M4 on, drain current out of NOUT
vstrong nout strong 0
xstrong strong nin 0 0 sg13_hv_nmos w=0.77u l=0.45u

* M4 off, its leakage out of NOUT with the inputs low
vleak nout leak 0
xleak leak 0 0 0 sg13_hv_nmos w=0.77u l=0.45u

* M3 with its gate on POUT, still at VDD, current into NOUT
vweak weak nout 0
xweak vdd vdd weak 0 sg13_hv_nmos w=0.3u l=0.7u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vnout 0 3.3 0.005
wrdata devices.txt i(vstrong) i(vleak) i(vweak)
quit
.endc
.end
