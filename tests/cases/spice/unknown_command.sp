* rc bench with a dot command ngspice does not know
vsrc src 0 pwl(0 0 1n 0 1.001n 1)
r1 src out 1k
c1 out 0 1p
.frobnicate 3
.end
