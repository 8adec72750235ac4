* Two HINV_1 in a chain into HMERGE_1
.subckt hinv_1_merge pin nin y vdd vss
xstage1 pin nin p1 n1 vdd vss HINV_1
xstage2 p1 n1 p2 n2 vdd vss HINV_1
xmerge p2 n2 y vdd vss HMERGE_1
.ends hinv_1_merge
