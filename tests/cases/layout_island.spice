* PMOS pair in an n-well of its own, whose body a switch ties to VDD, and an NMOS load; a test case of the layout writer
.subckt layout_island VDD VSS IN OUT EN
XMA_1 OUT IN VDD WB sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMA_2 OUT IN VDD WB sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMS_1 WB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMN_1 OUT OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends layout_island
