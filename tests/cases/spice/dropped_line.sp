* rc bench whose resistor line has no value
vsrc src 0 pwl(0 0 1n 0 1.001n 1)
r1 src out
c1 out 0 1p
rleak out 0 1meg
.end
