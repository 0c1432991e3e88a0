* two inverters back to back, from ideal sources: the operating point from
* nothing is the balance point with both nodes at vdd/2, while a start from
* a vdd ramp leaves a low (its 2 nF charges slower than the 1 nF of y) and y
* high. The bench writes the .include of the power-up's .nodeset file after
* the supply line.
.param vdd=1
vsupply vdd 0 {vdd}
ba x 0 v=v(vdd)/2*(1-tanh(10*(v(y)-v(vdd)/2)))
ra x a 1k
ca a 0 2n
bb z 0 v=v(vdd)/2*(1-tanh(10*(v(a)-v(vdd)/2)))
rb z y 1k
cb y 0 1n
