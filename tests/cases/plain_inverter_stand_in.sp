* plain hv inverter at INV_1's sizes, a schematic stand-in for the plain band until INV_1 is drawn
.subckt plain_inverter_stand_in A Y VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
