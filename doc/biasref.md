# Bias reference

`biasref` is the constant-gm reference of the first release, part 1: a weak-inversion beta-multiplier core, a CTAT part, a start-up branch, a 5-bit binary-weighted trim on a fixed base and eight identical 1 uA distribution legs. It is drawn with nfet_01v8_lvt, pfet_01v8_lvt and res_xhigh_po only, at 1.0 V. The shaped legs SLOPE0 to SLOPE7, the divider, the MIX strap and the resistor-coefficient study are part 2 of the bias reference and are not built. Since the neuron bend issue the divider must give the taps Q1 (VDD/4) and Q3 (3VDD/4) beside MID and FBB, into which each neuron puts about 4 to 11 nA and from which it draws about 2 to 9 nA (doc/neuron.md, Followers and Budgets), so its taps must be stiff enough for a column of neurons.

Device sizes are in cells/biasref.toml, which both the netlist template (pastrimsizer/templates/biasref.spice.j2) and the layout writer read. The schematic cells/biasref.spice is rendered from it by `pastrimsizer netlist`, with one kit instance for each finger and each resistor segment. The floorplan rows at the end of cells/biasref.toml are written by cells/biasref_floorplan.py.

Figures below name the run that made them. "The signoff run" means `signoff run signoff/activation.toml` on the extracted netlists at commit bc7d439. "The corners study", "the mismatch study", "the start-up study", "the leg study", "the mirror study" and "the premise study" mean studies/biasref_corners.py (without and with `--samples 20 --corner C`), studies/biasref_startup.py, studies/biasref_legs.py, studies/biasref_mirror.py and studies/biasref_premise.py, run on the schematic of the same commit (the premise study runs its own prototype deck). All runs use ngspice 45 with `set ngbehavior=hsa`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.0 V and ground |
| OUT0 to OUT7 | output | 1 uA reference legs; each leg sinks its current from the node it is tied to. The reference_current row holds with the leg's node at VDD/2, where the benches terminate it and the code is found; a leg tied near VSS leaves saturation and reads low, and no project run gives the lowest node voltage at which it stays within the row |
| B0 to B4 | input | bias trim code at VDD or VSS, B4 the most significant bit; a higher code gives more current |

The legs sink current. The plan gives them no direction; a neuron's IBIAS takes a sourced current and is fed by the shaped legs of part 2. Sourced legs of the matching needed here want a PMOS gate drive near 1 V at ss and sf, -40 C (the leg study: 0.92 and 0.97 V at ss and sf, -40 C for four fingers of 2/16 um with a sigma of 0.52 percent, 1.02 and 1.07 V for the 256 um2 legs of 0.26 percent), which leaves the trim below the leg diode no headroom, while the sinking legs of 128 um2 that the cell has keep their gate at 0.72 V or less with a sigma of 0.39 percent. Review finding K6 (doc/design_review.rst) records what this costs part 2.

## Circuit

| Part | Devices | Does |
|---|---|---|
| core | MN1 (nfet, 2 fingers of 10/2 um), MN2 (16 fingers of 10/2 um, K = 8), R1 (res_xhigh_po 0.35 x 20 um) in MN2's source, PMOS mirror MP1, MP2 (4 fingers of 4/8 um each) | a beta multiplier in weak inversion: MN1's current is n UT ln 8 over R1, proportional to absolute temperature |
| CTAT | amplifier A (pair MA1, MA2, 4 fingers of 5/1 um each, tail MAT 1/2.5 um from NB, load MA3, MA4 1/8 um, capacitor CO 2 fingers of 4/4 um from O to VDD), MC (4 fingers of 4/8 um), R2 (res_xhigh_po, 4 segments of 0.35 x 15.9 um) | A holds C, the top of R2, at MN1's gate voltage, so R2 carries VGS(MN1)/R2 |
| sum | MPP (copy of PB) and MPC (copy of O), 4 fingers of 4/8 um each, into the diode MS under its cascode MKS | the PTAT and CTAT currents, weighted by R2's length |
| start-up | MPG (copy of PB, 4 fingers of 4/4 um) into R3 (20 segments of 0.35 x 17.5 um, about 2 Mohm), MSU (pfet 0.42/4 um) from VDD to NB with its gate on VG | while the core is off VG sits at VSS and MSU lifts NB; once it is up MPG's current times R3 exceeds VDD and VG sits near VDD |
| trim | MS (38 units), base MBASE (48 units), bits MT0 to MT4 (1, 2, 4, 8, 16 units), every unit an nfet finger of 1/16 um; cascodes MKS, MKB, MK0 to MK4 on VK, set by MPK into the diode MKD (2/16 um); switches MW0 to MW4 (1/0.35 um) above the cascodes, MWB always on; the PMOS diode MPT (16 fingers of 4/8 um) | the trimmed current, (48 + code)/38 times the sum, into MPT |
| legs | MPL (8 fingers of 4/8 um, half of MPT) into the leg diode MLDA, MLDB; legs ML0A/ML0B to ML7A/ML7B | each leg two devices of 4/16 um in series (4/32 um, 128 um2), copying the diode of the same shape |

