* ideal neuron for the trim tests: VDD times logistic(Iin/200 nA) and 15.625 mV per code about code 7.5, so that
* codes 7 and 8 lie exactly 7.8125 mV either side of VDD/2 (both exact in binary) and tie; no temperature term
* and 1 uA drawn from VDD
.subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3
vsense IN VSS 0
* the programming loops' nodes at fixed, unequal distances: PG 0.2 V below VDD, NG 0.35 V above VSS,
* X (the IBIAS node) 2 mV and Y 3 mV above MID
bx IBIAS VSS v = v(MID) + 0.002
by Y VSS v = v(MID) + 0.003
vpg PG VSS 0.8
vng NG VSS 0.35
rsupply VDD VSS 1Meg
bout OUT VSS v = v(VDD)/(1 + exp(-i(vsense)/200n))
+ + 0.015625*(floor(v(C0)/v(VDD) + 0.5) + 2*floor(v(C1)/v(VDD) + 0.5) + 4*floor(v(C2)/v(VDD) + 0.5) + 8*floor(v(C3)/v(VDD) + 0.5) - 7.5)
* inner nodes of the real cell that the trimmed bench seeds with nodesets, here only tied to VSS, and the nodes held
* by sources, which need a conductance for a nodeset
rseedng NG VSS 1Meg
rseedpg PG VSS 1Meg
rseedy Y VSS 1Meg
rseedib IBIAS VSS 1Meg
rseedy1 Y1 VSS 1Meg
rseedx2 X2 VSS 1Meg
rseedsn SN VSS 1Meg
rseedvb1 VB1 VSS 1Meg
rseedvb2 VB2 VSS 1Meg
rseedsa SA VSS 1Meg
rseedsb SB VSS 1Meg
rseedda1 DA1 VSS 1Meg
rseedda2 DA2 VSS 1Meg
rseedda3 DA3 VSS 1Meg
rseeddb1 DB1 VSS 1Meg
rseeddb2 DB2 VSS 1Meg
rseeddb3 DB3 VSS 1Meg
rseeddb4 DB4 VSS 1Meg
.ends neuron
