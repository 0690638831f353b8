* kit gap probe: ${cell} at ${corner}, ${variant}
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

* one ramp up and one down on the related pin
vdrv drv 0 pwl(0 0 ${t_rise} 0 ${t_rise_end} ${vdd} ${t_fall} ${vdd} ${t_fall_end} 0)
${instance}
cload y 0 ${load}p

.tran ${tmax} ${stop} 0 ${tmax}
.meas tran d_rise trig v(drv) val=${half} rise=1 targ v(y) val=${half} ${out_rise}=1
.meas tran d_fall trig v(drv) val=${half} fall=1 targ v(y) val=${half} ${out_fall}=1
.end
