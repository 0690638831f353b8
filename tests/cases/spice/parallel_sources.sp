* two sources forced onto one node
vsrc src 0 pwl(0 0 1n 0 1.001n 1)
vclash src 0 0.5
r1 src out 1k
c1 out 0 1p
.end
