* Guard rule netlist with no subcircuit
.end
