* arc bench: ${cell} ${arc} at ${corner}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17

vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
vvpb vpb 0 ${vdd}
vvnb vnb 0 0
vhigh high 0 ${vdd}
vlow low 0 0

* driven pins, set point by point with alter
${sources}

* one copy of the cell a load index
${copies}

* drive strength: the output held at half supply
vforce forced 0 ${half}
${driver}

.save ${saves}
.end
