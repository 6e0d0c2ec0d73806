* ideal neuron for step bench tests: the output slews to VDD times logistic(Iin/200 nA) through 4Meg when rising
* and 2Meg when falling, so into 50 fF it settles to 1 percent in 4.6 time constants
.subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3
vsense IN VSS 0
* the programming loops' nodes at fixed, unequal distances: PG 0.2 V below VDD, NG 0.35 V above VSS,
* X (the IBIAS node) 2 mV and Y 3 mV above MID
bx IBIAS VSS v = v(MID) + 0.002
by Y VSS v = v(MID) + 0.003
vpg PG VSS 0.8
vng NG VSS 0.35
btarget target VSS v = v(VDD)/(1 + exp(-i(vsense)/200n))
bdrive OUT VSS i = (v(OUT) - v(target))/(v(target) > v(OUT) ? 4Meg : 2Meg)
.ends neuron
