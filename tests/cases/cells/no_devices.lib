* Made-up model library whose tt section is empty, for cells that hold no device
.lib tt
.endl tt
