* Rest of a p-side series node below an HINV_1 whose input is high
* Written apart from wolmark.ratio as the second simulation of its series-node figure: the
* upper device of a two-high p-stack is off, the lower one's gate and drain sit at the P
* rail's low level. The test supplies header.spice, HINV_1.spice and stack.spice (.param width).
.include header.spice
.include HINV_1.spice
.include stack.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}
xgate high high low lown vdd vss HINV_1
xupper mid vdd vdd vdd sg13_hv_pmos w={width} l=0.45u
xlower low low mid vdd sg13_hv_pmos w={width} l=0.45u

.control
set num_threads=1
op
print v(mid)
quit
.endc
.end
