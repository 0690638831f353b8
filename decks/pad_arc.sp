* pad arc bench: sky130_fd_io__top_gpiov2 ${arc} at ${corner}
${header}
.include "${netlist}"
* KLU needs the shunts to find the operating point of the extracted pad
.option ${options}

* supplies
${supplies}

* static controls of the mode
${static}

* OUT, set point by point with alter
${driven}

xpad ${ports} sky130_fd_io__top_gpiov2

* load on PAD
${load}

.save ${saves}
.end