The cascodes of the trim were added after a first schematic of the chain drifted 3 percent in trim ratio from -40 to 85 C: without them the units' drains follow the PMOS diode above them, and the NMOS units' output conductance at 1/16 um is large at these currents. The mirror study gives the ratio of a 36-unit diode to 64 units at 0.37 V of drain as 1.7333, 1.7511 and 1.7613 at -40, 27 and 85 C, and at 0.48 V as 1.7665, 1.7785 and 1.7853, against 64/36 = 1.7778. With the cascodes the trim ratio PT/S of the cell moves by at most 0.5 percent over temperature at every corner (chain column of the corners study). A base of 48 on a diode of 38 centres the range: the nominal dies at ss_rlow and ff_rhigh take codes 4 and 27 (the corners study).

The start-up branch was tried three ways before this one (runs during the build, not committed): a PMOS from PB to NB gated by NB passed up to 4.4 percent of the core current at fs, 85 C; gated by the sum node S it passed 4.9 percent at fs, 85 C and still started the core only after 60 us at ss, -40 C; gated by VK it let the core sit at NB near 0.18 V at tt, -40 C for 60 us. A gate from a copy of the core current through R3 is fully off once the core is up and fully on while it is off.

## Premise

The premise study ran the core, the CTAT amplifier and one copy of each part with an ideal trim at the lock's seven corners and three temperatures before the cell was drawn. The amplifier's tail keeps 97 to 152 mV at every point (H2: the stacked follower of the feasibility run had 5 to 27 mV at ss and sf, -40 C), because its pair runs at far lower current density than MN1. One CTAT weight of 2.07 leaves a residue about 27 C of at most 0.87 percent at all seven corners, fs included (H1: 3.03 percent with the follower branch).

## Trim budget

The code is found at 27 C (the worst leg nearest 1 uA, a tie to the lower code) and held at -40 and 85 C. The row allows 3 percent. Figures from the corners study and the mismatch study unless named.

| Term | Figure |
|---|---|
| spread over the lock's corners at 27 C | the nominal dies take codes 4 (ss_rlow), 12 (fs), 14 (ss), 15 (tt), 16 (ff), 19 (sf) and 27 (ff_rhigh); leg 0 runs from 0.924 to 1.501 uA over the codes at ss_rlow and from 0.643 to 1.052 uA at ff_rhigh |
| range | code 0 to code 31 is (48 + 31)/48 = 1.646 of code 0; the nominal dies at the end corners keep 4 codes below ss_rlow's (7.6 percent) and 4 above ff_rhigh's (5.2 percent) |
| mismatch of core and trim at the end corners | 20 samples at ff_rhigh take codes 24 to 31, one of them the last code, and 20 at ss_rlow codes 2 to 7 (the mismatch study); the range is just wide enough at ff_rhigh |
| step | one unit over 48 + code units: 2.08 percent at code 0, 1.27 percent at code 31 |
| half step | 1.04 percent at the lowest codes (ss_rlow), 0.63 percent at the highest (ff_rhigh); the plan's 0.75 percent holds above code 19 only (finding K2) |
| temperature residue about 27 C | at most 1.02 percent without mismatch at the seven corners, and at most 1.22 percent in the 20 samples at tt |
| 3 sigma of leg mismatch | 3 x 0.39 percent (a leg about its die's mean, 40 samples of the chosen leg in the leg study); the greatest half range of eight legs in 40 samples is 0.94 percent |
| sum | the terms add to more than 3 percent at the worst ends (1.04 + 1.02 + 3 x 0.39), but they do not meet in one die: the worst leg seen is 1.44 percent at the seven corners and 2.64 percent in the 20 samples at tt (the signoff run), and 2.63 and 2.62 percent in the 20 samples at ff_rhigh and ss_rlow (the mismatch study) |

## Results of the signoff run

| Row | Limit | Figure |
|---|---|---|
| reference_current | 0.97 to 1.03 uA, every leg | 0.99244 to 1.01443 uA over 21 items, worst 1.44 percent at fs, 85 C |
| reference_current_mc | the same, 20 samples at tt | 0.98677 to 1.02638 uA over 480 values, worst 2.64 percent at tt, -40 C, sample 5 |
| reference_psrr (stretch) | none | 13.9 to 16.0 dB at the seven corners, 27 C |
| leg_open fault | must fail reference_current | caught: leg 3 reads 0 uA at every item, and with one leg at 0 every code is equally far off, so the search takes code 0 and the other legs read at most 0.93 uA |

Every other row of the neuron reads what it read before biasref was added: the trimmed bench places biasref after the neuron, so the neuron's mismatch draws are those of a deck without biasref (a run of both decks at tt, 27 C, sample 2 printed equal figures), and the seeds of the bench change no figure (below). biasref draws 5.98 to 7.44 uA from its own supply, legs not counted (`ref_supply_ua` of the trimmed bench). Its layout is 42116 um2 (the signoff run's `biasref.area_um2`); no limit is set on it.

