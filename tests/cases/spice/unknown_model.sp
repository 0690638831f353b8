* diode with a model that is never defined
vsrc src 0 pwl(0 0 1n 0 1.001n 1)
r1 src out 1k
d1 out 0 undefined_diode
c1 out 0 1p
.end
