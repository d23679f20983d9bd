* A netlist of bare devices without a subcircuit
R1 a b 1k
