* weak pull-up parts of sky130_fd_io__top_gpiov2 at ${corner}, ${variant}
.lib "${models}" ${process}
.temp ${temp}
.param vddio=${vddio}

* the res_generic_po segments that carry the pull-up's current in the extracted layout, 1 V across each
${resistors}

* the pull-up's PMOS pair, gate at ground, 50 mV across
vsource source 0 ${vddio}
vdrain drain 0 ${drain}
xp1 drain 0 source source sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=4 mult=4
xp2 drain 0 source source sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=4 mult=4

.control
op
${prints}
.endc
.end
