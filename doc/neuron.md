# Neuron

The neuron maps an input current to an output voltage that follows VDD times logistic(Iin/200 nA) over plus or minus 1 uA at a 1.0 V supply. It is the resistive-type sigmoidal neuron of "Design of CMOS Circuits for the Implementation of the Activation Function in Artificial Neural Networks" (section 3.0.1, Table 3.1). A PMOS source M3 and an NMOS sink M4 carry a standing current into the summing node IN, so that the slope near zero input is 1/(gds3 + gds4), and two weak followers bend the output towards the rails. Two regulated loops program the standing current at the drain voltage that M3 and M4 see at zero input, which holds the slope over corners and temperatures. A 4-bit body trim sets the centre at 27 C, and the code is held at every other temperature.

Device sizes are in cells/neuron.toml, which both the netlist template and the layout writer read. The schematic cells/neuron.spice is rendered from it by `pastrimsizer netlist`, with one kit instance for each finger. Figures below name the run that made them. "The signoff run" means `signoff run signoff/activation.toml` on the extracted netlist at commit 92eebdb, and "the loop command" means `pastrimsizer loop` on the schematic at the same commit. Those runs predate the body trim, and the sections that they cover say so. "The trim's signoff run" means the same command at commit 107d1d8, the cell with the body trim, and "the trim's loop command" `pastrimsizer loop` at commit 1b73d47, whose cell differs from it only in the length of the well switches. "The sizing's signoff run" means the same command on the cell of commit f2af475, with the programming devices of the mismatch sizing (doc/mismatch_sizing.md). "The bend's signoff run" means the same command on the cell of commit c3a71c8, whose followers' diodes sit on the taps Q1 and Q3 (doc/bend_plan.md, doc/bend.md). "The loop repair's signoff run" means the same command on the cell of commit 06a7d67, with the compensation and the amplifiers' rows of Compensation and Layout. "The slope repair's signoff run" means the same command on the cell of commit ddcbc53, with thirty-two fingers each of M4, M6 and M6B and 550 fF on IBIAS (Slope under mismatch). "The sixty-four-finger signoff run" means the same command on the cell of commit 4d38ec1, with sixty-four fingers each of M4, M6 and M6B, eighty fingers of CNG and 790 fF on IBIAS (Slope under mismatch, doc/attempts/slope_2_nmos_x4.md), and "the sixty-four-finger loop command" `pastrimsizer loop` on the schematic of the same commit. Sections whose figures come from the trim's signoff run describe the cell before the mismatch sizing where they say so. Runs of other commits are named with their commit.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.0 V and ground |
| IN | input | signal current, positive into the cell; IN is the summing node and swings with the output |
| OUT | output | sigmoid voltage, the summing node seen through an always-on switch |
| IBIAS | input | one leg of `biasref`, sourced into the cell; its node is held at MID |
| MID | input | VDD/2 from a divider in `biasref`; it draws only gate current |
| FBB | input | 7/8 of VDD from the same divider, the well bias of a trim bit that is high; it carries only junction leakage |
| Q1, Q3 | input | VDD/4 and 3VDD/4 from the same divider, the taps on which the followers' diodes sit; Q1 takes in about 7 nA and Q3 gives out about 10 nA |
| C0 to C3 | input | centre trim code at VDD or VSS, C3 the most significant bit |

## Circuit

### Regulated programming
Two gates are shared by the programming branches and the centre branch. NG drives the NMOS devices M6, M6B and M4 (nfet, sixty-four fingers of 5/0.35 um each, sized for mismatch: Slope under mismatch), and PG drives the PMOS devices M5 and M3 (pfet, four fingers of 4/0.7 um each).

| Branch | Devices | Held by |
|---|---|---|
| X | IBIAS into the drain of M6 | amplifier A sets NG so that the IBIAS node sits at MID |
| Y | M5 from VDD against M6B to VSS | amplifier B sets PG so that the drain Y sits at MID |
| centre | M3 from VDD into IN, M4 from IN to VSS | nothing: IN is free and carries the signal |

M6 therefore carries IBIAS at a drain voltage of VDD/2, M6B copies it at the same drain voltage, and M5 carries the same current at a source-drain voltage of VDD/2. At zero input IN sits near VDD/2, where M3 and M4 see exactly the bias of M5 and M6, so the standing current equals IBIAS whatever the threshold voltages and the output conductances are. The current ratio holds at every corner (X lies 1.19 to 1.95 mV and Y -5.06 to +4.89 mV from MID, `x_offset_mv` and `y_offset_mv` of the trimmed bench in the signoff run), and the slope then follows the output conductance of M3 and M4 at that current.

### Amplifiers
Both amplifiers are single-stage operational transconductance amplifiers with an NMOS input pair and a PMOS mirror load, and both tails are mirrored from NG (MAT and MBT, nfet fingers of 0.42/2 um, sixteen each, against the sixty-four fingers of M6). The tail current is thus a fixed fraction of IBIAS, which bounds each amplifier's transconductance and moves it with the standing current: against M6, MAT has the ratio that one finger had against four before the mismatch sizing, when that tail carried about 10 nA at tt, 27 C (operating point of the schematic at commit fb4dbe5), and MBT the same. When M6 went from sixteen to thirty-two fingers, MAT kept its fingers and MBT went from four to six: with both tails' currents kept the loops lost about 5 degrees of margin, and with both halved the cell was still starting at the start-up bench's check time at ss, -40 C. When M6 doubled again, MAT doubled with it and MBT went to sixteen fingers, which shortened the start-up (Slope under mismatch). Beside each tail sits a boost tail of the start-up aid (MATS and MBTS), which carries nothing once the loops are at their operating point (Start-up aid).

| Amplifier | Input pair | Mirror load | Output | Senses | Drives |
|---|---|---|---|---|---|
| A | MA1, MA2, nfet 2 fingers of 4/0.5 um | MA3 to MA6, pfet 0.5/1 um | MA5 (pfet) sources, MA8 (nfet, mirrored from the diode MA7) sinks, 0.5/1 um | IBIAS node against MID | NG |
| B | MB1, MB2, nfet 2 fingers of 4/0.5 um | MB3 to MB6, pfet 1/4 um | MB5 (pfet) sources, MB8 (nfet, mirrored from the diode MB7) sinks, 1/4 um, MB8 cascoded by MB9 (nfet 1/1 um, gate on MID) | Y against MID | PG |

PG sits 0.100 to 0.639 V below VDD over the corners (`pg_margin_v` of the trimmed bench, the signoff run). The cascode MB9 keeps MB8 at about the drain voltage of its diode MB7, so B's systematic offset stays small with PG near the rail, and the long mirror keeps B's gain there (finding G4 of the design review).

### Compensation
Each loop has one dominant pole at its gate and a second at the node that the gate's device drives, X for loop A and Y for loop B, where only that device's output conductance holds the voltage. Each gate carries a lead network, an NMOS capacitor to VSS in series with an NMOS resistor in triode. Above the network's zero the gate's impedance is the resistor, so the loop falls as one integrator on X or Y through its crossover, until the resistor meets the rest of the gate's capacitance:

| Gate | Capacitor | Resistor |
|---|---|---|
| NG | CNG, nfet, eighty fingers of 6/12 um, gate on NG, source and drain on ZA, body on VSS | RZA, nfet 0.42/6 um from ZA to VSS, gate on VDD |
| PG | CPG, nfet, eight fingers of 5/8 um, gate on PG, source and drain on ZB | RZB, nfet 0.42/12 um from ZB to VSS, gate on VDD |

Loop A's crossover falls as the capacitance on X rises, and X carries the leg of biasref and its wiring beside the cell's own capacitance: on the extracted cell of commit 06a7d67 A's crossover lay at 151 to 296 kHz over the 15 points with no leg and at 106 to 175 kHz with 500 fF (Stand-ins for biasref, Loop stability). The zero must lie below the lowest crossover and the pole of RZA with NG's other capacitance above the highest. That capacitance was 0.75 to 1.6 pF between 0.1 and 1 MHz with sixteen fingers each of M4, M6 and M6B, mostly their gates and NG's wiring (an AC run of NG's impedance on the schematic with the extracted wiring of commit 9b8bbd2 on it, the runner not committed), and the zero and the pole stand apart by the ratio of CNG to it whatever RZA is. CNG therefore took forty fingers, five times its earlier eight, and RZA places the zero between the two. With sixty-four fingers of each the gates load NG four times as much as then, and CNG has eighty fingers: with forty the premise below read 38.1 degrees for A and 33.9 for B, with eighty 55.4 and 38.5 degrees (Slope under mismatch). RZB at 12 um puts loop B's zero below its crossover; loop B's ringing otherwise shows in loop A's gain near A's crossover, because both tails hang on NG. The boost tail MATS grew with CNG, to sixteen fingers of 1.68/2 um, so that amplifier A slews into the larger capacitor as fast after the supply ramp (Start-up aid).

The premise was run on the schematic with each net's wiring in the extracted netlist put on it as a capacitor to VSS, which reads lower margins than the extracted cell itself (studies/loop_wiring.py at commit 06a7d67, least over tt, ss, ff, sf and fs at -40 C and fs and sf at 85 C):

| Compensation | Wiring of the mirror nodes | Leg on IBIAS (fF) | Least PM A (deg) | Least PM B (deg) |
|---|---|---|---|---|
| CNG 8 fingers, RZA 0.42/10 um, RZB 0.42/1 um | 61 to 70 fF (DA), 49 to 67 fF (DB) | 0 | 16.7 (fs, -40 C) | 18.8 (sf, -40 C) |
| the same | the same | 500 | 8.6 (sf, -40 C) | 9.1 (sf, -40 C) |
| the same | 11.0 to 11.6 fF (DA), 22.0 to 23.2 fF (DB) | 0 | 41.7 (fs, -40 C) | 31.1 (sf, -40 C) |
| the same | the same | 500 | 19.8 (sf, -40 C) | 21.6 (sf, -40 C) |
| as built | 11.0 to 11.6 fF (DA), 22.0 to 23.2 fF (DB) | 0 | 55.2 (fs, -40 C) | 38.4 (sf, -40 C) |
| as built | the same | 500 | 42.6 (fs, -40 C) | 35.6 (sf, -40 C) |

In the premise short wiring alone lifts loop A's least margin to 41.7 degrees without the leg but leaves 19.8 degrees with it, and the compensation gives 55.2 and 42.6 degrees. The extracted cell of commit 06a7d67 read 48.38 and 47.90 degrees for A and B at the worst point with 500 fF, and the present cell reads 58.43 and 45.94 degrees with 790 fF (Loop stability). The same deck with sixty-four fingers, eighty of CNG, sixteen each of MAT and MBT, MATS at eight fingers (it carries nothing at the operating point), 800 fF on IBIAS and, as a guess at the added rows, 400 fF more wiring on NG and 60 fF on IBIAS read 56.6 degrees for A (ff, -40 C) and 38.4 for B (sf, -40 C) (a scratch runner on the deck of studies/loop_wiring.py, not committed).

