* NMOS mirror fed through a two-segment resistor, a test case of the layout writer
.subckt layout_resistor VDD VSS OUT
XR1_1 VDD R1_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4
XR1_2 R1_1 IREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=4
XMN1_1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMN1_2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMN2_1 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMN2_2 OUT IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends layout_resistor
