* a neuron netlist cut short: the subcircuit has no end
.subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3
rload OUT VSS 1Meg
