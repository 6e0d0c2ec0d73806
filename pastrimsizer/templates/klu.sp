* KLU solves the extracted netlist about six times faster than the default solver; the shunt of 1e-15 S
* at every node keeps it from finding the resistor mesh of the extracted wiring singular
.options klu rshunt=1e15