## Mismatch samples outside CI

Signoff runs 20 samples at tt. The mismatch study runs 20 more at each of the corners that need the end codes, on the schematic:

| Corner | Codes taken | Worst leg | Residue about 27 C |
|---|---|---|---|
| tt | 13 to 19 | 2.28 percent | 1.22 percent |
| ff_rhigh | 24 to 31 | 2.63 | 1.75 |
| ss_rlow | 2 to 7 | 2.62 | 1.35 |

## Start-up

The start-up branch passes at most 0.200 percent of the current of the core's branch MP2 once the core is up (fs, 85 C), and 0.070 percent at ff, 85 C, against the 1 percent that the issue allows at ff, 85 C (the corners study). After a 1 us supply ramp from 0 V with every node at 0 V, leg 0 is within 1 percent of its value at 60 us from 27 to 47 us on at 27 C and from 20 to 31 us at 85 C, at all seven corners; at -40 C it is within 1 percent from 46 us at ff and 55 us at fs, and at ss, sf and ss_rlow it still rises at 60 us (0.37, 0.75 and 0.89 uA), so it is not up within the 60 us of the study (the start-up study; pending row brief:study:reference_startup). Nothing moves before 10 us at any point. A start-up device four times stronger (0.42/1 um) started it no sooner at -40 C and passed 1.57 percent of the core current at fs, 85 C (a run of the same study during the build), so the slow part lies elsewhere in the chain and is not found. The study reads the leg in a transient with gear integration; with the default trapezoidal method the current through the ideal termination rang by about 2.5 percent at ff_rhigh, 27 C with every node static (review finding K8).

## Resistor coefficient

ngspice 45 applies no temperature coefficient to the res_xhigh_po body (finding R6; tests/cases/res_xhigh_po_temp.sp reads 0.35 x 20 um at -40, 27 and 85 C). The PTAT part is n UT ln 8 over R1 and the CTAT part VGS over R2, so with the model card's coefficient of about -2.47e-3/K both parts would rise by about 17 percent at -40 C and fall by about 14 percent at 85 C relative to 27 C, and the sized mix would miss the row by far in silicon. The mix here is sized with the kit model as ngspice simulates it, as signoff judges it. The second setting of the MIX strap for the model card's coefficient, and the study that states how far it misses (finding H4), are part 2 of the bias reference (brief:study:resistor_coefficient).

## Simulation notes

Under the HSPICE behaviour ngspice finds every point of a DC sweep with the whole operating-point ladder (a direct iteration from the junction guesses, then gmin stepping), the cause of finding T5 (doc/neuron.md, Simulation notes). The neuron's input sweep is now a slow transient ramp, and the bias and centre searches remain DC sweeps of 32 and 16 points. They are steered by nodesets on the bias nodes of both cells (pastrimsizer/templates/seed.ctl): after a first operating point at 27 C, and again at the run's temperature after the searches, the nodes' voltages become the nodesets through `alterparam` and `reset`, and the codes are set again. A nodeset only steers the direct iteration and is released before the last one. The nodesets fail to steer the searches at some runs, which then step at most of their points: at ff_rhigh, -40 C on the extracted netlist the bias search stepped at 13 of its 32 codes and the centre search at 16 of 16 (the CI run of commit eb177f8). At tt, 85 C a shunt of 1e-15 S at every node was the cause (207 gmin steppings with it, 9 without, a run during the reference's build), so the bench has no shunt; the extraction is C only, and every seeded node is touched by a device. Why the other runs fail to steer is not found.

tests/test_benches.py holds every figure of the seeded bench to the unseeded one within 0.05 mV, 0.001 V/uA and 1e-4 uA at ss, -40 C and at tt, 85 C, sample 2 on the schematic. Before the ramp the second point was a listed miss: the seeded and unseeded DC sweeps read 1.84317 and 1.84495 uA of supply current at zero input. Its cause was found in the review of the ramp (finding V1): ngspice accepts a branch current once it moves by less than reltol times its value, and the seeded DC sweep stopped 1.8 nA from the answer that the unseeded sweep, the ramp and the seeded sweep with reltol 1e-5 all read. With the ramp both forms read 1.84495 uA.

In a mismatch sample res_xhigh_po's inner node can make the direct iteration's matrix singular before gmin stepping finds the point (sample 8 at tt, 27 C in the mismatch study). The tool's runs treat that warning as no failure only when a stepping starts on the next line and completes (pastrimsizer/spice.py, tested in tests/test_netlist.py).

## Not built

The shaped legs, the divider, MIX, the neuron fed from the reference and the resistor-coefficient study (part 2 of the bias reference). The legs' compliance (review finding K5): a leg is one long device without cascode action and moves by about 3.8 percent per volt of its node near VDD/2 (the reviewer's rebuild), so the benches terminate it at VDD/2 where the code is found.
