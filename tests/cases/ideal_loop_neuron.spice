* ideal two-pole loops for the loop bench's tests, in the port order of neuron_loop
* loop A: NG less 0.2 V -> -1 mS into 1 Meg || 159.155 pF (pole at 1 kHz) -> +1 uS into 1 Meg || 0.159155 pF
*         (1 MHz) -> unity buffer -> 10 k out to NGD; NG is loaded by 1 Meg, so T(0) = 1000 x 1 Meg/1.01 Meg
* loop B: PG less 0.7 V -> -1 mS into 10 Meg || 159.155 pF (100 Hz) -> +1 uS into 1 Meg || 0.530516 pF
*         (300 kHz) -> unity buffer -> 10 k out to PGD; PG loaded by 1 Meg, so T(0) = 10000 x 1 Meg/1.01 Meg
* the closed loops hold NG at 0.2 V and PG at 0.7 V, within 1/T(0)
.subckt neuron_loop VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3 NGD NG PGD PG
rin IN VSS 1Meg
rout OUT VSS 1Meg
rx IBIAS VSS 100k
vrefa refa VSS 0.2
ga1 a1 VSS NG refa 1m
ra1 a1 VSS 1Meg
ca1 a1 VSS 159.155p
ga2 VSS a2 a1 VSS 1u
ra2 a2 VSS 1Meg
ca2 a2 VSS 0.159155p
ea ae VSS a2 VSS 1
roa ae NGD 10k
rla NG VSS 1Meg
vrefb refb VSS 0.7
gb1 b1 VSS PG refb 1m
rb1 b1 VSS 10Meg
cb1 b1 VSS 159.155p
gb2 VSS b2 b1 VSS 1u
rb2 b2 VSS 1Meg
cb2 b2 VSS 0.530516p
eb be VSS b2 VSS 1
rob be PGD 10k
rlb PG VSS 1Meg
.ends neuron_loop
