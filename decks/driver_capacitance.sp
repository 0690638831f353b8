* driver unit capacitances at ${corner}: small-signal drain and gate-to-drain, per unit
${header}

vdd vddio 0 ${vddio}

* each copy: one unit with its drain at half the supply and its gate at an input level; the source
* that carries the ac signal sits on the drain or on the gate, and the drain source reads the current
${copies}

.end
