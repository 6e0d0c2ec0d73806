* ideal neuron for start-up bench tests: OUT is held at VDD, as in the latched state of case C3, until t0, then
* relaxes with the time constant tau to VDD/2 + 3 mV; a pulse of 5 mV and 0.5 us at tglitch disturbs it once.
* The supply current is 1 uA through a 1 Meg resistor, and 4 uA more while latched
.subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3 t0=60u tau=2u tglitch=1
vsense IN VSS 0
* the programming loops' nodes at fixed values: PG 0.2 V below VDD, NG 0.35 V above VSS, the IBIAS node 2 mV
* above MID, its current going to VSS and not to VDD
bx IBIAS VSS v = v(MID) + 0.002
vpg PG VSS 0.8
vng NG VSS 0.35
rsupply VDD VSS 1Meg
blatch VDD VSS i = time < {t0} ? 4u*v(VDD) : 0
bout OUT VSS v = (time < {t0} ? v(VDD) : v(VDD)/2 + 0.003 + (v(VDD)/2 - 0.003)*exp(-(time - {t0})/{tau}))
+ + (time > {tglitch} && time < {tglitch} + 0.5u ? 0.005 : 0)
.ends neuron
