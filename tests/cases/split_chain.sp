* A split pair through two gates: HNAND2_1 then HNOR2_1, extracted, typ_3p30V_25C
* written apart from the Verilog models as the second simulation of the outputs they hold;
* a and b reach the first gate's A pair through separate inverters, so the pair splits when they differ
.include header.spice
.include HINV_1.spice
.include HNAND2_1.spice
.include HNOR2_1.spice

vsupply vdd 0 3.3
vground vss 0 0

* A pair: legal 0, P low N high, legal 1, P low N high, legal 0, P high N low, legal 1, P high N low
va a 0 pwl(0 3.3 400n 3.3 401n 0 600n 0 601n 3.3 1000n 3.3 1001n 0)
vb b 0 pwl(0 3.3 200n 3.3 201n 0 800n 0 801n 3.3 1200n 3.3 1201n 0 1400n 0 1401n 3.3)
vc c 0 0
vd d 0 3.3

* drivers
xpa a a pa spare_a vdd vss HINV_1
xna b b spare_b na vdd vss HINV_1
xpb c c pb nb vdd vss HINV_1
xpd d d pd nd vdd vss HINV_1

* the first gate's B pair is high and the second gate's B pair low, neither controlling
xfirst pa na pb nb p1 n1 vdd vss HNAND2_1
xsecond p1 n1 pd nd p2 n2 vdd vss HNOR2_1

.control
set num_threads=1
tran 0.5n 1600n
foreach node p1 n1 p2 n2
  meas tran {$node}_legal_0 find v({$node}) at=190n
  meas tran {$node}_n_high_from_0 find v({$node}) at=390n
  meas tran {$node}_legal_1 find v({$node}) at=590n
  meas tran {$node}_n_high_from_1 find v({$node}) at=790n
  meas tran {$node}_p_high_from_0 find v({$node}) at=1190n
  meas tran {$node}_p_high_from_1 find v({$node}) at=1590n
end
quit
.endc
.end
