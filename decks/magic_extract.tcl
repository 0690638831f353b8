# Flat extraction of ${cell}

# Replace the search path, because the kit's magicrc already lists its own libraries
path search {${layout}}

# Load the pad and flatten it
load ${cell}
flatten -dotoplabels ${flat}
load ${flat}

# Keep the .ext files in the work folder, never beside the layout
extract path {${workdir}}

# Extract capacitance with coupling
# Resistance extraction stays off because Magic crashes in it on this layout.
extract do capacitance
extract do coupling
extract do aliases
extract no resistance
extract all

# Write the flat netlist for ngspice
# The LVS defaults drop every parasitic, so they are set first and the thresholds after them.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice -p {${workdir}} -o {${workdir}/${flat}.spice}
quit -noprompt
