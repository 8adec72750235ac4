* Four HINV_1 in a chain, loaded by a fifth
.subckt hinv_1_chain4 pin nin pout nout vdd vss
xstage1 pin nin p1 n1 vdd vss HINV_1
xstage2 p1 n1 p2 n2 vdd vss HINV_1
xstage3 p2 n2 p3 n3 vdd vss HINV_1
xstage4 p3 n3 pout nout vdd vss HINV_1
xload pout nout load_pout load_nout vdd vss HINV_1
.ends hinv_1_chain4
