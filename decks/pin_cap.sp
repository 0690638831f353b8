* pin capacitance bench: ${cell} pin ${pin} at ${corner}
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

* each input's charge is the current through its vsense, integrated over each edge
vdrv drv 0 pwl(0 0 1 0)
${duts}

.save ${saves}
.end
