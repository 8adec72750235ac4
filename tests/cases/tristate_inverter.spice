* three-state inverter on sg13_hv devices, a stand-in for the driver-off capacitance test
.subckt TTRI A EN Y VDD VSS
X0 enb EN VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
X1 enb EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
X2 up A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
X3 Y enb up VDD sg13_hv_pmos w=1u l=0.45u ng=1
X4 Y EN down VSS sg13_hv_nmos w=1u l=0.45u ng=1
X5 down A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
