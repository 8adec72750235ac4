* HMERGE_1 Y with its pair split (PIN at VDD, NIN at VSS): capacitance from Y's admittance
* Written apart from wolmark.characterise as the second simulation of Y's off capacitance.
* Each of 21 copies holds Y at its own bias, from 0 to vdd in twentieths, and the test
* averages imag(i)/(2 pi f) over the swing. Copies share only ideal supplies, so each
* source's current is its own copy's admittance. The figure moves 1 % from 10 kHz to 10 MHz
* and 2 % more to 1 GHz, because PMID follows Y through M2 only while M2 conducts.
.include header.spice
.include HMERGE_1.spice
.options reltol=1e-6 abstol=1e-15

vsupply vdd 0 {vdd}
vground vss 0 0
vpin pin 0 {vdd}
vnin nin 0 0

vy0 y0 0 dc {vdd*0/20} ac 1
x0 pin nin y0 vdd vss HMERGE_1
vy1 y1 0 dc {vdd*1/20} ac 1
x1 pin nin y1 vdd vss HMERGE_1
vy2 y2 0 dc {vdd*2/20} ac 1
x2 pin nin y2 vdd vss HMERGE_1
vy3 y3 0 dc {vdd*3/20} ac 1
x3 pin nin y3 vdd vss HMERGE_1
vy4 y4 0 dc {vdd*4/20} ac 1
x4 pin nin y4 vdd vss HMERGE_1
vy5 y5 0 dc {vdd*5/20} ac 1
x5 pin nin y5 vdd vss HMERGE_1
vy6 y6 0 dc {vdd*6/20} ac 1
x6 pin nin y6 vdd vss HMERGE_1
vy7 y7 0 dc {vdd*7/20} ac 1
x7 pin nin y7 vdd vss HMERGE_1
vy8 y8 0 dc {vdd*8/20} ac 1
x8 pin nin y8 vdd vss HMERGE_1
vy9 y9 0 dc {vdd*9/20} ac 1
x9 pin nin y9 vdd vss HMERGE_1
vy10 y10 0 dc {vdd*10/20} ac 1
x10 pin nin y10 vdd vss HMERGE_1
vy11 y11 0 dc {vdd*11/20} ac 1
x11 pin nin y11 vdd vss HMERGE_1
vy12 y12 0 dc {vdd*12/20} ac 1
x12 pin nin y12 vdd vss HMERGE_1
vy13 y13 0 dc {vdd*13/20} ac 1
x13 pin nin y13 vdd vss HMERGE_1
vy14 y14 0 dc {vdd*14/20} ac 1
x14 pin nin y14 vdd vss HMERGE_1
vy15 y15 0 dc {vdd*15/20} ac 1
x15 pin nin y15 vdd vss HMERGE_1
vy16 y16 0 dc {vdd*16/20} ac 1
x16 pin nin y16 vdd vss HMERGE_1
vy17 y17 0 dc {vdd*17/20} ac 1
x17 pin nin y17 vdd vss HMERGE_1
vy18 y18 0 dc {vdd*18/20} ac 1
x18 pin nin y18 vdd vss HMERGE_1
vy19 y19 0 dc {vdd*19/20} ac 1
x19 pin nin y19 vdd vss HMERGE_1
vy20 y20 0 dc {vdd*20/20} ac 1
x20 pin nin y20 vdd vss HMERGE_1

.control
set num_threads=1
ac lin 1 10meg 10meg
print imag(i(vy0))
print imag(i(vy1))
print imag(i(vy2))
print imag(i(vy3))
print imag(i(vy4))
print imag(i(vy5))
print imag(i(vy6))
print imag(i(vy7))
print imag(i(vy8))
print imag(i(vy9))
print imag(i(vy10))
print imag(i(vy11))
print imag(i(vy12))
print imag(i(vy13))
print imag(i(vy14))
print imag(i(vy15))
print imag(i(vy16))
print imag(i(vy17))
print imag(i(vy18))
print imag(i(vy19))
print imag(i(vy20))
quit
.endc
.end
