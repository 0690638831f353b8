* rc bench with its resistance from a model file two levels down
.include "${models}"
vsrc src 0 pwl(0 0 1n 0 1.001n 1)
r1 src out {load_resistance}
c1 out 0 1p
.end
