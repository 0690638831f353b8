* inverter on a lossless line: transistors beside the fitted law, at ${corner}
${header}
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

vdd vddio 0 ${vddio}

* each copy: its own input ramp, the transistor inverter and the fitted-law inverter, each on its own
* line whose Z0 and T_D come from the copy's L_t and C_t
${copies}

.save ${saves}
.end