CNG is an NMOS to VSS. With its gate at NG (0.31 to 0.50 V over corners) a PMOS to VDD is not in inversion when cold, and its capacitance falls to a third of its hot value, while an NMOS to VSS holds within 17 percent (studies/compensation_cap.py, one 6/12 um finger at NG's operating voltage):

| Point | NG (V) | PMOS to VDD (fF) | NMOS to VSS (fF) |
|---|---|---|---|
| ss, -40 C | 0.484 | 139.8 | 434.5 |
| tt, -40 C | 0.457 | 157.6 | 429.0 |
| sf, -40 C | 0.418 | 139.9 | 419.6 |
| fs, -40 C | 0.497 | 238.9 | 438.4 |
| tt, 27 C | 0.396 | 328.9 | 400.1 |
| sf, 85 C | 0.306 | 369.5 | 375.1 |
| fs, 85 C | 0.385 | 491.3 | 390.7 |

### Stand-ins for biasref
Until `biasref` gives its shaped legs and its divider, every bench feeds IBIAS, MID and FBB from stand-ins in the bench, never in the cell. All hang from a source at VDD of their own, the leg supply, so that neither counts in the neuron's supply current. Like the PMOS output of a mirror, the IBIAS source gives out within 0.1 V of the leg supply (its current is scaled by the headroom over 0.1 V, limited to 1), so that IBIAS's node can't be driven above VDD while M6 is off. In the start-up bench the leg supply ramps with VDD.

| Input | Stand-in | Pending row |
|---|---|---|
| IBIAS | behavioural current source, 0.78 uA at 27 C times (0.35 + 0.65 T/300.15 K), written with ngspice's `temper`, with 0.1 V of compliance to the leg supply; 0.667 uA at -40 C and 0.878 uA at 85 C (`ibias_ua` of the trimmed bench, the trim's signoff run). 790 fF from IBIAS to VSS stands for the drain of a leg and its wiring: a line of metal 2 between neighbours at the least width and spacing carries 0.232 fF/um, 761 fF over the height of a column of eight of these neurons (studies/leg_wire.py with the cell's height of 409.96 um), which leaves 29 fF for the leg's own drain, not simulated | brief:standin:ibias |
| MID | the middle tap of a divider of 1 Mohm in all, 500 kohm above and below it | brief:standin:mid |
| FBB | the upper tap of the same divider, 7/8 of the leg supply | brief:standin:fbb |
| Q1, Q3 | the taps at 1/4 and 3/4 of the same divider, whose segments are 125 kohm (leg supply to FBB), 125 kohm (to Q3), 250 kohm (to MID), 250 kohm (to Q1) and 250 kohm (to VSS) since the neuron bend issue | brief:standin:taps |

The stand-ins are written once, in pastrimsizer/templates/standins.sp, which the trimmed, offset, step, loop and start-up benches include. IBIAS was 0.7 uA at 27 C until the body trim, whose units take part of the PMOS side's current at a low output conductance (Trim units).

### Followers
M2 (nfet, 0.42/19 um, drain on VDD, source on IN) sources current into IN once IN falls below the tap Q1, and M1 (pfet, 0.42/6 um, source on IN, drain on VSS) sinks current once IN rises above the tap Q3. Each gate comes from a diode matched to its follower whose source sits on the tap, so that the follower carries its diode's current where IN stands at the tap, whatever the threshold at the process corner and the temperature. The taps are fractions of VDD, as the logistic is. The plan is doc/bend_plan.md, and its review's findings B1 to B5, which changed the diodes' mirrors and the wells of M1 and M1D, are in doc/design_review.rst.

| Device | Size | Connection | Role |
|---|---|---|---|
| M2 | nfet 0.42/19 um | drain VDD, gate VB2, source IN | lower follower |
| M2D | nfet 0.42/19 um | diode on VB2, source Q1 | matched diode of M2 |
| CB2 | nfet, two fingers of 6/10 um | gate VB2, drain, source and body VSS | holds VB2 while M2's channel forms |
| M1 | pfet 0.42/6 um | drain VSS, gate VB1, source IN, body IN | upper follower, in a well of its own |
| M1D | pfet 0.42/6 um | diode on VB1, source Q3, body Q3 | matched diode of M1, in a well of its own |
| M1B | nfet, four fingers of 1/0.35 um | drain VB1, gate NG, source VSS | draws M1D's current out of Q3 |
| M2C | nfet, four fingers of 1/0.35 um | drain PD, gate NG, source VSS | copy of M1B |
| MPD, M2B | pfet 0.42/1.5 um each | MPD a diode on PD; M2B drain VB2, gate PD, source VDD | turn M2C's current to feed M2D into Q1 |

The followers are long so that they work in moderate inversion, where their current grows by about a factor of four over the 150 mV below a tap, as the current that the logistic asks of them does (Bend). Both diodes' currents are copies of one NMOS mirror on NG, so that Q1 takes in about what Q3 gives out and MID, which lies between them on the divider, carries only their difference (finding B2): M2D carries 2.93 to 11.79 nA and M1D 2.96 to 9.59 nA over the 15 points, and MID moves by at most 0.47 mV for one neuron (fs, 85 C), where M2B's and M1B's drain voltages differ most (operating points of the schematic at zero input and code 8, during the neuron bend issue). M1 and M1D stand in wells tied to their own sources, so that neither carries back bias: VB1 = Q3 - VSG(M1D) then reads at least 0.045 V (sf, -40 C), where the wells on VDD left 0.013 V and M1B in triode (finding B3, the same operating points). At zero input M2 carries 0.1 to 13.9 pA and M1, whose well on IN leaves it no back bias, 5.6 to 161 pA (ff, 85 C), which moves the centre by at most about 0.2 mV through the cell's 1.25 Mohm (the same operating points); the well's own junction to the substrate is not in the schematic.

When IN falls to VSS, M2's channel forms and draws its charge from VB2. With the diode's few nA alone VB2 dipped by 210 mV and took the fall of the step bench to 1.26 us at sf, -40 C on the schematic, and CB2 holds the dip to about 12 mV (studies/bend_taps.py with `--step`, and the step bench with VB2 written out, during the neuron bend issue, before the review's changes).

### Centre trim
The trim is a body trim of small PMOS units beside M3. The units share M3's gate PG and source current from VDD into IN, and they are grouped by bit into n-wells of their own (1, 2, 4 and 8 units on the wells W0 to W3, each unit a pfet finger of 1.0/4 um in MT0 to MT3 and one of 0.42/4 um in ML0 to ML3). A bit at VSS holds its well at VDD, and a bit at VDD moves it to FBB, 7/8 of VDD. The forward body bias of 125 mV lowers the units' threshold, so that they source more current and raise the centre. Branch Y carries a copy of the 15 units, MY8 and MZ8 (8 units with their well on FBB) and MY7 and MZ7 (7 units with their well on VDD), so that at code 8 the PMOS side of the centre branch is the same as that of branch Y, and the loops leave the centre where they put Y. The range is therefore minus 8 to plus 7 steps about code 8.

| Device | Size | Connection | Role |
|---|---|---|---|
| MT0 to MT3 | pfet, 1, 2, 4 and 8 fingers of 1.0/4 um | drain IN, gate PG, source VDD, body W0 to W3 | the trim's units, wide fingers |
| ML0 to ML3 | pfet, 1, 2, 4 and 8 fingers of 0.42/4 um | drain IN, gate PG, source VDD, body W0 to W3 | the trim's units, narrow fingers |
| MY8, MZ8 | pfet, 8 fingers of 1.0/4 um and 8 of 0.42/4 um | drain Y, gate PG, source VDD, body FBB | copy of the units of C3 at code 8 |
| MY7, MZ7 | pfet, 7 fingers of 1.0/4 um and 7 of 0.42/4 um | drain Y, gate PG, source VDD, body VDD | copy of the units of C0 to C2 at code 8 |
| MWV0 to MWV3 | pfet 0.42/4 um | drain Wk, gate Ck, source VDD | ties the well to VDD while the bit is low |
| MWF0 to MWF3 | pfet 0.42/4 um | drain Wk, gate CBk, source FBB | ties the well to FBB while the bit is high |
| MIP0 to MIP3, MIN0 to MIN3 | pfet 0.42/2 um, nfet 0.42/1 um | inverter from Ck to CBk | drive the switches MWF |

A trimmed-out offset comes from threshold mismatch, so its current is gm x dVt, and the trim must move the centre by the same amount at every temperature with the code held from 27 C. A fixed trim current can't: at the shaped standing current M3's transconductance changes by -4.2 and +2.3 percent from 27 C to -40 and 85 C at tt, while a current that follows IBIAS changes by -14.5 and +12.6 percent (studies/body_trim.py at commit 1b73d47). The body trim changes the units' current as a shift of their gate voltage would, so its step changes with temperature as a transconductance does. A trimmed-out offset of M4's or of M3's threshold drifts by at most 7.9 percent of itself from 27 C to -40 or 85 C with the cell's units, where the old trim left up to 12.5 percent (Trim units, doc/trim_tracking.md).

In each bit the switch that is off stands with VSG = 0 and 125 mV across it and leaks from VDD into FBB, which the neurons of a column share. The switches are long for that reason: the neuron puts 2.1 nA into FBB at fs, 85 C, where switches of 0.42/1 um put 14.4 nA (doc/trim_leakage.md, review finding W1). The switched wells sit within 0.3 mV of FBB or VDD. With their gates at VDD the 15 main units pass at most 26.4 nA with their wells at VDD and 52.2 nA with their wells at FBB, at fs, 85 C, against 878 nA of standing current, and M3 alone passes 146.8 nA (doc/trim_leakage.md, finding D1). The units are never off in operation: the code moves only their wells, and at the operating point they carry 14.9 to 28.3 percent of IBIAS, from code 0 to code 15.

The centre at codes 0, 8 and 15 and the code chosen at 27 C, on the extracted cell (the trim's signoff run):

| Corner at 27 C | Code 0 (mV) | Code 8 (mV) | Code 15 (mV) | Mean step (mV) | Code chosen |
|---|---|---|---|---|---|
| tt | -71.7 | -0.9 | +60.2 | 8.79 | 8 |
| ss | -71.8 | -1.9 | +58.2 | 8.67 | 8 |
| ff | -72.0 | +0.1 | +62.4 | 8.96 | 8 |
| sf | -71.5 | -0.7 | +60.2 | 8.78 | 8 |
| fs | -72.7 | -0.9 | +61.2 | 8.93 | 8 |

ss_rlow and ff_rhigh read the same as ss and ff. Every corner takes code 8, because branch Y copies the units at code 8. The step is nearly the same at every corner, because the two fingers of a unit move oppositely over the process corners as over temperature. At fs, 85 C and sf, -40 C codes 0, 8 and 15 read -66.7, +5.7 and +68.2 mV and -73.8, -3.1 and +57.8 mV on the schematic (doc/trim_range.md, finding R1 of the design review).

The code is found at 27 C as a test program would: the trimmed bench measures every one of the 16 codes with no input, takes the code whose output lies nearest VDD/2 (a tie goes to the lower code) and holds it at the run's own temperature. The choice is written once, as the control fragment pastrimsizer/templates/choose_code.ctl, which the trimmed, offset and step benches include.

The offset bench (benches/offset.sp) holds the trimmed bench's circuit with a fixed current of -30 or +30 nA into IN, searches both codes at 27 C as the trimmed bench does, and prints the centre at zero input (`offset_centre_mv`). The current moves the untrimmed centre by about 37 mV, about four steps, so that the search must reach into the upper or the lower part of the range, as a mismatch sample would; the nominal cell takes code 8 at every corner, where a trim with a wrong weight can still land within a step (finding T4 of the design review). The row offset_centre of signoff/activation.toml holds it to the centre row's limits at tt, 27 C. In the trim's signoff run -30 nA reads -39.0 mV at code 8 and -3.85 mV at code 12, and +30 nA +37.2 mV at code 8 and +2.05 mV at code 4. The planted fault tests/faults/msb_inverted.patch puts the 16 fingers of MT3 and ML3 and their well on branch Y instead of IN, so that C3 lowers the centre instead of raising it, and signoff catches it through this row.

### Output switch
OUT is joined to the summing node IN by a transmission gate that is always on (MXN, nfet 2/0.35 um with its gate on VDD, and MXP, pfet 2/0.35 um with its gate on VSS). OUT draws no DC current, so the switch adds no DC error, and its resistance adds a time constant with the load on OUT. IN swings with the output, so a source driving it must reach from 0.004 to 0.186 V at -1 uA up to 0.917 to 1.007 V at +1 uA (`in_min_v` and `in_max_v` of the trimmed bench over the corners, the signoff run).

### Start-up aid
Both amplifier tails are mirrored from NG, so the loops have a state in which nothing flows: NG and PG near VSS, both tails off, M5 and M3 fully on, Y and IN at VDD and OUT at VDD (case C3 of the design review). With the compensation above the cell never leaves it after a supply ramp without help, and a slew-limited loop would take tens of microseconds even when it does (finding G2). The aid is a slew boost:

| Device | Size | Connection | Role |
|---|---|---|---|
| MSY | pfet 2/0.5 um | source Y, gate PG, drain SN | conducts while Y stands a threshold above PG |
| MSX | pfet 2/0.5 um | source IBIAS, gate PG, drain SN | conducts while IBIAS's node stands a threshold above PG |
| MSN | nfet 0.42/2 um | diode on SN | takes the senses' current |
| MATS | nfet, sixteen fingers of 1.68/2 um | from SA to VSS, gate SN | boost tail beside MAT, 64 times MSN |
| MBTS | nfet, eight fingers of 0.42/2 um | from SB to VSS, gate SN | boost tail beside MBT, 8 times MSN |
| MF | nfet 0.42/4 um | drain VDD, gate IBIAS, source NG | lifts NG while IBIAS's node is high and NG low |

After the ramp PG starts low while Y and IBIAS's node stand high, so the senses conduct and the amplifiers slew at up to 64 (A) and 8 (B) times the senses' current. A's boost is the larger because it charges CNG's eighty fingers. With MATS as wide as MBTS the extracted cell at ss, -40 C read 470 mV below the centre 80 us after the ramp, and with MATS three times as wide 13.6 mV (the start-up bench on an extracted netlist of the loop repair's layout with RZB at 1 um, MATS's fingers repeated, the runner not committed); as built it reads -7.36 mV (the sixty-four-finger signoff run). With sixty-four fingers of M4, M6 and M6B, CNG of eighty and MATS of sixteen, MBTS doubled as well left ss, -40 C 277 mV from the centre at 80 us on the schematic, so MBTS keeps its eight fingers (a scratch runner of the start-up bench, not committed). At the operating point Y and IBIAS's node sit at MID and PG lies between 0.36 and 0.90 V, so the senses see at most 0.14 V of gate drive (sf, -40 C) and pass only leakage. MF covers the states in which PG is high and neither sense can conduct: it pulls NG up while IBIAS's node is far above it, and at the operating point it sees at most 0.20 V of gate drive without mismatch (sf, 85 C).

What the aid draws at code 8 and zero input (studies/startup_aid.py at commit 4d38ec1, pA):

| Point | Senses MSY and MSX | Follower MF | Diode MSN | Boost tails MATS and MBTS | Tails MAT and MBT |
|---|---|---|---|---|---|
| tt, -40 C | 0.01 | 0.00 | 1.39 | 82.6 | 29041 |
| tt, 27 C | 0.29 | 4.29 | 1.98 | 132.5 | 22275 |
| tt, 85 C | 2.91 | 321.79 | 4.84 | 400.9 | 19200 |
| ss, 85 C | 2.26 | 66.55 | 4.10 | 359.6 | 17300 |
| ff, 85 C | 3.61 | 1281.71 | 5.64 | 496.4 | 21169 |
| sf, 85 C | 2.00 | 1788.69 | 4.10 | 475.7 | 18688 |
| fs, 85 C | 3.94 | 37.52 | 5.70 | 486.3 | 19832 |

At every point the aid passes under 2.28 nA, against 17.3 to 31.2 nA in the two tails it stands beside over the 15 points; MF passes the most, 1.79 nA at sf, 85 C, where it passed 922 pA with thirty-two fingers of M6 (the same study at commit 1f8aed1) and 432 pA with sixteen (commit 06a7d67), because NG stands lower as M6 grows (0.187 V at sf, 85 C, `ng_margin_v` of `pastrimsizer loop --extracted` on the sixty-four-finger signoff run's netlists). Under mismatch the amplifiers' offsets move IBIAS's node and Y from MID, and on the cell of commit 92eebdb, where MF passed 84 pA at sf, 85 C without mismatch, it passed up to 0.45 nA at 85 C (operating points of 8 samples each at tt, ff, sf and fs, 85 C, during the start-up issue). On that cell the trimmed bench on the schematic at tt, -40 and 85 C, seeds 1 to 20, read the same slope within 0.0003 V/uA, the same centre within 0.01 mV and the same supply within 0.9 nA with the aid as drawn and with its senses and MF tied off (runs during the start-up issue, the runner not committed). Neither was run again on the present cell, whose MF passes 1.79 nA at sf, 85 C without mismatch and whose boost tail MATS is eight times as wide.

## Design choices

### Shape of IBIAS
The slope is 1/(gds3 + gds4) at the standing current, and gds falls with temperature at a fixed current, so IBIAS must rise with temperature. studies/shape.py runs the trimmed bench on the schematic at all 15 corner and temperature points for four variants (commit fb4dbe5):

| Variant | Slope (V/uA) | Centre with the code held (mV) | Supply at most (uA) |
|---|---|---|---|
| 52 percent PTAT | 1.192 to 1.306 | -14.3 to +7.4 | 1.774 |
| 65 percent PTAT | 1.229 to 1.280 | -14.2 to +7.1 | 1.814 |
| 80 percent PTAT | 1.219 to 1.308 | -14.1 to +6.8 | 1.859 |
| 65 percent PTAT, M4, M6 and M6B at L 0.5 um | 1.319 to 1.392 | -12.9 to +7.8 | 1.799 |

In these runs 65 percent PTAT gives the narrowest slope spread, a ratio of 1.041 against 1.096 at 52 percent, and keeps the supply 0.19 uA below its row at fs, 85 C. The 52 percent of finding F2 was found with the PMOS at 0.5 um. A longer M4 lowers its output conductance and raises the slope beyond the window's 1.375 V/uA at the upper end. M4, M6 and M6B therefore stay at the kit's least length in the neuron, 0.35 um, and M3 and M5 take 0.7 um, chosen below.

### Length of M3 and M5, and PG's headroom
PG must stay below VDD at the hot corners with the fast PMOS (finding F3), and a real amplifier can't drive it above the rail (finding G3). A wider or shorter PMOS needs less gate drive and leaves more margin, while a larger PMOS matches better. studies/pg_headroom.py trades the two with four fingers of each sizing, on the cell of commit fb4dbe5 with only M3 and M5 changed:

| M3 and M5 (a finger, four fingers) | PG's margin at fs, 85 C (V) | Untrimmed centre at code 8, tt, 27 C: mean, sigma, least, greatest (mV) | Latched seeds |
|---|---|---|---|
| 4/0.7 um (the cell) | 0.100 | +14.4, 105.4, -161.1, +233.8 | 1 |
| 2/0.7 um | 0.122 | +28.5, 130.2, -182.8, +268.4 | 1, 16 |
| 1.4/0.5 um | 0.057 | +28.2, 122.5, -160.1, +239.8 | 1 |
| 3/1.0 um | 0.161 | +18.0, 141.9, -209.7, +305.1 | 1 |

A sample whose NG lies within 50 mV of VSS sits in the latched state described under Simulation notes. It is named in the last column and left out of the spread, so each spread is over 19 samples (18 at 2/0.7 um). The PMOS's own area moves the spread little in these runs, and the NMOS pair M4 and M6 (7 um2 each), M6B and the amplifiers' offsets also feed it. Four fingers of 4/0.7 um give the least sigma and keep 0.100 V of margin at fs, 85 C, so the cell takes them. 3/1.0 um would give 0.161 V of margin at a sigma of 141.9 mV, and 1.4/0.5 um leaves only 0.057 V. The trim's range of about -61 to +55 mV covers about half a sigma on either side, so centre_mc is the row that may prove out of reach (finding G3).

### Trim units
The trim's step must follow the offsets that it takes out, and the units must leave the slope and the supply within their rows. studies/body_trim.py holds four fingers of M3 at the stand-in's current with an ideal loop, its drain at VDD/2, and reads for one finger of each size the current with its well at VDD and at FBB. The step is the difference times 1.25 Mohm, and the tracking is the step over M3's transconductance, taken relative to its value at 27 C at each corner. The kit's models are binned in width and length, so a finger of another width at the same length reads as another device. At commit 1b73d47:

| Finger (um) | Step at tt, 27 C (mV) | Step over the 15 points (mV) | Tracking of M3's transconductance over the 15 points |
|---|---|---|---|
| 0.42/1 | 17.37 | 10.82 to 27.82 | 0.933 to 1.180 |
| 0.42/2 | 6.66 | 4.55 to 9.09 | 0.963 to 1.121 |
| 0.42/3 | 4.10 | 2.99 to 5.38 | 0.988 to 1.064 |
| 0.42/4 | 2.95 | 2.17 to 3.83 | 0.967 to 1.043 |
| 0.55/4 | 4.56 | 3.89 to 5.09 | 0.935 to 1.079 |
| 0.84/4 | 6.63 | 6.38 to 7.14 | 0.977 to 1.086 |
| 1.0/4 | 7.77 | 7.25 to 8.85 | 0.956 to 1.120 |
| 0.42/8 | 1.46 | 1.25 to 1.76 | 0.964 to 1.099 |

M3's transconductance is not the whole story, because the offset of a threshold mismatch of M4, M6 or M6B moves with the NMOS transconductance, which changes over temperature otherwise. studies/trim_tracking.py therefore trims out an offset of about 20 to 40 mV made by a shift of the threshold of M4 or of M3 (a source in series with the gate of each finger) at 27 C and reads what is left of it at -40 and 85 C with the code held. The share is the drift in percent of the trimmed-out offset, positive where the trim falls short. Its range over the five process corners and the four shifts of -1.6 to +1.6 mV was as below. The first row comes from the study at commit 7f788ba (M4) and with its option --device M3 added (M3), the second from the same study on a clone of that commit with the cell of commit 51ea42b, both with IBIAS at 0.76 uA, and the last two from the study at commit 107d1d8:

| Unit | Corners | M4 shifted, -40 C (percent) | M4 shifted, 85 C (percent) | M3 shifted, -40 C (percent) | M3 shifted, 85 C (percent) |
|---|---|---|---|---|---|
| three fingers of 0.42/4 um (commit 7f788ba) | 5 | +8.4 to +15.2 | -11.3 to -6.7 | -3.1 to +5.1 | -5.6 to +0.8 |
| one finger of 1.0/4 um (the cell of commit 51ea42b) | 5 | +2.6 to +4.3 | -4.5 to -2.8 | -10.7 to -8.5 | +3.5 to +5.6 |
| a finger of 1.0/4 um and one of 0.42/4 um (the cell, commit 107d1d8) | 5 | +5.1 to +7.4 | -7.1 to -4.8 | -7.9 to -5.5 | +1.4 to +2.8 |
| the old trim of fixed current (commit 70c1a40) | 5 | +0.0 to +12.5 | -4.4 to +3.1 | -12.3 to +1.2 | +1.9 to +11.3 |

A finger of 0.42/4 um follows M3 and falls short on M4, and a finger of 1.0/4 um does the opposite, so the cell's unit is one of each, of the same length and of two bins of the kit's models: a step of 8.8 mV at tt, 27 C, nearly the same over the corners (doc/trim_range.md). Finding G5 of the design review preferred a length near 1 um to one of 2 um, from a unit of 9/1 um at 5 nA. At this cell's currents a finger of 0.42/1 um gives a step of 17 mV, too large for one unit, and follows M3's transconductance worst.

The units take part of the PMOS side's current at a low output conductance, which raises the slope. Runs of `pastrimsizer sweep neuron` on the schematic at the 15 points, with the sizes changed in copies of the tree during this issue (the copies are not committed), read:

| Units | IBIAS at 27 C (uA) | Slope (V/uA) | Centre (mV) | Supply at most (uA) |
|---|---|---|---|---|
| one finger of 1.2/4 um | 0.70 | 1.358 to 1.410 | -5.00 to +7.02 | 1.706 |
| one finger of 0.42/2 um | 0.70 | 1.305 to 1.396 | -5.03 to +7.10 | 1.706 |
| one finger of 0.42/2 um | 0.74 | 1.239 to 1.327 | -5.14 to +6.57 | 1.801 |
| one finger of 1.0/4 um | 0.74 | 1.284 to 1.330 | -5.11 to +6.41 | 1.802 |
| one finger of 1.0/4 um | 0.76 | 1.253 to 1.298 | -5.17 to +6.18 | 1.849 |
| two fingers of 0.42/4 um | 0.76 | 1.208 to 1.286 | -5.20 to +6.15 | 1.849 |
| three fingers of 0.42/4 um | 0.76 | 1.230 to 1.317 | -5.18 to +6.68 | 1.847 |
| a finger of 1.0/4 um and one of 0.42/8 um | 0.76 | 1.271 to 1.317 | -5.16 to +6.42 | 1.848 |
| a finger of 1.0/4 um and one of 0.42/4 um | 0.76 | 1.278 to 1.328 | -5.15 to +6.70 | 1.846 |
| a finger of 1.0/4 um and one of 0.42/4 um (the cell) | 0.78 | 1.248 to 1.297 | -5.21 to +6.47 | 1.894 |

The stand-in's IBIAS therefore went from 0.70 to 0.78 uA at 27 C, which centres the slope in its window and leaves the supply 0.11 uA below its row on the schematic. The offset of a threshold mismatch is gm x R x dVt, and gm and 1/R both scale with the standing current in weak inversion, so the higher current does not widen the centre's spread. The cell was built and run through signoff in three earlier forms: one finger of 1.0/4 um a unit (signoff run at commit 51ea42b, centre_mc 34 of 60 items outside), two fingers of 0.42/4 um (commit f854653), whose step of 5.1 mV at tt, 27 C left a range of -41.8 to +34.5 mV and 54 of 60 items of centre_mc outside, and three fingers of 0.42/4 um (commit 7f788ba, 30 of 60 outside).

### Bend
The worst-deviation row allows 60 mV over plus or minus 1 uA, and a straight 1.25 V/uA line is 57 mV off the logistic at plus or minus 300 nA (finding R4), so the followers must take over by about plus or minus 250 nA. studies/bend_premise.py takes M1 and M2 out of the cell, holds IN with a swept voltage source and reads the current that the rest of the cell puts into IN. With OUT on the logistic, the followers must carry 19 to 35 nA at -250 nA (OUT at 0.223 V), 67 to 93 nA at -400 nA (0.119 V) and 101 to 143 nA at -500 nA (0.076 V) over the 15 points, and the mirror image above, while near the rails the cell's own devices leave saturation and need less (doc/bend_plan.md gives the whole table, schematic at commit 527a244). Between about 0.08 and 0.22 V the need hardly depends on the process corner or the temperature, so a follower must give a current that is a fixed function of IN's voltage: a knee near VDD/4 and 3VDD/4, and about 230 mV a decade, which moderate inversion gives.

The cell before this issue took each follower's gate from a stack of two diodes referred to a rail, and the lower one's knee followed the threshold of its bottom diode: at tt VB2 read 0.760, 0.572 and 0.409 V at -40, 27 and 85 C, and the worst deviation reached 174.6 mV at fs, -40 C (the sizing's signoff run). A matched diode whose source sits on a tap of the divider cancels the follower's threshold and refers its knee to VDD. studies/bend_taps.py tried it on a copy of that cell (doc/bend_plan.md): with M2 0.42/10 and M1 0.42/4 um the worst deviation read 55.9 mV, with 0.42/20 and 0.42/8 um 30.6 mV, and with 0.42/19 and 0.42/6 um and M2B at 0.42/1.5 um 22.9 mV (sf, 85 C), on the schematic; with the review's changes (both diodes fed from one mirror, M1 and M1D in wells of their own) the extracted cell reads at most 23.5 mV (fs, -40 C, doc/bend.md). Gates at fixed voltages read 137.9 mV, because a fixed gate leaves the follower's threshold in the knee.

The error by region over the 15 points on the extracted cell (doc/bend.md, the bend's signoff run):

| Region | Input (uA) | Error (mV) | What sets it |
|---|---|---|---|
| outer, low | -1 to -0.6 | -7.6 to +14.3 | M4 in triode beside M2 |
| knee, low | -0.59 to -0.25 | -22.9 to +12.8 | M2's current against the need: late with the slow NMOS at -40 C, early at ff, 85 C |
| linear | -0.24 to +0.24 | -23.5 to +15.1 | the centre (-5.52 to +5.93 mV) and the line's departure from the logistic before the followers take over, most at the cold corners |
| knee, high | +0.25 to +0.59 | -16.5 to +19.2 | M1's current against the need: late with the slow PMOS at -40 C, early at 85 C |
| outer, high | +0.6 to +1 | -17.2 to +11.7 | M3 in triode beside M1, at 85 C where the standing current is highest |

Under mismatch the centre's offset adds to every region, and the followers' own mismatch moves each knee: the lower diode and follower are single fingers of 8.0 um2 and the upper ones of 2.5 um2, 1.9 and 6.9 mV of threshold sigma each (the kit's coefficients over the square root of the area), and the mirrors M2B (0.42/1.5 um) and M1B (1/0.35 um), with 13.7 and 9.2 mV, move each diode's current and so its knee. The 14 samples of the bend's signoff run whose centre the trim brings within the row at 27 C read at most 31.5 mV.

### Margins of the gates
| Corner | PG to VDD, -40 C (V) | 27 C | 85 C | NG to VSS, -40 C (V) | 27 C | 85 C |
|---|---|---|---|---|---|---|
| tt | 0.492 | 0.359 | 0.252 | 0.457 | 0.396 | 0.345 |
| ss | 0.583 | 0.450 | 0.343 | 0.484 | 0.424 | 0.373 |
| ff | 0.402 | 0.268 | 0.161 | 0.430 | 0.369 | 0.318 |
| sf | 0.639 | 0.506 | 0.398 | 0.418 | 0.357 | 0.306 |
| fs | 0.340 | 0.207 | 0.100 | 0.497 | 0.436 | 0.385 |

The loop command and the trimmed bench of the signoff run read the same margins to within 0.1 mV (PG 0.09989 V on the schematic and 0.09990 V extracted at fs, 85 C). With PG 0.100 V below VDD at fs, 85 C the centre reads +7.13 mV and the slope 1.279 V/uA, and at ff, 85 C +2.38 mV and 1.248 V/uA (the signoff run), so both rows hold at the hot fast-PMOS corners. The table is from the cell before the body trim. With the trim and IBIAS at 0.78 uA, PG's least margin is 0.0917 V and NG's 0.3105 V, at fs, 85 C and sf, 85 C (the trim's loop command).

## Loop stability

The loop bench (benches/loop.sp, run by `pastrimsizer loop`) opens one loop at a time at its amplifier's output, with the other loop closed and every gate load in place, and reads the loop gain by double injection (a voltage run and a current run, combined as Middlebrook's). The centre code is found at 27 C with no input and held, as on a trimmed die, and IBIAS carries the stand-in's 790 fF. On the schematic the bench runs on a variant of the cell with both amplifier outputs brought out as NGD and PGD, rendered from the same template. With `--extracted` it runs on the netlist that signoff extracted, made into the same variant by moving the drains of the four output fingers (MA5 and MA8 on NG, MB5 and MB9 on PG), which are found by their connections and sizes because extraction renumbers them. signoff runs the same bench on its own extraction through the command bench `loop` (`pastrimsizer loop --signoff`). The command prints the phase margin, DC loop gain and crossover of both loops and both gate margins at all 15 points, and fails when a figure falls below the design's own floor: 45 degrees in either loop, 40 dB of DC loop gain in B and 50 mV from either gate to its rail. The rows loop_margin and loop_stability of signoff/activation.toml hold loop A's margin at 45 degrees at every corner and temperature, and above zero in 40 samples at tt, -40 C, where the margin is least.

Both loops on the extracted cell (`pastrimsizer loop --extracted` on the netlists of the sixty-four-finger signoff run):

| Corner | Temp (C) | PM A (deg) | PM B (deg) | DC gain A (dB) | DC gain B (dB) | Crossover A (kHz) | Crossover B (kHz) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 61.39 | 47.93 | 65.96 | 70.76 | 53 | 105 |
| tt | 27 | 65.79 | 53.52 | 57.24 | 69.84 | 38 | 73 |
| tt | 85 | 71.51 | 56.57 | 24.70 | 65.81 | 32 | 57 |
| ss | -40 | 64.41 | 46.18 | 66.39 | 69.19 | 49 | 103 |
| ss | 27 | 68.77 | 53.28 | 63.25 | 70.43 | 35 | 69 |
| ss | 85 | 72.25 | 57.15 | 36.47 | 68.93 | 28 | 53 |
| ff | -40 | **58.43** | 48.54 | 65.53 | 71.06 | 57 | 109 |
| ff | 27 | 63.09 | 53.30 | 45.74 | 67.52 | 42 | 77 |
| ff | 85 | 76.93 | 55.97 | 14.07 | 56.33 | 35 | 62 |
| sf | -40 | 62.61 | **45.94** | 65.69 | 71.11 | 49 | 114 |
| sf | 27 | 67.22 | 53.75 | 39.01 | 70.75 | 36 | 74 |
| sf | 85 | 87.91 | 56.00 | 9.52 | 69.69 | 30 | 58 |
| fs | -40 | 59.82 | 48.78 | 66.08 | 68.13 | 57 | 98 |
| fs | 27 | 64.64 | 52.70 | 63.53 | 63.69 | 42 | 73 |
| fs | 85 | 72.04 | 59.58 | 41.24 | **43.05** | 30 | 54 |

The least value of each column that has a floor is in bold. ss_rlow and ff_rhigh read the same as ss and ff in the signoff run's loop_margin row, because the neuron holds no passive device. On the schematic the sixty-four-finger loop command reads at least 62.68 degrees for A (ff, -40 C) and 57.71 degrees for B (sf, -40 C), with crossovers of 38 to 76 kHz (A) and 90 to 207 kHz (B), both with 790 fF on IBIAS. Against the schematic, the extracted cell reads loop A 2.9 to 5.0 degrees less at the 15 points, and loop B 11.7 to 15.3 degrees less, because B's mirror nodes carry twice the wiring of A's (Layout). The DC loop gains and the gate margins are the schematic's within 0.01 dB and 1 mV. A's DC loop gain falls to 9.52 dB at sf, 85 C, where the follower MF of the start-up aid loads NG, which stands 0.187 V above VSS there; no floor is set on it, and the centre there reads +1.28 mV (the sixty-four-finger signoff run). A's crossover lies lower than with thirty-two fingers (49 to 94 kHz in the slope repair's signoff run), because X carries more capacitance: the stand-in's 790 fF and the drains of M6's sixty-four fingers.

Under mismatch at tt, -40 C, loop A reads 42.28 to 75.31 degrees in the row's 40 samples, least at sample 24, and loop B 39.93 to 53.53 degrees (the sixty-four-finger signoff run), where the slope repair's signoff run read 40.55 to 70.26 degrees for A and the loop repair's 35.93 to 64.42 degrees, each on its own samples. On the cell of commit 06a7d67 the tool's bench read 35.93 to 65.30 degrees for A and 44.86 to 59.79 degrees for B in samples 1 to 130, with a median of 49.77 degrees for A; samples 25 and 35, which had no margin on the cell of commit 9b8bbd2, read 48.98 and 52.28 degrees (runs of `loop.run_point` on the extracted netlist during the loop repair, the runner not committed).

With no leg on IBIAS, as for a neuron beside the reference, the extracted cell of commit 06a7d67 read 64.17 to 80.00 degrees for A and 50.23 to 67.17 degrees for B, and A's crossover lay at 151 to 296 kHz, against 106 to 175 kHz with 500 fF (the loop bench with the stand-in's capacitance set to 0 on the netlists of the loop repair's signoff run, the runner not committed); this was not run on the present cell.

On the cell of commit 06a7d67 a step of 2 percent in IBIAS at zero input settled within 0.2 mV of OUT's final value in 2.45 to 4.57 us at the 15 points, with a largest excursion of 0.79 to 1.04 mV (studies/loop_kick.py on the netlists of the loop repair's signoff run); it was not run on the present cell, whose tails carry a smaller share of IBIAS. The bench's reading of two ideal two-pole loops is held by tests/test_loop.py to margins worked by hand (52.10 and 30.70 degrees), and the extracted variant by a test that renumbers the schematic's fingers and swaps their diffusions as extraction does and finds the same four fingers moved.

## Start-up

The start-up bench (benches/startup.sp, rendered from pastrimsizer/templates/startup.sp.j2) finds the centre code at 27 C as the trimmed bench does, then ramps VDD and the stand-ins' leg supply together from 0 to 1 V in 1 us, with the code bits following VDD, at the run's own temperature. At the check time it prints OUT's offset from VDD/2 (`startup_offset_mv`) and the neuron's supply current averaged over the last 2 us (`startup_idd_ua`, averaged because the trapezoidal rule leaves i(vdd) alternating by tens of nA from one time point to the next), with the last time at which OUT stood more than 1 mV from its value at the check time (`startup_settle_us`). The rows startup_centre and startup_supply of signoff/activation.toml hold the first two to the limits of the centre and supply rows.

The check time is 80 us from the start of the ramp. On the extracted cell OUT makes its last excursion of more than 1 mV from its value at the check time between 37.4 us (ss, 27 C) and 75.1 us (ss, -40 C) (the sixty-four-finger signoff run):

| Corner | Temp (C) | Offset at 80 us (mV) | Supply at 80 us (uA) | Last 1 mV excursion (us) |
|---|---|---|---|---|
| tt | -40 | -5.25 | 1.416 | 52.4 |
| tt | 27 | -1.51 | 1.646 | 69.1 |
| tt | 85 | +1.28 | 1.853 | 58.8 |
| ss | -40 | -7.36 | 1.411 | 75.1 |
| ss | 27 | -4.18 | 1.642 | 37.4 |
| ss | 85 | -0.51 | 1.848 | 70.6 |
| ff | -40 | -3.34 | 1.424 | 56.7 |
| ff | 27 | +0.13 | 1.653 | 56.3 |
| ff | 85 | +3.26 | 1.866 | 45.5 |
| sf | -40 | -4.73 | 1.411 | 45.7 |
| sf | 27 | -1.20 | 1.641 | 68.5 |
| sf | 85 | +1.13 | 1.853 | 57.3 |
| fs | -40 | -7.18 | 1.423 | 44.8 |
| fs | 27 | -1.56 | 1.655 | 69.0 |
| fs | 85 | +5.91 | 1.877 | 54.7 |

ss_rlow and ff_rhigh read the same as ss and ff (the same run). Every offset lies within the row. At 80 us the cell is still moving slowly: the start-up bench reads 0.08 to 2.21 mV below the trimmed bench's centre (ss, 27 C) and 12.5 to 37.1 nA above its supply current (ss, 85 C) at the same corner and temperature, though OUT has stayed within 1 mV since the excursion that the table gives. A reviewer's runs of an earlier form of the aid found up to 75.9 us with MID lagging VDD through a 10 us time constant. That case was not run on the present cell, whose last excursion reaches 75.1 us with MID on time, so no run shows that 80 us leaves room for a lagging MID; the plan allows 100 us.

Without the aid the cell does not start. studies/startup_aid.py runs the start-up bench on the schematic with the aid's devices taken out: OUT is still at VDD at the check time at all 15 points, while with the aid it is within 1 mV of its value at the check time by 20.4 to 54.3 us (commit 4d38ec1; 11.6 to 43.8 us at commit 1f8aed1 and 4.6 to 10.2 us at commit 92eebdb). The same bench with IBIAS's stand-in switched on late (studies/startup_late.py at commit 92eebdb) settles 8 to 52 us after IBIAS arrives when IBIAS is 3 us late, and 8 to 68 us after it when 10 us late, with ss, -40 C still moving 80 us after it. With IBIAS 50 us late, ss and tt, -40 C read -453 and -175 mV 80 us after it. In these cases the loops wait with PG near VDD, where neither sense conducts, and amplifier B lowers PG at its own tail current. The bench ramps IBIAS with VDD and does not see this, and it stands in signoff/pending (brief:study:late_ibias).

## Budgets

### Supply
The supply row allows 2 uA into VDD at zero input. The branches at tt, 27 C with code 8 (operating point of the schematic at commit 1b73d47, the runner not committed) are:

| Branch | Current (nA) |
|---|---|
| M5, branch Y | 612.6 |
| MY8, MZ8, MY7 and MZ7, the copy of the trim units on branch Y | 166.5 |
| M3, centre branch | 612.6 |
| MT0 to MT3 and ML0 to ML3, the trim units | 166.5 |
| amplifier A (MA3 to MA6) | 24.6 |
| amplifier B (MB3 to MB6) | 22.6 |
| M1S, M1D, M1B, upper follower chain | 17.2 |
| M2B, M2D, M2S, lower follower chain | 25.5 |
| total | 1648.1 |

The same operating point reads 1647.6 nA into VDD, and the trimmed bench reads 1.648 uA on the extracted cell at the same corner (the trim's signoff run). The table is from commit 1b73d47, whose cell differs only in the length of the well switches, which draw no current of their own at the operating point. Branch X (IBIAS, 0.78 uA) is drawn from the supply of `biasref`, not from VDD of the neuron. The trim units replace the old trim's diode and legs, which drew about 98 nA of their own. They are in parallel with M3 and M5, whose branches IBIAS sets, so at code 8 they add no current, but at other codes the main units carry more or less than their copy on branch Y: at fs, 85 C the schematic draws 1.854, 1.882 and 1.909 uA at codes 0, 8 and 15, and at ff, 85 C 1.849, 1.877 and 1.902 uA (studies/trim_leak.py at commit 107d1d8, review finding W5). The highest reading over corners and temperatures is 1.882 uA at fs, 85 C (the trim's signoff run), 0.118 uA below the row. The mismatch sizing doubles amplifier A's tail MAT against M6 (doc/mismatch_sizing.md), and the highest reading is then 1.906 uA at fs, 85 C, 0.094 uA below the row (the sizing's signoff run). The neuron bend issue replaced the two follower chains of the table (42.7 nA) with M2B, which feeds M2D 2.9 to 11.8 nA from VDD into Q1 over the 15 points, its diode MPD, which carries M2C's copy of M1B's current from VDD, and M1B, which draws 3.0 to 9.6 nA out of Q3 through M1D; 6.6 nA in M2B and 6.1 nA in M1B at tt, 27 C (operating points of the schematic at zero input and code 8, during that issue). The highest reading is then 1.862 uA at fs and ff, 85 C, 0.138 uA below the row (the bend's signoff run). The slope repair took both amplifiers' tails to a smaller share of IBIAS (Amplifiers), and the highest reading is 1.837 uA at fs, 85 C, 0.163 uA below the row (the slope repair's signoff run). With sixty-four fingers MBT carries a larger share again, and the highest reading is 1.844 uA at ff, 85 C, 0.156 uA below the row (the sixty-four-finger signoff run).

### Centre
The centre row allows 10 mV at every corner and temperature, with the code found at 27 C and held. Its budget has three terms: half a step, the held-code drift of the nominal cell, and the held-code drift of a trimmed-out mismatch offset (second-review case C2). Each is given with the run that made it.

| Term | Figure | Run |
|---|---|---|
| half a step at 27 C | 4.3 (ss) to 4.5 mV (ff), 4.4 mV at tt, and up to 6.2 mV in a mismatch sample | the trim's signoff run, codes 0 and 15; review finding W3 |
| residue of the nominal cell at 27 C, code 8 at every corner | -1.94 (ss) to +0.11 mV (ff) | the trim's signoff run |
| held-code drift of the nominal cell from 27 C | -4.03 mV (fs, -40 C) to +6.58 mV (fs, 85 C); -2.60 and +2.23 mV at tt | the trim's signoff run |
| drift of a trimmed-out threshold offset of M4 or M3, 20 to 40 mV, beside the nominal drift | at most 7.9 percent of the offset, at most 2.96 mV | studies/trim_tracking.py at commit 107d1d8 (doc/trim_tracking.md) |
| drift of the largest trimmed-out offset of the 20 samples beside the nominal drift | +8.1 mV at -40 C and -6.4 mV at 85 C (sample 6, +58.3 mV at code 8, trimmed to -1.95 mV with code 1) | the trim's signoff run, centre_mc |
| the largest such drift of a sample inside the range | -11.7 mV at -40 C and +7.6 mV at 85 C (sample 2, -30.7 mV at code 8, trimmed to +4.72 mV with code 12) | the trim's signoff run, centre_mc |

The nominal cell holds the row at all 21 items, from -5.21 mV (ss, -40 C) to +5.73 mV (fs, 85 C) (the trim's signoff run), where the old trim read -14.24 mV at ss, -40 C. With code 8 the centre branch copies branch Y, so the nominal cell's drift is amplifier B's: the centre follows Y's offset from MID within 0.8 mV at every item (`y_offset_mv` of the trimmed bench). At fs, 85 C PG stands 0.092 V below VDD, where B's gain falls (Loop stability), and Y lies 5.7 mV above MID (the trim's signoff run). Half a step and that drift make 11.0 mV at fs, 85 C, so a die at fs whose residue at 27 C lies half a step high would miss the row there; the nominal die at fs reads -0.86 mV at 27 C and +5.73 mV at 85 C.

The budget closes for the nominal cell at each corner, but not for every sample. A trimmed-out threshold offset of M4 or M3 drifts by at most 7.9 percent of itself (doc/trim_tracking.md), but the samples drift more: of the 13 samples whose code lies between 1 and 14, sample 2 (code 12) drifts -11.7 mV beyond the nominal drift at -40 C and reads -9.62 mV there and +14.52 mV at 85 C, sample 19 (code 5) -8.5 mV and sample 6 (code 1) +8.1 mV. The trim cancels a current on IN, and a sample's offset also holds parts that the units do not follow, amplifier B's input offset, which moves Y and so the centre as a voltage, and the mismatch of the programming devices' current factor, which moves the standing current and the slope. The mismatch sizing of these devices is the neuron mismatch-sizing issue.

The range must hold the untrimmed spread at 27 C and 3 sigma of mismatch. The spread of the nominal cell is -1.94 to +0.11 mV at code 8 over the seven corners, and the range about code 8 is -69.8 to +60.2 mV at ss, the narrowest. Mismatch is not held: the untrimmed centre at code 8 of the 20 samples at tt, 27 C has a mean of +3.4 mV and a sigma of 81.3 mV, from -177.7 to +163.3 mV (the trim's signoff run). 7 of the 20 samples take code 0 or 15.

With the mismatch sizing the nominal cell reads -5.51 mV (ss, -40 C) to +5.74 mV (fs, 85 C) over the corners, and the range about code 8 is -71.2 to +59.7 mV at tt, 27 C (the sizing's signoff run). The untrimmed centre of signoff's 20 samples has a mean of +15.3 mV and a sigma of 79.5 mV, from -96.7 to +158.1 mV, and 8 of the 20 take code 0 or 15 with the centre outside the row, the failing case of review finding R2 (doc/mismatch_samples.md, `signoff sim` on the same cell). Of the 12 samples inside the range, sample 16 (code 1) drifts to -10.14 mV at -40 C. The linear budget of studies/mismatch_budget.py gives the untrimmed centre a sigma of 75.1 mV, 63.7 mV of it from M3 and M5, whose size the slope and PG's headroom fix, and a drift to -40 C of 5.07 mV of sigma with the code held (doc/mismatch_sizing.md). The row would need an untrimmed sigma of about 20 mV, and centre_mc stands in signoff/pending as out of reach in this circuit, with its analysis and four recorded attempts (doc/attempts).

### Slope under mismatch
The slope row under mismatch allows the same 1.125 to 1.375 V/uA, plus or minus 10 percent about 1.25 V/uA. The slope is set by the output conductance at the standing current, and mismatch between M3 and M5, M4 and M6, and M6 and M6B moves that current. Schematic runs of the trimmed bench at tt, -40, 27 and 85 C, seeds 1 to 20, with sizes changed in a render of the cell of commit fb4dbe5 (the runner is not committed), read:

| Variant | Latched seeds | Slope sigma at -40, 27 and 85 C (percent) | Values outside the window | Untrimmed centre sigma at 27 C (mV) | Other figures |
|---|---|---|---|---|---|
| the cell (M4, M6 and M6B four fingers of 5/0.35 um) | 1 | 9.40, 7.67, 6.81 | 10 of 57 | 105.4 | |
| M4, M6 and M6B at 10 um a finger | 1, 7 | 7.31, 6.03, 5.37 | 6 of 54 | 87.5 | the devices mirrored from NG carry half their current |
| M4, M6 and M6B at 20 um a finger | 1, 7, 16 | 5.88, 4.98, 4.52 | 4 of 51 | 75.8 | the devices mirrored from NG carry a quarter of their current |
| M4, M6 and M6B at 20 um, and MAT, MBT, M1B, MTN and MTS four times as wide | 1, 7 | 5.60, 4.71, 4.16 | 3 of 54 | 75.0 | 15 points: slope 1.204 to 1.252 V/uA, centre -18.5 to +9.3 mV, least phase margin of B 54.99 degrees (ss, -40 C) |
| M3 and M5 at 8 um a finger | 1 | 8.98, 7.27, 6.23 | 22 of 57 | 90.7 | mean slope 1.177 V/uA at 27 C, PG's margin 0.079 V at fs, 85 C |

Latched seeds are left out at all three temperatures. A sigma of 7 to 9 percent against a window of 10 percent leaves most of 20 samples inside but not all, and even four times the NMOS area leaves 3 of 54 values outside, two of them at seed 6, whose centre lies beyond the trim's reach. The larger NMOS was not taken. With it the trim's fixed sink MTS (eight units, mirrored from NG at L 2 um against M6 at 0.35 um) rises from 49 to 89 nA at ss between 85 and -40 C, against 49 to 59 nA in the cell, and the centre at ss, -40 C moves from -14.2 to -20.9 mV (operating points of the schematic at code 8). The signoff run at commit fb4dbe5 read 4 of 60 values outside and the signoff run 8 of 60, on other samples. These runs were made with the old trim, whose fixed sink is gone with the body trim, so the larger NMOS no longer moves a trim current; it was not tried again here (neuron mismatch-sizing issue).

With the body trim and IBIAS at 0.78 uA, slope_mc reads 1.117 to 1.556 V/uA, 7 of 60 values outside, at samples 8, 15, 16, 17 and 20 (the trim's signoff run, other draws than before, because each netlist draws its own samples).

The mismatch sizing (doc/mismatch_sizing.md) found where the spread comes from and tried eight sizings in 20 samples on the schematic. The kit draws a threshold shift alone, and the budget of studies/mismatch_budget.py gives each device's share: before the sizing, at -40 C, M6 held 6.07 percent of slope, M6B 3.12, M3 2.96, M4 2.95 and M5 2.40, 8.44 percent in all. M4, M6 and M6B are one size, so that M4 copies IBIAS, and they grow until the settling row or the loops stop them, because M4's drain is on IN and couples IN's swing into NG, and their gates load NG. The sizing took sixteen fingers of 5/0.35 um for each, four times the area, with the devices mirrored from NG (MAT, MBT and M1B) widened to keep their currents and amplifier A's tail doubled for the settling (commit f2af475). M3 and M5 keep four fingers of 4/0.7 um: a longer M3 raises the slope beyond the window at the current that the supply row allows, and a wider one lowers PG's margin and the slope (Length of M3 and M5, and PG's headroom).

After the trim the centre branch carries M4's copy of IBIAS, so a mismatch of M4 against M6 moves the slope by nearly the whole of its current error. In sample 10 of the loop repair's signoff run, whose slope read 1.482 V/uA at tt, -40 C, M4 carried 582.7 nA where M6 carried 666.8 nA, 12.6 percent less, because the mean threshold of its sixteen fingers stood 4.4 mV above M6's, three sigma of the pair, at a gm/Id of 33.7 per V; one over the sum of the output conductances on IN read 1.483 V/uA (an operating point of that sample's extracted netlist at its code, 15, during the slope repair, the runner not committed). On the cell of commit 09eff98 studies/mismatch_budget.py gives M6 3.24 percent of slope at -40 C, M3 2.94, M5 2.38, M6B 1.64 and M4 1.60, 5.62 percent in all, with the code held at 8. The slope repair therefore took thirty-two fingers each of M4, M6 and M6B, twice the area, and two fingers each of M1B and M2C, so that the followers' diodes keep their currents (commit ddcbc53). Its tails were sized with the loops and the start-up:

| Sizing | Slope sigma at -40, 27 and 85 C (percent) | Values outside the window | Least PM A and B, premise (deg) | Start-up at ss, -40 C (us) | Settling at most (us) |
|---|---|---|---|---|---|
| before: sixteen fingers, MAT 8 and MBT 4 | 5.44, 4.55, 3.98 | 4 of 120 | 42.6, 35.6 | 33.7 | 0.22 |
| thirty-two fingers, MAT 16 and MBT 8 (tails widened) | 4.44, 3.81, 3.40 | 3 of 120 | 37.4, 30.2 | not run | 0.34 |
| thirty-two fingers, MAT 8 and MBT 4 (tails kept) | not run | | 45.8, 39.4 | 52.6 | 0.34 |
| thirty-two fingers, MAT 16 and MBT 4 | not run | | 41.5, 39.6 | 54.2 | not run |
| thirty-two fingers, MAT 12 and MBT 6 | not run | | 41.2, 34.0 | 42.5 | not run |
| thirty-two fingers, MAT 8 and MBT 6 (the slope repair's cell) | 4.43, 3.77, 3.32 | 2 of 120 | 46.9, 37.0 | 41.0 | 0.35 |
| sixty-four fingers, MAT 32 and MBT 16 | 3.13, 2.80, 2.59 | 0 of 120 | 30.9, 24.6 | not run | 1.12 |

The slope figures are 40 samples at tt on the schematic, and the settling the most over the 15 points with 500 fF on IBIAS (550 fF in the slope repair's row), from the deck of studies/slope_spread.py: the slope repair's row from that study at commit 1f8aed1, the others from a scratch runner of the same deck before the study was written, whose widened tails also doubled the boost tails MATS and MBTS, which carry no current at the operating point. The least margins come from the deck of studies/loop_wiring.py at its seven points, with the built mirrors' wiring, 500 fF on IBIAS and, as a guess at the added rows, 125 fF more wiring on NG and 30 fF on IBIAS for each sixteen fingers added to each device; it reads lower than the extracted cell (Compensation). The start-up figure is the last 1 mV excursion of the start-up bench on the schematic with 500 fF on IBIAS. Both are runs of scratch runners during the slope repair, not committed. Widening the tails with M6 keeps their currents and costs about 5 degrees in each loop; keeping their fingers halves the currents, and amplifier B's then slows the start-up: with MBT at four fingers the extracted cell at ss, -40 C still stood -12.40 mV from VDD/2 at the check time of 80 us, outside the start-up row (a signoff run of that layout during the slope repair). Sixty-four fingers read the least spread but leave 30.9 and 24.6 degrees in the premise. The slope repair took MBT at six fingers and MAT at eight.

In the slope repair's signoff run slope_mc read 1.149 to 1.400 V/uA with 1 of 60 values outside: sample 10 at -40 C (1.400 V/uA; 1.370 and 1.340 V/uA at 27 and 85 C), whose centre stood at -169.5 mV at code 8 at 27 C and at -105.8 mV at code 15, beyond the trim's range. On that cell studies/mismatch_budget.py (at commit 19ce28b, the slope read where OUT crosses half supply with the code held at 8) gives at -40 C M3 2.94 percent of slope, M5 2.38, M6 2.34, M6B 1.18 and M4 1.16, and amplifier A's two mirrors 1.07 together. M3 and M5 act through the trim: a sample whose M3 carries less than M5 takes a higher code, and the units that the code adds carry their current at about a fifth of M3's output conductance for their current (0.137 against 0.74 per V in an operating point of that sample 10 at tt, -40 C, the runner not committed), so the conductance at IN falls and the slope rises. Their share is held by PG's headroom and the supply row (Length of M3 and M5, and PG's headroom; doc/attempts/mismatch_2_pmos_wider.md), and the units are long because they must match at a few nA each (Trim units). The NMOS pair is the lever left.

Sixty-four fingers each of M4, M6 and M6B halve the pair's share of area again, but their gates load NG twice as much as with thirty-two, which moves the pole of RZA with NG's capacitance down towards loop A's crossover, and their drains add to X and Y. With the tails at the slope repair's currents (MAT sixteen, MBT twelve) and CNG kept at forty fingers the premise read 38.1 degrees for A and 33.9 for B, and with CNG doubled to eighty 55.4 and 38.5 degrees. The start-up then slowed; MBT at sixteen fingers shortened it, where MAT at 24 or 32 fingers and RZA at 3 or 4 um did not. The cell therefore takes sixty-four fingers each of M4, M6 and M6B in eight common-centroid rows, sixteen fingers each of MAT and MBT, eighty of CNG, sixteen of the boost tail MATS and four each of M1B and M2C (doc/attempts/slope_2_nmos_x4.md):

| Sizing | Slope sigma at -40, 27 and 85 C (percent) | Values outside the window | Least PM A and B, premise (deg) | Start-up at ss, -40 C (us) | Settling at most (us) |
|---|---|---|---|---|---|
| sixty-four fingers, MAT 16 and MBT 12, CNG 40 | not run | | 38.1, 33.9 | not run | not run |
| sixty-four fingers, MAT 16 and MBT 12, CNG 80, MATS 16 | 3.43, 3.04, 2.76 | 0 of 120 | 55.4, 38.5 | 66.5 | 1.01 |
| sixty-four fingers, MAT 16 and MBT 16, CNG 80, MATS 16 (the cell) | 3.49, 3.11, 2.84 | 0 of 120 | 56.6, 38.4 | 54.4 | 0.96 |

The slope and settling figures come from studies/slope_spread.py (sizings "x4, CNG doubled" and "built") at commit 4d38ec1, 40 samples at tt on the schematic with 790 fF on IBIAS. The margins come from a scratch runner on the deck of studies/loop_wiring.py at its seven points with 800 fF on IBIAS, 400 fF more wiring on NG and 60 fF more on IBIAS as a guess at the added rows, and MATS at eight fingers, which carries nothing at the operating point (730 fF on IBIAS and 250 fF more on NG in the row with CNG of forty); the start-up figure is the last 1 mV excursion of the start-up bench on the schematic with 800 fF on IBIAS, from a scratch runner. Neither runner is committed. The extracted cell reads 58.43 and 45.94 degrees (Loop stability), settles in at most 1.37 us (Layout) and makes its last 1 mV excursion at ss, -40 C at 75.1 us (Start-up), all in the sixty-four-finger signoff run.

The slope budget, against the row's 10 percent, at -40 C, where the spread is widest:

| Term | Figure | Run |
|---|---|---|
| corner residue | -2.2 (sf, 85 C) to +2.6 percent (fs, -40 C) about 1.25 V/uA: 1.2225 to 1.2824 V/uA | the sixty-four-finger signoff run, slope row |
| spread of 20 samples, about 2 sigma | 2 x 3.49 = 7.0 percent (sigma 3.49, 3.11 and 2.84 percent at -40, 27 and 85 C) | studies/slope_spread.py, the cell, 40 samples on the schematic |
| the reference's shaped leg | 3 percent | the reference_current row's window |
| sum | 12.6 percent | |

The budget does not close at 2 sigma, and no sizing within the supply, the settling, the loops and PG's headroom closes it. In the sixty-four-finger signoff run slope_mc reads 1.160 to 1.370 V/uA with none outside. The highest value is sample 10 at -40 C, 0.005 V/uA inside the row, whose centre stands at -67.6 mV at code 15 at 27 C, beyond the trim's range; the 13 samples whose centre the trim brings within the row at 27 C read 1.201 to 1.338 V/uA (Results). In the slope repair's signoff run slope_mc read 1 of 60 values outside, in the loop repair's 3 and in the bend's none, each on its own draw. Whether 20 samples hold the row depends on the draw, and the locked pending list does not admit it, so a draw with a value outside fails signoff.

## Simulation notes

Under the HSPICE behaviour (``hsa``, below) ngspice solves every point of a DC sweep as a new operating point, with the whole ladder of a direct iteration from the junction guesses and then gmin stepping, instead of continuing from the last point's solution. One nfet_01v8_lvt diode swept over 100 currents with `.option noopiter` starts gmin stepping at all 100 points with the behaviour and at none without it. The neuron's direct iteration from the junction guesses fails because of amplifier B. Its input swept by DC at tt, 27 C, code 8, on the stand-ins, steps at every one of the 201 points as drawn, with NG held by a source, and with itl1 raised to 1000, and at only the first point with PG held, with both gates held, or without the behaviour. With amplifier B's PMOS mirror MB3 to MB6 at L 0.5 um instead of 4 um it steps at the first point only, but not with only MB3 and MB4 or only MB5 and MB6 shortened, nor with MB2's gate moved from Y to MID, which opens loop B. These runs are studies/sweep_cost.py (parts diode and neuron) at commit eb177f8:

| Input sweep at tt, 27 C, code 8 | Gmin steppings | CPU (s) |
|---|---|---|
| As drawn | 201 | 13.1 |
| As drawn, without the behaviour | 1 | 0.9 |
| NG held | 201 | 9.8 |
| PG held | 1 | 3.3 |
| NG and PG held | 1 | 2.7 |
| itl1 of 1000 | 201 | 48.6 |
| NG held, MB3 to MB6 at L 0.5 um | 1 | 2.5 |
| NG held, MB3 and MB4 at L 0.5 um | 201 | 12.3 |
| NG held, MB5 and MB6 at L 0.5 um | 201 | 7.7 |
| NG held, MB2's gate on MID | 201 | 9.2 |

Earlier issues had tried tolerances, iteration limits, a shunt conductance, the KLU and sparse solvers, bin boundaries and device bypass without effect, because none of them changes where the behaviour starts each point. The cell is not changed for the simulator. The trimmed bench instead sweeps its input as a slow transient: a piecewise-linear current from -1 to +1 uA with a corner at every 10 nA point, 0.5 s a point (100 s in all), a largest step of 0.125 s, and `linearize` onto the 201 corners, where the solver lands because each is a breakpoint of the source. Each time step starts from the last solution, so the sweep needs one operating point instead of 201. The transient's operating point is solved at -1 uA, and a ramp that stops short of 100 s ends the run with an error, because `linearize` would still give 201 points. A ramp of 5 ms a point lagged the DC sweep at half supply, where the extracted cell is slowest: at fs, -40 C, 0.5 V it read 118.021 mV of worst deviation and -94.250 mV of centre, against 117.962 and -94.100 mV from the DC sweep (and the same from the DC sweep with reltol 1e-5), while ramps of 50 ms and 0.5 s a point read 117.973 and 117.969 mV (runs on the signoff run's deck of that item during this issue). The bias and centre searches stay DC sweeps of 32 and 16 points, steered by the nodesets of doc/biasref.md (Simulation notes). `render_bench("trimmed", sweep="dc")` renders the DC form for the comparisons below.

The ramp against the DC sweep, the greatest difference of OUT over the 201 points, on the stand-ins at code 8 (studies/sweep_cost.py, part ramp, at commit eb177f8):

| Point | Ramp of 0.5 s a point (mV) | Ramp of 5 ms a point (mV) | CPU, DC sweep (s) | CPU, ramp (s) |
|---|---|---|---|---|
| ss, -40 C | 0.007 | 0.007 | 12.4 | 0.9 |
| fs, 85 C | 0.005 | 0.005 | 10.2 | 1.1 |
| ff, -40 C | 0.007 | 0.007 | 18.8 | 1.2 |
| tt, 27 C, sample 2 | 0.005 | 0.005 | 16.4 | 1.3 |
| tt, 85 C, sample 7 | 0.005 | 0.005 | 15.4 | 1.3 |
| fs, -40 C, 0.5 V | 0.006 | 0.011 | 17.1 | 1.3 |

The figures are printed to 1 uV, so differences below about 0.005 mV are at the print's resolution. tests/test_benches.py holds every figure of the trimmed bench, the ramp against the DC form, within 0.05 mV, 1e-4 uA (0.1 nA), 1e-4 V and 0.001 V/uA with equal codes, on the schematic of both cells at tt, 27 C, ff, -40 C, fs, 85 C and tt, 85 C, sample 7, and at tt, 27 C, sample 2, which was a listed miss until commit 1967d10: there the DC sweep read 1.67807 uA of supply current at zero input and the ramp 1.67669 uA, every other figure agreeing. An operating point at zero input with the codes held reads 1.67669 uA, and so does the DC form with reltol tightened to 1e-5 (runs during this issue). ngspice accepts a branch current once it moves by less than reltol times its value, 1.7 nA here, and the DC sweep's fresh solve of each point stops within that of the answer, while the ramp's step from the last solution ends nearer it; a second test holds the ramp's figure to the operating point within 0.1 nA. With sixty-four fingers of M4, M6 and M6B the first test's cases at tt, 85 C, sample 7 and at tt, 27 C, sample 2 are listed misses: the DC sweep reads 1.81231 and 1.59879 uA of supply at zero input against the ramp's 1.81521 and 1.59847 uA, every other figure agreeing, and the DC sweep with reltol 1e-5 reads 1.81521 uA at the first (runs of the test's decks on the schematic of commit 4d38ec1). With the programming devices of the mismatch sizing (commit f2af475) the DC sweep and the ramp agree at sample 2, and the operating point at the deck's own tolerance reads 1.63233 uA against the ramp's 1.63265 uA, 0.32 nA short; with reltol 1e-5 it reads 1.63265 uA as well (runs of that commit's test, with and without the tighter tolerance). That case of the second test was the listed miss until the neuron bend issue, whose cell (the followers' diodes on the taps) passes it at the deck's own tolerance as well as with reltol 1e-5 (`make test` on the working tree of that issue). With the slope repair's cell (M4, M6 and M6B of thirty-two fingers) the case at the deck's own tolerance passes, and the one with reltol 1e-5 is a listed miss again: the operating point reads 1.61995 uA against the ramp's 1.62017 uA, 0.22 nA short (the CI run of commit 1f8aed1). With sixty-four fingers it is the other way round: the operating point at the deck's own tolerance reads 1.59924 uA against the ramp's 1.59847 uA, 0.77 nA above it, and that case is the listed miss, while with reltol 1e-5 the two agree (`make test` at commit 4d38ec1). The step, start-up, loop and psrr decks are unchanged, so their figures are too. Over the whole spec check of a signoff run every one of the 857 values agrees with the run before the change within the same tolerances and 1 ns (greatest differences 0.005 mV of worst deviation, 0.007 mV at half supply, 0.003 mV of centre and 1e-4 V/uA of slope in the mismatch samples, none in the supply, reference, settling and start-up rows), comparing the CI runs of commits b76be00 and eb177f8 on clean clones. The whole CI took 115.8 CPU-minutes (21 min 19 s of wall time on 8 cores) before and 44.4 CPU-minutes (9 min 23 s) after, the same two runs in one session; the run before shared the machine with this issue's experiments, which lengthen its wall time and can raise its CPU time. The tests took 126 and 199 s of them, the comparison of the ramp with the DC form adding about 100 s.

Every run of the tool and of signoff uses ngspice's behaviour ``hsa``, which the kit's mismatch needs: signoff/activation.toml sets it under ``[spice]``, and pastrimsizer/spice.py writes it into each run folder's .spiceinit. The trimmed bench on the schematic at tt, 27 C, sample 2, reads 127.519 mV, 1.10952 V/uA and 137.338 mV of worst deviation through both, and -3.399 mV, 1.44767 V/uA and 70.0017 mV through the tool without the behaviour; tests/test_signoff_match.py holds both.

Without the start-up aid the loops have a second DC state, case C3 of the design review, in which NG and PG sit near VSS, both amplifier tails are off and OUT is at VDD. The DC solution of sample 13 at tt, 85 C landed in it in the signoff run at commit fb4dbe5 (centre +499.97 mV, NG 18.9 mV above VSS). With the aid no sample of the signoff run has NG within 50 mV of VSS.

The cell is extracted with parasitics "c" (capacitance only). A trimmed run on a netlist extracted with "rc" took about 60 minutes for one corner, because of the resistor mesh of the wiring and the gmin stepping above. studies/rc_against_c.sp compares the two at tt, 27 C, code 1, on netlists extracted at commit b881c88:

| Figure | "c" | "rc" |
|---|---|---|
| Centre at zero input (mV) | -53.40 | -53.45 |
| Supply current (uA) | 1.5413 | 1.5414 |
| PG's margin (V) | 0.35902 | 0.35911 |
| NG's margin (V) | 0.39617 | 0.39622 |
| Rise to 90 percent after the step to +1 uA (us) | 1.1361 | 1.1364 |
| Fall to 10 percent after the step to -1 uA (us) | 4.2060 | 4.2062 |

The wiring's resistance moves no figure by more than 0.1 mV, 0.1 nA or 0.3 ns, because the cell carries at most about 2 uA.

### Cost of a run

CPU-seconds of one ngspice run of each bench on the extracted netlists, the decks of the CI runs of commits b76be00 (before the ramp) and eb177f8 (after it) run again alone, two at a time on the 8-core machine. A deck that did not change reads 10 to 50 percent apart between two such runs (psrr, step, start-up), so the figures are good to about that. The loop bench runs only in the tests and in `pastrimsizer loop`, on the schematic.

| Bench | Runs in a signoff run | CPU-seconds a run, before | After |
|---|---|---|---|
| trimmed, tt, 27 C | 102 in the spec check and 21 for each of the two faults, 144 in all | 45.3 | 8.9 |
| trimmed, ff_rhigh, -40 C | | 116.0 | 15.6 |
| trimmed, tt, 85 C, sample 7 | | 22.7 | 26.0 |
| trimmed, fs, -40 C, 0.5 V | | 83.8 | 13.8 |
| step, tt, 27 C | 21 | 2.5 | 2.7 |
| startup, tt, 27 C | 21 | 2.3 | 2.6 |
| psrr, tt | 7 | 3.1 | 4.6 |
| offset, tt, 27 C, -30 nA | 2 in the spec check and 2 for the inverted-MSB fault | | 15.9 (alone, on the extracted netlists of the trim's signoff run, after this table's other runs) |
| loop, one point on the schematic | none (15 in a `pastrimsizer loop`) | | 0.8 (12.5 for the 15 points) |

The trimmed run at tt, 85 C, sample 7 did not get cheaper: its searches found every code without stepping before as after, and they take 13 of its 17 s of wall time after the change (7.0 s for the bias search, 6.1 s for the centre search, 3.0 s for the ramp, from a run of the same deck with a timestamp after each analysis, during this issue). What a trimmed run costs now lies mostly in its two DC searches, at about 0.1 to 0.4 s a code (finding V2 of the design review). A later bench or fault that adds trimmed runs should be budgeted at about 15 CPU-seconds a run, and 30 where mismatch is on.

### Sweep over corners

`pastrimsizer trim` and `pastrimsizer sweep` (README, Trim and sweep) run one deck a corner, rendered from pastrimsizer/templates/sweep.sp.j2 out of the trimmed bench's circuit and control fragments and the step bench's measurement. The codes are searched once at 27 C and held while each temperature is set by `option temp`. Before each temperature the deck seeds the nodesets at that temperature (seed.ctl), which ends in a reset. A reset takes the temperature back to the deck's own `.temp` and drops every `alter` and breakpoint, so the deck sets the temperature and the codes again after it. The step's input is swapped in with `alter @iin[pwl]` after the trimmed figures of each temperature, and the next reset brings the ramp back. In a deck that printed the number of points after each transient, at the five process corners on the schematic at commit f82e83d, the input ramp took 1403 points (1405 at ff, 27 C) and the step's transient 728, and the searches take 32 and 16. The runner stops any analysis at 20000 points and fails the run.

tests/test_sweep.py holds the deck against fresh runs of the trimmed and step benches at ss and ff, -40 and 85 C on the schematic (codes equal, every figure within 0.05 mV, 0.001 V/uA, 1e-4 uA, 1e-4 V and 0.011 us), against `signoff sim` of both benches at ff, 85 C on the schematic within the same tolerances, and the search scanned down against the search scanned up at ss. studies/sweep_speed.py at commit f82e83d printed the same value of every figure at all 15 points from one process a corner and from one process a point.

`sweep neuron --extracted` on the netlists of the CI run of commit 0d13b9d (a clean clone, `signoff run` inside .ci/run), run in the same clone, gives every value of the rows worst_deviation, centre, slope, supply_current, reference_current and settling that the CI run's spec table holds at the 15 points of the five process corners, 90 values in all, within the print's last digit (0.0001 mV of worst deviation, 0.00011 mV of centre, 1e-5 V/uA of slope, and exactly for the rest).

## Layout

The layout is written as Magic Tcl by `pastrimsizer layout neuron` and drawn with the kit's device generators, one finger each, in the 50 rows that the `[layout]` table of cells/neuron.toml gives. The programming devices take eight rows of 192 fingers in all in a common-centroid order (M6 M4 M6B M6B M4 M6, four times in the first, fourth, fifth and eighth rows, and M6B M4 M6 M6 M4 M6B in the others), M3 and M5 share one (M3 M5 M5 M3 M3 M5 M5 M3), and each amplifier's input pair is drawn in the order A B B A. CPG takes two NMOS rows, which CB2's two fingers end, and CNG twenty, followed by a row of RZB, RZA, MXN and the four fingers each of M1B and M2C. M2 stands beside its diode M2D in a row of their own, and M1 and M1D take an n-well island each among the NMOS rows, tied to IN and to Q3. The amplifiers stand at the boundary of the two regions: the last four NMOS rows hold half of MAT and of MATS and ten fingers of MBT, then the rest of the tails with their boost tails, MSN, MF and the trim's inverters, then B's input pair with MB7 to MB9, then A's input pair with MA7 and MA8, and the first two PMOS rows hold A's mirror beside the senses MSY and MSX, then B's mirror beside the well switches. MPD and M2B stand beside the trim's inverters' PMOS in the row of M3 and M5. The trim's units stand in seven rows among the NMOS rows, each row in an n-well island of its own with an n-tap ring tied to its well's net (W0, W1, W2, two rows of W3, and two rows of FBB for MY8 and MZ8, alternating with those of W3), the wide and the narrow fingers alternating in each row, and MY7 and MZ7 take two rows of the PMOS region. An island's ring has no metal on its right side, where the row's tracks leave it for the trunks. Every row has a dummy at each end. A p+ ring tied to VSS surrounds the NMOS rows and an n-tap ring tied to VDD surrounds the PMOS rows, with tap bars between rows. Every net is labelled on metal1 at its first track in the top cell, and the ports are numbered in the configuration's order. `make` writes build/gds/neuron.gds.

Each net has its own track in the channel above its row, and nets that run between rows rise on trunks beside the rows. The table names the amplifiers' mirror nodes DA1 to DA3 and DB1 to DB3 near nets: each takes a trunk of its own just right of the rows that it joins, where those rows end short of the others, so that its tracks run a few um. In the extracted netlist DA1 to DA3 carry 11.0 to 11.6 fF of wiring and DB1 to DB3 21.0 to 21.7 fF (the sixty-four-finger signoff run), against 61.0 to 69.8 fF and 49.2 to 66.9 fF with every trunk beside the ring (the signoff run of commit 9b8bbd2); the wiring of a mirror node sets a pole near its loop's crossover (Compensation). The table names IN and OUT as signal nets. Their tracks come next to the row's rail with an empty track after them, and their trunks come last beside the ring, so that no bias net runs beside them. In the layout before this rule NG had 18 fF of coupling to IN and OUT in the extracted netlist, and the step bench settled in 2.99 us (signoff run at commit b881c88). A channel with a signal net also puts its supply (VDD or VSS) on the first track after the empty one, as a shield between the signals and the bias nets. The rows of the trim's units hold IN and PG in one channel, and without the shield IN had 22.2 fF of coupling to PG, against 3.4 fF before the trim; the fall of the step bench at ff, -40 C then settled in 1.22 us, and in 0.20 us with that capacitance taken out of the extracted netlist (runs of the step bench on the extracted netlist of the signoff run at commit ab74b50). With the shield IN has 8.3 fF to PG (the trim's signoff run), and the step settles in at most 0.43 us; with M4 four times as large for the mismatch sizing, in at most 0.79 us (sf, -40 C, the sizing's signoff run). The step settled in at most 0.63 us in the loop repair's signoff run, with M4 twice as large again in at most 0.86 us (sf, -40 C and fs, 85 C, the slope repair's signoff run), and with sixty-four fingers it settles in at most 1.37 us (fs, 85 C, the sixty-four-finger signoff run).

| Check | Result (the sixty-four-finger signoff run) |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS with device sizes | pass, ports in the configuration's order |
| Extraction with parasitics "c" | pass |
| Area | 40004 um2 (97.58 by 409.96 um), against the 400 um2 stretch row; 26345 um2 with thirty-two fingers of M4, M6 and M6B and forty of CNG (the slope repair's signoff run), 24666 um2 with sixteen fingers of M4, M6 and M6B (the loop repair's signoff run) and 18764 um2 with eight fingers of CNG as well (the bend's signoff run) |

## Results

All figures are from the sixty-four-finger signoff run (`signoff run signoff/activation.toml` on the cell of commit 4d38ec1), on the extracted netlist, with the centre code found at 27 C and held. Figures outside a row are in bold. Every corner takes code 8.

| Corner | Temp (C) | Code | Worst dev (mV) | Centre (mV) | Slope (V/uA) | Supply (uA) | Settling (us) | PM A (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 8 | 16.7 | -3.75 | 1.254 | 1.400 | 1.21 | 61.39 |
| tt | 27 | 8 | 10.8 | -0.89 | 1.255 | 1.622 | 1.25 | 65.79 |
| tt | 85 | 8 | 16.1 | +1.44 | 1.248 | 1.822 | 1.32 | 71.51 |
| ss | -40 | 8 | 22.7 | -5.71 | 1.265 | 1.391 | 1.25 | 64.41 |
| ss | 27 | 8 | 15.9 | -1.97 | 1.266 | 1.613 | 1.28 | 68.77 |
| ss | 85 | 8 | 14.7 | +0.28 | 1.260 | 1.811 | 1.34 | 72.25 |
| ff | -40 | 8 | 12.1 | -2.47 | 1.247 | 1.410 | 1.19 | 58.43 |
| ff | 27 | 8 | 9.8 | +0.21 | 1.246 | 1.633 | 1.23 | 63.09 |
| ff | 85 | 8 | 17.7 | +3.36 | 1.234 | 1.844 | 1.30 | 76.93 |
| sf | -40 | 8 | 12.6 | -3.15 | 1.236 | 1.399 | 1.26 | 62.61 |
| sf | 27 | 8 | 8.9 | -0.76 | 1.235 | 1.621 | 1.20 | 67.22 |
| sf | 85 | 8 | 18.1 | +1.28 | 1.223 | 1.832 | 1.27 | 87.91 |
| fs | -40 | 8 | 23.3 | -5.55 | 1.282 | 1.402 | 1.23 | 59.82 |
| fs | 27 | 8 | 15.2 | -0.79 | 1.281 | 1.625 | 1.30 | 64.64 |
| fs | 85 | 8 | 14.8 | +5.99 | 1.269 | 1.842 | 1.37 | 72.04 |

ss_rlow and ff_rhigh read the same as ss and ff, because the neuron holds no passive device.

| Row | Limit | Worst | Status |
|---|---|---|---|
| worst_deviation | at most 60 mV | 23.3 mV (fs, -40 C) | met |
| centre | within 10 mV | -5.71 and +5.99 mV (ss, -40 C and fs, 85 C) | met |
| slope | 1.125 to 1.375 V/uA | 1.2225 and 1.2824 V/uA (sf, 85 C and fs, -40 C) | met |
| supply_current | at most 2 uA | 1.844 uA (ff, 85 C) | met |
| settling | at most 2 us | 1.37 us (fs, 85 C) | met |
| startup_centre (the project's) | within 10 mV | -7.36 and +5.91 mV (ss, -40 C and fs, 85 C) | met |
| startup_supply (the project's) | at most 2 uA | 1.877 uA (fs, 85 C) | met |
| offset_centre (the project's, tt, 27 C) | within 10 mV | -3.61 mV (-30 nA) and +1.85 mV (+30 nA) | met |
| loop_margin (the project's) | at least 45 degrees | 58.43 degrees (ff, -40 C) | met |
| loop_stability (the project's, tt, -40 C, 40 samples) | above 0 degrees | 42.28 degrees (sample 24) | met |
| worst_deviation_mc | at most 60 mV | **96.2** mV (tt, 85 C, sample 1) | missed, 12 of 60 values outside, pending, out of reach in this circuit while centre_mc is |
| centre_mc | within 10 mV | **+92.12** mV (tt, 85 C, sample 1) | missed, 22 of 60 values outside, pending, out of reach in this circuit |
| slope_mc | 1.125 to 1.375 V/uA | 1.370 V/uA (tt, -40 C, sample 10) and 1.160 V/uA (sample 5, -40 C) | met |
| half_supply (stretch) | at most 30 mV | **411.3** mV (sf, -40 C, 0.5 V) | missed |
| neuron_area (stretch) | at most 400 um2 | **40004** um2 | missed |

Under mismatch (tt, 20 samples at -40, 27 and 85 C) no sample sits in the latched state: NG stands at least 0.224 V above VSS. Each layout draws other samples, because the kit's mismatch is drawn device by device in the order of the extracted netlist, and Magic's order changes with any change of the layout (a change of RZA's length alone moved 51 of 272 devices of the cell of commit 9b8bbd2 in the extracted netlist, during the loop repair), so this run's samples are not those of the slope repair's signoff run. centre_mc has 22 of 60 values outside, worst_deviation_mc 12 and slope_mc none, where the slope repair's signoff run had 11, 3 and 1. This draw's untrimmed centre at code 8 at 27 C has a sigma of 86.0 mV over the 20 samples, against 58.3 mV in the 40 samples of studies/slope_spread.py on the schematic, and 8 samples take code 0 or 15. Every value of centre_mc outside lies in samples 1, 3, 5, 7, 9, 10 and 19, whose centre at 27 C the trim can't bring within the row (+88.7, +52.8, +23.2, -90.7, -46.7, -67.6 and -84.5 mV), and in sample 15 at -40 C (-10.96 mV, -4.01 mV at 27 C at code 8). Every value of worst_deviation_mc outside lies in samples 1, 7, 10 and 19, and the worst deviation of a sample can't be less than its centre's offset. The 13 samples whose centre the trim brings within the row at 27 C read at most 32.2 mV of worst deviation (sample 17, -40 C) and a slope of 1.201 to 1.338 V/uA (Slope under mismatch).

The planted faults are caught (`signoff run signoff/activation.toml --only faults` on the cell of commit 4d38ec1). tests/faults/m3_m5_wide.patch widens M3 and M5 fourfold, which keeps their ratio, so only the widths' own effect on gds moves the slope, and every item of the slope row lies outside (1.054 to 1.104 V/uA). tests/test_faults.py checks that the patch changes M3 and M5 alone. tests/faults/msb_inverted.patch moves the units of C3 from IN to branch Y, both items of the offset row lie outside (-189.9 and -114.1 mV), and tests/test_faults.py checks that the patch moves the drains of the 16 fingers of MT3 and ML3 and nothing else.
