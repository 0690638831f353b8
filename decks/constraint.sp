* constraint bench: ${cell} at ${corner}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16

vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
vvpb vpb 0 ${vdd}
vvnb vnb 0 0

* each copy has its own clock, data and clear, set point by point with alter
${sources}

${copies}

.save ${saves}
.end
