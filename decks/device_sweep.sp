* device sweep: pad driver units at ${corner}
${header}
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 gmin=1e-15

* each unit with its source and bulk at ground; the p unit is driven below ground
vdn dn 0 0
vgn gn 0 0
${nunit}
vdp dp 0 0
vgp gp 0 0
${punit}

.save i(vdn) i(vdp) v(dn) v(gn) v(dp) v(gp)
.end
