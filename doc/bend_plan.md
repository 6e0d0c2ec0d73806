# Plan of the bend: follower diodes on quarter taps of the divider

This is the change to the neuron's follower bias that the neuron bend issue proposes, as it was given to the design review before it was built. The review's findings and what answers each are in doc/design_review.rst (rows B1 onwards).

## Failing case

The worst-deviation row allows 60 mV between OUT and VDD times logistic(Iin/200 nA) over plus or minus 1 uA at every corner and temperature. The cell of commit 527a244 reads 174.6 mV at fs, -40 C, and 8 of its 21 items lie outside (the sizing's signoff run). The error lies in the outer regions, and it moves with temperature: at tt it is +130.6 mV at -1 uA at -40 C and -36.2 mV at -300 nA at 85 C (studies/bend.py on the schematic at commit 527a244).

The followers' gates come from diode stacks referred to the rails: VB2 = VGS(M2S) + VGS(M2D) from VSS, and VB1 = VDD - VSG(M1S) - VSG(M1D). M2D and M1D match the followers, so the followers' thresholds cancel, but M2S and M1S are left, and the knee of each follower moves with their gate voltage. At tt VB2 reads 0.760, 0.572 and 0.409 V at -40, 27 and 85 C, and VB1 0.559, 0.869 and 0.985 V (operating points at zero input, the same runs).

## What the followers must carry

studies/bend_premise.py takes M1 and M2 out of the cell, holds IN with a voltage source swept from 0 to VDD and reads the current that the rest of the cell puts into IN. With OUT on the logistic at each input, the followers must then carry (nA, positive into IN, at the 15 corner and temperature points of the lock; schematic at commit 527a244):

| Input (uA) | -1 | -0.8 | -0.6 | -0.5 | -0.4 | -0.3 | -0.25 | +0.25 | +0.3 | +0.4 | +0.5 | +0.6 | +0.8 | +1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OUT on the logistic (V) | 0.007 | 0.018 | 0.047 | 0.076 | 0.119 | 0.182 | 0.223 | 0.777 | 0.818 | 0.881 | 0.924 | 0.953 | 0.982 | 0.993 |
| least | +44 | +31 | +104 | +101 | +67 | +32 | +19 | -35 | -34 | -61 | -82 | -96 | -131 | -230 |
| greatest | +262 | +216 | +188 | +143 | +93 | +51 | +35 | -13 | -19 | -26 | -12 | +20 | +50 | -26 |

Between about 0.08 and 0.22 V (and 0.78 and 0.92 V) the current needed hardly depends on the process corner or on temperature, and it grows by about a factor of 4.3 over 147 mV, about 230 mV a decade. Near the rails the cell's own devices leave saturation and take over, and the spread there costs little voltage because the cell's resistance is low. A follower must therefore give a current that, as a function of IN's voltage, is the same at every corner and temperature, with a knee near 0.25 and 0.75 V and a slope near 230 mV a decade, which is moderate inversion.

## The change

Each follower's matched diode moves from a rail-referred stack onto a tap of the divider in biasref:

| Device | Size | Connection | Role |
|---|---|---|---|
| M2 | nfet 0.42/20 um | drain VDD, gate VB2, source IN, body VSS | lower follower |
| M2D | nfet 0.42/20 um | diode on VB2, source Q1 | matched diode: M2 carries M2D's current where IN is at Q1 |
| M2B | pfet 0.42/1 um | drain VB2, gate PG, source VDD | feeds M2D about 10 nA from the bias |
| M1 | pfet 0.42/8 um | drain VSS, gate VB1, source IN, body VDD | upper follower |
| M1D | pfet 0.42/8 um | diode on VB1, source Q3, body VDD | matched diode: M1 carries M1D's current where IN is at Q3 |
| M1B | nfet 1/0.35 um | drain VB1, gate NG, source VSS | draws about 10 nA through M1D |

M1S, M2S and the old M1D and M2D go. The neuron gains two ports, Q1 and Q3, at VDD/4 and 3VDD/4. The divider of biasref (bias reference, part 2) gives them beside MID and FBB, from one res_xhigh_po string: 125 kohm from VDD to FBB, 125 kohm to Q3, 250 kohm to MID, 250 kohm to Q1 and 250 kohm to VSS, 1 Mohm in all. Until it is built the benches feed them from the stand-in divider, whose segments change to these.

The knee is where IN stands at the tap. A tap is a fraction of VDD, as the logistic is, and the diode and its follower share their threshold, so the knee holds over process and temperature. What is left is the diodes' current, about 10 nA from the programming mirrors, which follows IBIAS (about 14 percent down at -40 C and 13 percent up at 85 C), and the follower's slope, which follows the thermal voltage.

Each neuron draws about 10 nA into Q1 and the same out of Q3. The stand-in taps have a Thevenin resistance of 187.5 kohm, so one neuron moves each tap by about 1.9 mV towards MID. A column of eight neurons on one divider moves them by about 15 mV, and the divider of part 2 must be sized for its column.

## Premise runs

studies/bend_taps.py rewires the followers in a copy of the cell of commit 527a244, with the taps ideal sources (or sources through a resistance) and the diodes' currents from the mirrors above, and runs the deck of studies/bend.py on the schematic with the trimmed bench's codes searched at 27 C. The mirrors are M2B 0.42/1 um and M1B 1/0.35 um unless the row says otherwise:

| Follower lengths (M2, M1) | Worst deviation over 15 points | At |
|---|---|---|
| 10 and 4 um, M2B 0.42/0.55 um, M1B 2/0.35 um (about 20 nA) | 96.8 mV | ff, -40 C, -0.59 uA |
| 10 and 4 um | 55.9 mV | ff, -40 C, -0.58 uA |
| 4 and 2 um | 87.1 mV | ff, -40 C, -0.69 uA |
| 20 and 8 um | 30.6 mV | ff, -40 C, -0.50 uA |
| 20 and 8 um, taps through 187.5 kohm | 32.3 mV | ff, -40 C, -0.50 uA |

With 20 and 8 um, the study's own mismatch samples 1 to 20 at tt (`--samples 20`, schematic draws, which differ from signoff's draws on the extracted netlist) read at most 42.1 mV in the 19 samples whose code lies inside the trim's range, and sample 12, at code 15 with its centre outside the range, reads 97.3 mV. With `--step` the settling on the schematic is at most 1.06 us (sf, -40 C, the fall), and the supply current at most 1.863 uA (fs, 85 C).

Rejected forms, on the same schematic:
- Follower gates at fixed voltages (M2's at FBB, 0.42/20 um, and M1's at VSS, 0.42/8 um): 137.9 mV at fs, 85 C. The follower's threshold is then not cancelled, and a current of a fixed gate voltage moves by a factor of 2 to 3 between ss and ff.
- A diode referred to a rail with no tap: the knee is then the diode's gate voltage or a multiple of the thermal voltage, and it moves by 45 mV or more between -40 and 85 C.
- A diode at a zero-temperature-coefficient point: about 0.78 V of gate voltage for the NMOS, at over 400 nA per 0.42/8 um, so a 10 nA diode would be hundreds of micrometres long.
- A replica of M3 and M4 as a reference: its node is the cell's own high-gain node, so a threshold mismatch of a few millivolts moves it by tens of millivolts, and it can't be trimmed.

## What the plan must hold

The worst-deviation rows at every corner and temperature with the centre, slope, supply and settling rows still met, on the extracted netlist; the start-up bench with the taps ramped with VDD; DRC and LVS with the two new ports; and a mismatch sample inside the trim's range within the row.
