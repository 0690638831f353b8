* rc bench: ${resistance} into ${capacitance}
vsrc src 0 pwl(0 0 ${rise} 0 ${rise_end} ${swing} ${fall} ${swing} ${fall_end} 0)
r1 src out ${resistance}
c1 out 0 ${capacitance}
.end
