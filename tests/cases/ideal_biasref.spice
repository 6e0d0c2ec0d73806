* ideal biasref for the bench tests: the code read from B0 to B4 against VDD, every leg sinking
* (0.744 + 0.016 code) uA times (1 + 0.004 (T - 27 C)) times a factor of its own: 1.004 on OUT3 and 0.997 on OUT5,
* 1 on the others, so that code 16 puts the worst leg (OUT3) 0.4 percent off at 27 C and code 15 1.2 percent off
.subckt biasref VDD VSS OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 B0 B1 B2 B3 B4
bcode code VSS v = (v(B0) + 2*v(B1) + 4*v(B2) + 8*v(B3) + 16*v(B4))/v(VDD)
rcode code VSS 1meg
bout0 OUT0 VSS i = 1e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bout1 OUT1 VSS i = 1e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bout2 OUT2 VSS i = 1e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bout3 OUT3 VSS i = 1.004e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bout4 OUT4 VSS i = 1e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bout5 OUT5 VSS i = 0.997e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bout6 OUT6 VSS i = 1e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bout7 OUT7 VSS i = 1e-6*(0.744 + 0.016*v(code))*(1 + 0.004*(temper - 27))
bsupply VDD VSS i = 5e-6
* inner nodes of the real cell that the trimmed bench seeds with nodesets, here only tied to VSS
rseednb NB VSS 1Meg
rseedpb PB VSS 1Meg
rseednr NR VSS 1Meg
rseedo O VSS 1Meg
rseedc C VSS 1Meg
rseedda DA VSS 1Meg
rseedt T VSS 1Meg
rseedvg VG VSS 1Meg
rseedvk VK VSS 1Meg
rseeds S VSS 1Meg
rseedsx SX VSS 1Meg
.ends biasref
