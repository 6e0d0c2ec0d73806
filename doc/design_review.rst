Design review
=============

The plan was reviewed before the first release was built. A change to it gets the same review: a reviewer who had no part in the change gets the requirements and the plan, and breaks it with concrete failing cases. The switch between IN and OUT was reviewed that way, and the fix taken for its findings (the summing node moved to IN) was checked with the runs named in its rows, not by a second reviewer. The regulated programming of the standing current (branches X and Y with amplifiers A and B) came out of two later reviews and two feasibility runs of the plan, whose findings D1 to D5, F1 to F4 and G1 to G5 are answered in their own table below. The start-up aid was reviewed twice in the issue that built it, each time by a reviewer with no part in it, once in a first form and once in the form before the last, and its findings U1 to U15 have a table of their own. The bias reference answers the feasibility findings H1 to H4, and its built form was reviewed the same way (findings K1 to K8). The cost of a bench run (finding T5 of the plan's second review) led to a change of the trimmed bench's input sweep, reviewed before it was built (findings V1 to V5). The tracking centre trim was built on the plan's lines, with the length of its units and the stand-in's current chosen by runs, and was reviewed after it was built by a reviewer with no part in it (findings W1 to W7); the rows R1, C2, D1 and D5 and the rows of its own tables name its runs. The mismatch sizing changed sizes only, not the architecture, and was not given to a reviewer; the rows R2, F4, G3 and G5 name its runs. The bend moved the followers' diodes onto taps of the divider, a change of the architecture, and its plan was reviewed before it was committed (findings B1 to B5). The loop repair (finding P1, in the start-up aid's table) changed sizes and the floorplan, not the architecture, and was not given to a reviewer; nor were the slope repair that followed it and the sixty-four-finger sizing after that, which changed sizes only (row F4 names their runs). Each finding gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose test or run is not built yet says so and names the issue that will build it.

Figures name the run that made them. In the first three tables "the signoff run" means ``signoff run signoff/activation.toml`` on the extracted netlist at commit d83071b, the first release. In the table of the regulated programming it means the same command at commit fb4dbe5 and "the loop command" means ``pastrimsizer loop`` on the schematic at the same commit, except in the rows D1, D2, D4, D5, G2 and G5 and in the review of the start-up aid, where both mean the runs at commit 92eebdb, the runs that doc/neuron.md quotes.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 5 mV trim step spans -40 to +35 mV, while the current-programmed core without followers centres at 0.43 V (sf, -40 C) to 0.89 V (fs, 85 C). At the far end the best code leaves about 490 nA uncorrected and the slope collapses to 0.32 V/uA.
     - Serious
     - The unit is sized for a step of 12 to 15 mV. The built unit is 10.2 nA, and the extracted cell reads -97.7, 2.7 and 88.6 mV at codes 0, 8 and 15 at tt, 27 C, a step of 12.4 mV (the signoff run). Regulated programming (F1) now holds M3 and M4 at the drain voltage that they see at zero input, and the untrimmed centre at 27 C lies within -4.2 to +5.9 mV at code 8 over the corners, and the unit is now 6.2 nA (operating point of the schematic at tt, 27 C, code 8, at commit fb4dbe5), a step of 7.7 mV (codes 0 and 15 read -61.2 and +54.7 mV in the signoff run at commit fb4dbe5). The body trim of commit 107d1d8 has a step of 8.67 to 8.96 mV over the corners at 27 C, and the extracted cell reads -71.7, -0.9 and +60.2 mV at codes 0, 8 and 15 at tt, 27 C (signoff run at commit 107d1d8).
     - The trimmed bench prints the centre at codes 0, 8 and 15 at 27 C (``centre_code0_mv``, ``centre_code8_mv``, ``centre_code15_mv``), and the centre rows run in every signoff run. With the regulated programming the centre reads +7.1 mV at fs, 85 C and -9.9 mV at sf, -40 C (the signoff run at commit fb4dbe5). With the body trim every corner takes code 8, and the schematic reads -66.7, +5.7 and +68.2 mV at codes 0, 8 and 15 at fs, 85 C and -73.8, -3.1 and +57.8 mV at sf, -40 C (doc/trim_range.md, ``studies/trim_range.py`` at commit 107d1d8).
   * - R2
     - 8.8 mV of centre for each mV of threshold offset on M3. A 1 um2 PMOS mirror gives about 135 mV of centre sigma, and 20 samples reach about plus or minus 300 mV.
     - Serious
     - Not fixed in this release. The built core is worse than the case, because M3 and M4 run in weak inversion at 1 uA: the untrimmed centre of the 20 samples at tt, 27 C has a sigma of 130.6 mV, 10 of 20 samples choose code 0 or 15, and 11 of 20 end within the row at 27 C (the signoff run). With the regulated programming the sigma at code 8 is 105.4 mV in 19 samples (studies/pg_headroom.py, with the cell of commit fb4dbe5), because M3 and M5 were kept small for PG's headroom (G3). The mismatch sizing (doc/mismatch_sizing.md, commit f2af475) made M4, M6 and M6B four times as large; M3 and M5 can't grow (G3, F4), and their share of the untrimmed centre is a sigma of 63.7 mV (studies/mismatch_budget.py). The case is not fixed: 8 of signoff's 20 samples take code 0 or 15 with the centre outside the row, and centre_mc is out of reach in this circuit, with its analysis and four recorded attempts in its pending row.
     - The 20-sample run at tt with the chosen codes, ``signoff sim signoff/activation.toml trimmed --samples 20 --corner tt``, reported in doc/mismatch_samples.md for the cell of commit f2af475, which fails the case at 8 samples, and the centre_mc row in every signoff run, which stands in signoff/pending with its figure.
   * - R3
     - The plan searched the codes again at every temperature, which a die can't do, and the benches would have passed rows that a held code misses.
     - Serious
     - The centre code is searched at 27 C and held at the run's temperature. The bias code of biasref follows the same rule: the trimmed bench searches all 32 codes at 27 C before the centre search and holds the code at the run's temperature.
     - tests/test_benches.py: the printed code of the neuron is equal at -40, 27 and 85 C at tt, and an ideal neuron that drifts by 1 mV/K reads -67 mV and +58 mV at -40 and 85 C with the code found at 27 C; biasref's printed bias code is equal at -40, 27 and 85 C at tt and when the search is scanned down, and an ideal biasref that drifts by 0.4 percent/K reads 0.732 and 1.232 uA at -40 and 85 C with the code found at 27 C. The held-code drift of the built core is in doc/neuron.md, and the residue of biasref in doc/biasref.md.
   * - R4
     - A straight 1.25 V/uA line is 57 mV above VDD times logistic at plus or minus 300 nA, and with no bend the worst deviation at ss reaches -62 to -69 mV.
     - Serious
     - Followers M1 and M2 were first built with gate bias from diodes matched to them (M1D, M2D) and fed from copies of the bias, in stacks referred to the rails, whose knee moved with the threshold of the bottom diode: 174.6 mV at fs, -40 C (signoff run at commit f2af475). The neuron bend issue moved each matched diode's source onto a tap of the divider, Q1 at VDD/4 and Q3 at 3VDD/4, with long followers in moderate inversion (doc/bend_plan.md, reviewed in findings B1 onwards below). The extracted cell reads at most 23.5 mV (fs, -40 C), and between -22.9 and +18.7 mV at plus and minus 250 and 300 nA over the 15 points (the bend's signoff run, commit c3a71c8; doc/bend.md). The core meets the row, so ``neuron_mod`` was not built as the fallback and stays a study in signoff/pending.
     - The worst_deviation rows in every signoff run. ``studies/bend.py --extracted`` at all 15 points, with the error against the input plotted at ss, 85 C, ff, 85 C and tt, 27 C in doc/bend.md. The tool's predicted worst deviation against ngspice is not covered yet (``size neuron`` stands in signoff/pending as brief:command:size).
   * - R5
     - With the current fixed, trimmed slopes at L 0.35 um run from 1.106 to 1.472 V/uA, a ratio of 1.33 against the window's 1.22. A scan of mirror lengths gave no better than 1.48.
     - Serious
     - The slope loop was withdrawn after finding D2. The standing current is programmed at the centre's own drain voltage (F1) from a shaped IBIAS, and the extracted cell reads 1.229 to 1.280 V/uA at all 21 corner and temperature items (the signoff run at commit fb4dbe5).
     - The slope row in every signoff run, and the slope_mc row, which holds in the bend's signoff run. ``sweep neuron`` is not built yet (brief:command:sweep).
   * - R6
     - ngspice 45 applies no temperature coefficient to the res_xhigh_po body, so a PTAT/R core simulates a narrower spread than the model card gives.
     - Serious for silicon, invisible to signoff
     - The limitation is recorded here and in doc/biasref.md (Resistor coefficient). biasref's one mix is sized with the kit model as ngspice simulates it. The study bench that scales the resistor length by the model card's coefficient, and the MIX strap, are part 2 of the bias reference.
     - tests/test_benches.py runs tests/cases/res_xhigh_po_temp.sp, which reads a 0.35 x 20 um res_xhigh_po at -40, 27 and 85 C, and fails if the values differ by more than 0.1 percent. The study at every corner is not covered yet (part 2 of the bias reference, brief:study:resistor_coefficient).
   * - R7
     - With a base of 21 units the reference trim step at the high end is 4.8 percent, and a numpy Monte Carlo of eight legs fails 84 percent of samples.
     - Costs budget
     - The compensated core and the cascoded trim give a range of 1.646 on a base of 48 units over a diode of 38 (steps of 2.08 to 1.27 percent), and the legs are 4/32 um of NMOS, 128 um2, with a sigma of 0.39 percent about their die's mean (doc/biasref.md, Trim budget).
     - The reference_current_mc row in every signoff run (0.98677 to 1.02638 uA over 480 values, worst 2.64 percent at tt, -40 C, sample 5 in the signoff run at commit bc7d439), and the trim budget of doc/biasref.md with the mismatch study at tt, ff_rhigh and ss_rlow.
   * - R8
     - The feasibility note blamed follower leakage for the slope collapse at ff and fs hot.
     - Minor
     - The plan no longer names it. In the built cell M1 and M2 carry 2 fA and 20 fA at zero input at tt, 27 C (operating point of the schematic at commit d83071b), against 1 uA in the centre branch.
     - R1's run.

Review of the input switch
--------------------------

The plan gives the neuron the ports IN and OUT and sums the input current at the output node. A SPICE subcircuit can't join two ports without an element, and LVS would see two ports on one net, so the cell was first drawn with the input joined to the summing node through an always-on transmission gate (MXN, MXP, 2/0.35 um). A reviewer who had no part in it broke that arrangement with the cases below, using ngspice runs at tt, ss, ff, sf and fs at -40, 27 and 85 C with an ideal 1 uA bias and code 8. The fix taken moves the summing node to IN and taps OUT through the same switch, which then carries no DC current.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At a 0.5 V supply the switch's gates sit at the rails, and with OUT on the ideal curve IN leaves the rails at plus and minus 1 uA in all 15 corner and temperature cases (ss -40 C: -86.9 mV and 591.9 mV).
     - Serious for the 0.5 V option
     - The summing node is now IN, so the input current no longer crosses the switch. OUT draws no DC current, and at 1.0 V it lies within 1 uV of IN over the whole sweep (schematic runs of the trimmed bench at ss and sf -40 C, tt 27 C and fs 85 C at commit 2b7592c).
     - The trimmed bench prints ``in_min_v`` and ``in_max_v``. The 0.5 V option is a next-release configuration (brief:next:half_supply).
   * - S2
     - At 1.0 V the switch is weak at the centre at the cold slow corners (ss -40 C: 1.78 Mohm, 113.6 mV of drop in the cell as first built).
     - Costs margin
     - As S1. The switch now sees only the charging current of the load on OUT, so its resistance adds a time constant (at most 1.78 Mohm times 50 fF, 89 ns) to the step and no DC error.
     - The step bench at every corner and temperature in every signoff run.
   * - S3
     - The switch is not needed for LVS, because the kit's metal-1 resistor (sky130_fd_pr__res_generic_m1) keeps two nets apart with 0.13 ohm.
     - Proposal
     - Not taken. The brief allows only nfet_01v8_lvt and pfet_01v8_lvt in the neuron, and with the summing node on IN the switch carries no DC current.
     - No test needed.
   * - S4
     - IN swings from rail to rail with the output, so no real current source can drive it to the ends of the sigmoid: a plain 1 uA mirror delivers only 496 to 812 nA when sourcing into the cell at +1 uA.
     - Serious, a case of the plan
     - Not fixed in this release. An input stage that holds IN at a fixed voltage would be an architecture change, and until then the datasheet must state the input compliance. The case stands in signoff/pending (brief:next:input_compliance).
     - The trimmed bench prints the range of IN over the sweep.
   * - S5
     - No bench observed IN, so the switch had no visible effect on any row.
     - Costs margin
     - The trimmed bench prints ``in_min_v`` and ``in_max_v``.
     - The trimmed bench in every signoff run.
   * - S6
     - The schematic carries no junction areas, so nothing clamps the summing node at the rails until the netlist is extracted, and the tool's runs on the schematic see no junctions.
     - Minor
     - Signoff judges the extracted netlist, which has them. Since commit 92eebdb the schematic carries the areas that the extraction gives a finger with diffusions of its own (w x 0.29 um and 2 (w + 0.29) um), because without them the loop command read a phase margin of 51.49 degrees for A at ss, -40 C where the areas give 42.55 degrees with the compensation of that time (a render with the areas added, during the start-up issue).
     - Every signoff run, and the loop command on the schematic.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The PTAT and CTAT parts of the reference are both a voltage over res_xhigh_po, so the output is V(T)/R(T). Signoff simulates R as flat, so V(T) must be flat within 3 percent, and then the model card's coefficient (-2.47e-3/K) moves the current to about 1.17 uA at 85 C and 0.86 uA at -40 C. No sizing holds both.
     - Serious, holds for the plan
     - Not built yet. The rule for the reference is that one static PTAT and CTAT mix setting, common to all dies and able to subtract PTAT, holds every reference row with the kit model, and another holds them with the coefficient applied, and the second is the one shipped. The case stands in signoff/pending (brief:study:resistor_coefficient).
     - Not covered yet (bias reference issue).
   * - C2
     - The code is held from 27 C, and a 12 to 15 mV step leaves up to 6 to 7.5 mV of error, so the drift may use only 2.5 to 4 mV of the 10 mV row. A mismatch offset trimmed out at 27 C drifts with the gm of the centre devices, and the plan budgets that drift against the 100 mV range instead.
     - Serious, holds for the plan
     - The centre budget in doc/neuron.md counts half a step, the held-code drift of the nominal cell and the held-code drift of a 3 sigma offset against the 10 mV row. The built core shows the effect: a sample with a 68.6 mV untrimmed offset, trimmed at 27 C, drifts 16.4 mV more than the nominal cell at -40 C and 14.6 mV less at 85 C (sample 2 at tt in the signoff run). With the regulated programming the nominal cell drifts by -10.0 mV (ss) from 27 to -40 C with the code held (the signoff run at commit fb4dbe5). The tracking trim is built: units beside M3 whose wells a bit moves from VDD to FBB, a finger of 1.0/4 um and one of 0.42/4 um a unit. The nominal cell now drifts by -4.03 to +6.58 mV from 27 C and holds the centre row at every item (signoff run at commit 107d1d8). A threshold offset of M4 or of M3 of 20 to 40 mV, trimmed out at 27 C, drifts by at most 7.9 percent of itself, against up to 12.5 percent with the old trim (doc/trim_tracking.md, studies/trim_tracking.py at commit 107d1d8). In 20 samples the largest trimmed-out offset inside the range (sample 6, +58.3 mV at code 8) drifts +8.1 mV beyond the nominal cell at -40 C and sample 2 (-30.7 mV) -11.7 mV, through offsets that the trim does not follow (doc/neuron.md, Centre), so the budget does not close for every sample.
     - The centre rows in every signoff run, and centre_mc, which stands in signoff/pending. studies/trim_tracking.py compares the drift of a trimmed-out offset with the tracking trim and with the trim of commit 70c1a40.
   * - C3
     - If PG starts low while NG is still at VSS, the Y branch and M3 run at full PMOS drive with OUT high and the supply far above 2 uA, and both amplifier tails, mirrored from NG, are off.
     - Serious
     - The start-up aid of finding G2. In the signoff run at commit fb4dbe5 sample 13 at tt, 85 C sat in this state (centre +499.97 mV, NG 18.9 mV above VSS), and the same extracted netlist with the first form of the aid appended and the same sample reads -48.3 mV at code 15 with NG 0.342 V above VSS (a run during the start-up issue). In the signoff run at commit 92eebdb no sample has NG within 50 mV of VSS. Started from PG and NG at VSS with VDD already up, the extracted cell reads the same offset 100 and 200 us later within 0.02 mV at all 15 points, the offset of its operating point (studies/startup_states.py at commit 92eebdb).
     - The start-up bench and the mismatch rows in every signoff run, and studies/startup_states.py.
   * - C4
     - The reference's trim range, sized from the nominal spread, leaves a die at the end of the spread with an unlucky core and no code.
     - Serious, holds for the plan
     - The base and the step are sized so that the nominal dies at ss_rlow and ff_rhigh take codes 4 and 27, 7.6 and 5.2 percent inside the range's ends, and the core's and the CTAT mirror's devices were enlarged after review finding K1. In 20 mismatch samples at ff_rhigh the codes run 24 to 31, and at ss_rlow 2 to 7 (studies/biasref_corners.py at commit bc7d439).
     - The reference_current_mc row in every signoff run, and studies/biasref_corners.py with ``--samples 20 --corner ff_rhigh`` and ``ss_rlow``, run by hand outside CI.

Findings built in the regulated programming
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A 5 to 9 mV step needs 34 to 60 unit fingers of M3, and 34 fingers of 0.42/0.35 um with the gate at VDD source 2.65 uA at fs, 27 C and 9.94 uA at fs, 85 C.
     - Serious
     - The trim is not drawn in M3. Its units are 15 units, each a pfet finger of 1.0/4 um (MT0 to MT3) and one of 0.42/4 um (ML0 to ML3), in wells of their own, with a copy of 15 units on branch Y. At VSG = 0 and VDD/2 on their drains the 15 main units pass 1.78 nA at fs, 27 C, 26.4 nA at fs, 85 C, 0.38 nA at ff, 27 C and 8.2 nA at ff, 85 C with their wells at VDD, and 4.4, 52.2, 1.03 and 17.4 nA with their wells at FBB, against 0.878 uA of standing current at 85 C. M3 itself passes 147 nA at fs, 85 C at VSG = 0 and is never turned off. At the operating point the units carry 14.9 to 28.3 percent of IBIAS from code 0 to code 15 at fs and ff, 27 and 85 C (doc/trim_leakage.md, studies/trim_leak.py at commit 1b73d47).
     - studies/trim_leak.py and doc/trim_leakage.md, and the centre rows at fs and ff, 85 C in every signoff run.
   * - D2
     - The offset current gm x dVt adds to the 100 nA step of a slope loop built on two replicas, about 11.5 percent of slope per mV, and in 20 samples the loop-set slope ran from 0.40 to 2.60 V/uA.
     - Serious
     - The slope loop is not built. The standing current is programmed at the centre's own drain voltage (F1) from an IBIAS of 65 percent PTAT, chosen from the scan of studies/shape.py (doc/neuron.md, Shape of IBIAS). The extracted cell reads 1.229 to 1.280 V/uA at all 21 items (signoff run at commit 92eebdb).
     - The slope and slope_mc rows in every signoff run (slope_mc holds in the bend's signoff run), and studies/shape.py.
   * - D3
     - A PMOS diode ladder of eight 1/4 um diodes carries 0.14 pA at sf, -40 C, and 11 us after a 1 us supply ramp its 4/8 tap reads 0.301 V.
     - Serious
     - No ladder is drawn. MID is an input port of the neuron, which biasref will feed from a res_xhigh_po divider. Until then every bench feeds MID from a stand-in divider of two 500 kohm resistors from a source of its own (brief:standin:mid).
     - The start-up bench in every signoff run, with MID from the stand-in divider ramped with VDD (rows startup_centre and startup_supply). The divider of the reference is part of the bias reference issue.
   * - D4
     - The reference's current spans 0.831 to 1.229 of nominal at 27 C over the passive corners, and 31 steps of 1.1 percent cover 34 percent.
     - Serious
     - The range of 1.646 spans the nominal codes 4 (ss_rlow) to 27 (ff_rhigh) with room on both sides (C4). The extracted cell reads 0.99244 to 1.01443 uA over 21 items, worst 1.44 percent at fs, 85 C over the 21 items of the reference_current row (the signoff run at commit bc7d439).
     - The reference_current row at ss_rlow and ff_rhigh in every signoff run.
   * - D5
     - A patch that widens the unit shared by the replicas is hidden by the loop, and an MSB weight inverted to -16 to -1 units still lands within one step of the centre.
     - Serious for the slope fault
     - tests/faults/m3_m5_wide.patch widens M3 and M5 fourfold, from 4 to 16 um a finger, and tests/test_faults.py checks that it leaves M6, M6B, M4 and every other device as they are. Signoff catches it: 1.12032 V/uA at ff and ff_rhigh, 85 C, 2 of 21 items outside the slope row, against 1.248 V/uA without the patch (signoff run at commit 92eebdb). In the signoff run at commit 107d1d8 it reads 1.0730 V/uA at ff, 85 C, all 21 items outside. The MSB fault, tests/faults/msb_inverted.patch, puts the units of C3 and their well on branch Y. The nominal cell takes code 8, where it can't see the fault, and the offset row of the project's own catches it (T4).
     - The slope_m3_m5_wide and msb_inverted faults in every signoff run, and tests/test_faults.py.
   * - F1
     - With M5 and M6 as diodes, the mirror gain I(M3)/IBIAS ran from 1.0 to 6.7 and the slope from 0.35 to 2.02 V/uA over corners and temperatures.
     - Serious
     - Branch X holds IBIAS's node at MID with amplifier A on NG, branch Y holds M5's drain at MID against M6B with amplifier B on PG, and M3 and M4 share NG and PG. The extracted cell reads 1.229 to 1.280 V/uA at all 21 items, X lies 1.19 to 2.00 mV and Y -5.06 to +4.90 mV from MID (``x_offset_mv`` and ``y_offset_mv`` of the trimmed bench), and the supply current is 1.339 to 1.814 uA (the signoff run).
     - The slope row in every signoff run, and the fault of tests/faults/m3_m5_wide.patch, which signoff catches (1.1205 V/uA at ff, 85 C with the patch against 1.248 V/uA without, the signoff run).
   * - F2
     - Holds with ideal amplifiers: slope 1.209 to 1.292 V/uA at 15 points with a shaped IBIAS, the centre within 0.011 mV of MID.
     - Holds
     - With real amplifiers and the stand-in at 65 percent PTAT the slope is 1.229 to 1.280 V/uA (the signoff run). The centre holds within -14.24 to +7.13 mV with the code found at 27 C and held, 3 of 21 items outside the row, all at -40 C (the signoff run). The untrimmed centre's sigma at 27 C is 105.4 mV in the 19 of 20 samples whose loops are not latched, against the 21.5 to 31.2 mV of the case, because M4 and M6 (7 um2) and M3 and M5 (11.2 um2) are smaller than the case's devices and run in weak inversion (studies/pg_headroom.py after commit fb4dbe5, with the cell of that commit). Seed 1 sits in the latched state of case C3.
     - The slope and centre rows in every signoff run. The centre row stood in signoff/pending until the body trim, and holds in every signoff run since (the trim's signoff run onwards).
   * - F3
     - At fs, 85 C amplifier B needs PG at 1.05 to 1.10 V with W/L of 160 to 400, and with PG held at the rail the centre runs to 0.81 to 0.98 V.
     - Serious
     - M3 and M5 are four fingers of 4/0.7 um (W/L 22.9) at 0.7 uA of stand-in IBIAS at 27 C. PG's least margin to VDD is 0.0999 V at fs, 85 C and NG's least margin to VSS 0.3055 V at sf, 85 C. At fs, 85 C the centre reads +7.13 mV and the slope 1.279 V/uA, at ff, 85 C +2.39 mV and 1.248 V/uA (the signoff run and the loop command).
     - The loop command fails when PG's or NG's margin falls below 50 mV at any point, and a test runs it on the cell (tests/test_loop.py). The trimmed bench prints ``pg_margin_v`` and ``ng_margin_v`` at every corner and temperature, and the centre and slope rows at fs and ff, 85 C run in every signoff run.
   * - F4
     - With 20 um2 NMOS and 40 um2 PMOS programming devices the slope sigma was 6.0 percent and 6 of 60 values fell outside the window.
     - Serious
     - Not met in every draw. M5 is held small by PG's headroom (G3). Four attempts with the old trim are recorded in doc/neuron.md (Slope under mismatch). The mismatch sizing (doc/mismatch_sizing.md, commit f2af475) found each device's share with studies/mismatch_budget.py: before it, at -40 C, M6 held 6.07 percent of slope, M6B 3.12, M3 2.96, M4 2.95 and M5 2.40, 8.44 percent in all, which 20 drawn samples read as 8.45 percent. It tried eight sizings in 20 samples (studies/mismatch_sizing.py) and took M4, M6 and M6B at four times the area with the devices mirrored from NG widened; eight times settles beyond 2 us on the schematic, and wider M3 and M5 lower PG's margin and the slope. That cell read a slope sigma of 4.84 percent at -40 C and 1 of 60 values outside (sample 9, 1.109 V/uA) (the signoff run at commit f2af475, where the trim's signoff run had 7 of 60). The slope repair doubled M4, M6 and M6B again, kept MAT and took MBT to six fingers for the loops and the start-up: 40 samples on the schematic read a slope sigma of 4.43 percent at -40 C, against 5.44 percent before (studies/slope_spread.py). Its signoff run reads 1.149 to 1.400 V/uA, 1 of 60 values outside, in sample 10, whose centre the trim can't reach (-105.8 mV at code 15 at 27 C); the 16 samples whose centre it reaches read 1.149 to 1.340 V/uA. The sixty-four-finger sizing doubled them once more, with CNG doubled for the loops and MBT at sixteen fingers for the start-up: 3.49 percent at -40 C on the schematic, and 1.160 to 1.370 V/uA with no value outside in its signoff run (commit 4d38ec1, doc/attempts/slope_2_nmos_x4.md). The budget does not close at 2 sigma (doc/neuron.md, Slope under mismatch).
     - The slope_mc row in every signoff run, which stood in signoff/pending with its figure and the out_of_reach records of four attempts (doc/attempts) until the bend's signoff run, whose samples hold it (1.160 to 1.345 V/uA), and which the locked pending list no longer admits, studies/slope_spread.py, and doc/mismatch_sizing.md, the slope sigma of each sizing tried, from ``studies/mismatch_sizing.py``, whose counting and spread are held by tests/test_studies.py.
   * - G1
     - With 20 nA tails the phase margins were 23.5 to 57.7 degrees (A) and 13.8 to 39.1 degrees (B), and with 50 nA tails both loops oscillated at fs, -40 C.
     - Serious
     - Each gate carries a lead network, an NMOS capacitor to VSS in series with an NMOS resistor in triode (CNG, forty nfet fingers of 6/12 um, with RZA, 0.42/6 um, on NG; CPG, eight nfet fingers of 5/8 um, with RZB, 0.42/12 um, on PG, since finding P1). CNG was a PMOS to VDD until the start-up issue, whose capacitance fell to 140 fF a finger at ss, -40 C against 491 fF at fs, 85 C, because NG (0.31 to 0.50 V) does not invert it when cold; the NMOS holds 375 to 438 fF (studies/compensation_cap.py). The tails of both amplifiers (MAT, MBT, 0.42/2 um) are mirrored from NG, so their gm scales with IBIAS and is bounded by it. The least margins are 60.84 degrees for A (fs, -40 C) and 59.63 degrees for B (sf, -40 C), with unity gain at 0.44 to 0.85 MHz (A) and 0.11 to 0.23 MHz (B), on the schematic with junction areas (the loop command at commit 92eebdb). The step bench on the extracted cell settles in at most 0.64 us (fs, 85 C, signoff run at commit 92eebdb). On the extracted cell the loops are less damped than the command shows (finding U4).
     - The loop command fails below 45 degrees in either loop at any point, and tests/test_loop.py runs it on the cell and holds its reading of two ideal two-pole loops to margins worked by hand (52.10 and 30.70 degrees). The step bench and the start-up bench in every signoff run, and studies/loop_kick.py on the extracted netlist.
   * - G2
     - With 20 nA tails and 2 pF, OUT is still at VDD 30 us after a 1 us ramp at all 15 points, with PG at 0.27 to 0.42 V and NG at 0.05 to 0.14 V.
     - Serious
     - A slew boost (MSY, MSX, MSN, MATS, MBTS) and a follower MF from VDD to NG (doc/neuron.md, Start-up aid). Without them the cell never leaves the state of case C3 after the ramp (OUT at VDD 80 us after it at all 15 points, studies/startup_aid.py at commit 92eebdb). With them OUT is within 1 mV of its final value by 27.7 us at every item on the extracted cell, and at the check time of 80 us the start-up bench reads the trimmed bench's centre within 0.05 mV and its supply current within 2 nA (the signoff run). The aid passes under 0.25 nA at every point once the loops are there (studies/startup_aid.py).
     - The start-up bench in every signoff run, rows startup_centre and startup_supply. startup_centre missed at -40 C where the centre row missed, until the body trim; both hold in every signoff run since.
   * - G3
     - A real amplifier can't put PG above VDD, and a PMOS of 0.7/16.4 um that keeps PG at 0.882 V gave a centre sigma of 49.4 mV.
     - Serious
     - The PMOS length is 0.7 um and the width was chosen from the trade of PG's margin at fs, 85 C against the untrimmed centre's spread in 20 samples (studies/pg_headroom.py, table in doc/neuron.md). The mismatch sizing tried M3 and M5 twice as wide: PG's margin fell from 0.092 to 0.057 V at fs, 85 C, where the centre read +22.01 mV, and the slope fell to 1.134 to 1.175 V/uA (doc/attempts/mismatch_2_pmos_wider.md). M3 and M5 keep four fingers of 4/0.7 um, whose share of the untrimmed centre is a sigma of 63.7 mV, and centre_mc is out of reach in this circuit (doc/mismatch_sizing.md).
     - The loop command's floor on PG's margin, ``pg_margin_v`` of the trimmed bench at every point, ``studies/mismatch_sizing.py`` (PG's margin of each sizing), and the centre_mc row, which stands in signoff/pending with its figure and the out_of_reach records of four attempts.
   * - G4
     - A single-stage amplifier B with PG at 0.941 V (tt, 85 C) leaves 32.7 dB of loop gain and 14.5 mV of error at OUT.
     - Serious
     - The output NMOS of B (MB8) is cascoded by MB9 from MID and its PMOS mirror is long (1/4 um), so its gain holds with PG near the rail. B's least DC loop gain is 44.29 dB at fs, 85 C with PG 0.0999 V below VDD, and 65.39 dB at tt, 85 C (the loop command). The centre reads +5.35 mV at tt, 85 C and +7.13 mV at fs, 85 C (the signoff run).
     - The loop command fails below 40 dB of B's DC loop gain at any point, and the centre rows at tt and fs, 85 C run in every signoff run.
   * - G5
     - A programming branch 1/k as wide as the main branch carries 1/k of its current, and the budget of a 3.5 percent residue, 2 x 4.3 percent and 3 percent sums to 15.1 percent. A deck run without ``set ngbehavior=hsa`` read a slope sigma of 4.22 percent where the same deck with it read 5.52 percent.
     - Serious, blocks slope_mc
     - The budget is not closed (F4). It is recomputed for 20 samples in doc/neuron.md (Slope under mismatch): a corner residue of 2.9 percent, 2 x 4.84 percent for the spread and the reference's 3 percent make 15.6 percent, and the share of M3 and M5 alone leaves 13.5 percent (the signoff run at commit f2af475 and studies/mismatch_budget.py). The NMOS pair took the area first, four times, which the settling row bounds; slope_mc stood in signoff/pending with 1 of 60 values outside, as out of reach in this circuit, with four recorded attempts; the bend's signoff run, whose layout draws other samples, holds it with no value outside, and the budget still does not close. Signoff's runs set ``ngbehavior=hsa`` through ``init`` under ``[spice]`` in signoff/activation.toml, and the tool's run folders through their .spiceinit. The trimmed bench on the schematic at tt, 27 C, sample 2, reads the same centre, slope and worst deviation through ``signoff sim`` and through the tool (127.519 mV, 1.10952 V/uA, 137.338 mV), and -3.399 mV, 1.44767 V/uA and 70.0017 mV through the tool without the behaviour (runs of tests/test_signoff_match.py's cases at commit 92eebdb).
     - The slope_mc row in every signoff run, doc/mismatch_sizing.md (the budget against 20 drawn samples), and tests/test_signoff_match.py, which fails when the two readings part or when the reading without the behaviour no longer differs.


Review of the start-up aid
--------------------------

The first form of the aid had two senses gated by MID, from IBIAS and from Y, with the senses of 0.42/1 um; the second had one sense of 0.42/1 um from Y gated by PG. A reviewer with no part in it broke each form with ngspice runs at the worst corners, under mismatch (seeds 1 to 20 and 1 to 100) and with delayed or disturbed supplies; the first reviewer worked on the schematic, the second on the schematic and the extracted netlist. The cell now has senses of 2/0.5 um from Y and from IBIAS gated by PG, the follower MF and the NMOS compensation of finding G1. Figures of the reviews are from their runs on the form they reviewed; the fix names the run at commit 92eebdb that answers it, where one was made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - IBIAS arriving after the supply: with no IBIAS, NG falls and both tails stop, the boost drives PG towards VDD, and when IBIAS arrives neither sense can conduct. With IBIAS 10 us late, 11 of 13 points were more than 10 mV off 100 us after the ramp (second review); with the first form, tt, -40 C took 96.2 us to settle with IBIAS 30 us late, against 24.8 us without the aid (first review).
     - Serious
     - In part. The sense MSX from IBIAS and the follower MF, which lifts NG while IBIAS's node stands high, were added. With IBIAS 3 us late the cell settles 8 to 52 us after IBIAS arrives, with it 10 us late 8 to 68 us after it except ss, -40 C, still moving 80 us after it, and with it 50 us late ss and tt, -40 C read -453 and -175 mV 80 us after it (studies/startup_late.py at commit 92eebdb). The start-up bench ramps IBIAS with VDD and does not see this.
     - studies/startup_late.py. Not met, and it stands in signoff/pending (brief:study:late_ibias).
   * - U2
     - PG at VDD with NG at VSS: neither sense conducts and both tails are off. Started from there, 13 of 15 points were still stuck 200 us later, 205 to 465 mV off, and mismatch sample 1 at fs, 85 C fell into a state of this kind by itself (second review).
     - Serious
     - In part. MF lifts NG while IBIAS's node is high, so the state is no longer held, but amplifier B lowers PG at its own tail current. From this state the extracted cell is within 10 mV of its operating point 200 us later at 14 of 15 points, and ss, -40 C still reads -458 mV (studies/startup_states.py at commit 92eebdb).
     - studies/startup_states.py. Not met at ss, -40 C, and it stands in signoff/pending with U1 (brief:study:late_ibias).
   * - U3
     - The state of case C3 took 230 to 250 us to clear at ss, -40 C with one 0.42/1 um sense, and the first form's senses peaked at 0.08 nA at ss, -40 C, so the aid did nothing when cold.
     - Serious
     - The senses are 2/0.5 um and gated by PG, which sits near VSS in that state, so they see up to 0.9 V of gate drive. From PG and NG at VSS the extracted cell reads the same offset 100 and 200 us later within 0.02 mV at all 15 points (studies/startup_states.py), and after the ramp it is within 1 mV by 27.7 us at ss, -40 C (the signoff run).
     - The start-up bench in every signoff run, and studies/startup_states.py.
   * - U4
     - Loop A of the extracted cell rang at about 400 kHz with a damping ratio near 0.03 at -40 C, and in 32 of 100 mismatch samples at -40 C OUT was still oscillating 200 us after the ramp, by up to 91.7 mV peak to peak (ss, seed 19). The schematic settled in all 100 within 25.9 us.
     - Serious
     - CNG is an NMOS to VSS, whose capacitance holds over corners (finding G1). In 60 samples at ss, tt and sf, -40 C (seeds 1 to 20) on the extracted cell, 3 rang by more than 1 mV peak to peak between 60 and 80 us after the ramp, at most 2.6 mV (ss, seed 6), and that one decayed to 0.017 mV peak to peak after 150 us (runs during the start-up issue, on the cell before MF was added). The compensation and the amplifiers' rows of finding P1 damp loop A on the extracted cell: a step of 2 percent in IBIAS settles within 0.2 mV in 2.45 to 4.57 us (studies/loop_kick.py at commit 06a7d67).
     - studies/loop_kick.py and the rows loop_margin and loop_stability (P1). A row that holds the damping stands in signoff/pending (brief:study:loop_damping).
   * - U5
     - Mismatch sample 1 at fs, 85 C needed source stepping for its DC solution, and the tool's run voided it because ngspice logs "True gmin stepping failed" before the source stepping that succeeds.
     - Costs margin
     - The tool's runs no longer count a failed gmin stepping that a later method completes (``failed_lines`` in pastrimsizer/spice.py). The sample's own settling was not run again on the cell.
     - tests/test_netlist.py, with a log in which the source stepping completes, one in which it fails and one that ends without either.
   * - U6
     - The check time of 40 us was too early: the slowest nominal case on the extracted cell came within 1 mV at 45.8 us, 75.9 us with MID lagging through a 10 us time constant, and up to 123.8 us in mismatch samples that did not oscillate.
     - Costs margin
     - The check time is 80 us. On the cell the slowest item settles by 27.7 us (the signoff run). MID lagging was not run again on the cell.
     - The start-up bench in every signoff run, which prints ``startup_settle_us``.
   * - U7
     - SN kept 0.16 to 0.30 V for hundreds of microseconds after start-up, so the boost never quite reached zero.
     - Minor
     - At the operating point the 16 boost fingers carry at most 162 pA, against about 20 nA in the tails (studies/startup_aid.py at commit 92eebdb).
     - studies/startup_aid.py.
   * - U8
     - The supply current peaks at 150 to 511 uA during the ramp, and at 700 uA from PG low and NG high.
     - Minor
     - None. No row bounds the current during the ramp.
     - Not covered.
   * - U9
     - The first form's senses, gated by MID, turned on with amplifier A's offset: up to 2.74 nA in a sense at fs, 85 C, 44 to 48 nA more supply and the centre moved by up to 2.6 mV (seed 17).
     - Costs margin
     - The senses are gated by PG, which lies no more than 0.14 V below MID at the operating point (sf, -40 C). The trimmed bench at tt, -40 and 85 C, seeds 1 to 20, reads the same slope within 0.0003 V/uA, centre within 0.01 mV and supply within 0.9 nA with the aid as drawn and with its senses and MF tied off (schematic runs during the start-up issue).
     - studies/startup_aid.py for the nominal points. The mismatch comparison's runner is not committed.
   * - U10
     - After a 2 us dip of VDD to 0.8 V the first form recovered in 14.4 us at ss, 27 C against 3.4 us without it.
     - Minor
     - None taken. Every dip recovered within 17.6 us (first review) and within 49.7 us on the second form (second review). The dips were not run again on the cell.
     - Not covered yet.
   * - U11
     - The start-up bench read i(vdd) at one time point, which the trapezoidal rule left alternating between 1.815 and 1.752 uA at ff, 85 C.
     - Minor
     - The bench averages i(vdd) over the last 2 us before the check time.
     - tests/test_benches.py, whose ideal neuron switches its supply current within that window and is read against the average worked by hand.
   * - U12
     - Mismatch sample 5 drew 2.05 to 2.19 uA at 85 C on the second reviewer's netlist, and fs, 85 C, seed 15 2.072 uA on the first's.
     - Costs margin
     - None. The supply row has no mismatch row in the specification, and the first review read the same draw with and without the aid.
     - Not covered.
   * - U13
     - After a step of the input from +1 uA to 0, OUT took 1.45 to 6.33 us to come within 10 mV, while the full-scale step of the settling row settles within 10 mV in 0.71 us.
     - Costs margin
     - None yet. The settling row's step is full scale, and the slow return to the centre follows the loops' damping (U4).
     - Not covered yet (brief:study:loop_damping).
   * - U14
     - At ss, 27 C codes 8 and 9 read -4.22 and +4.16 mV, so the code chosen can flip on the solver's noise.
     - Minor
     - None. The choice takes the least deviation and the lower code only on an exact tie, and either code holds the centre row at 27 C.
     - Not covered.
   * - U15
     - Without the aid the nominal centre already missed at ss and fs, -40 C (-14.24 and -12.55 mV), and many mismatch samples need a code beyond 0 or 15.
     - Serious, not the aid's
     - None here. The held-code drift and the trim's range are the tracking centre trim issue.
     - The centre, startup_centre and centre_mc rows, which stand in signoff/pending.
   * - P1
     - Extracted loop A: 16 to 19 degrees at -40 C, none in samples 25, 35.
     - Serious
     - Short mirror wiring, forty CNG fingers, RZA 6 um, RZB 12 um, wider MATS: 48.4 degrees with 500 fF on IBIAS.
     - Rows loop_margin, loop_stability.

Feasibility run of the reference
--------------------------------

The plan's reference was run at schematic level before it was built (findings H1 to H4 of the plan's review). biasref answers them as below; "the signoff run" is the run at commit bc7d439, and the studies are those named in doc/biasref.md, run on the schematic of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - One PTAT and CTAT mix leaves +3.03 percent of residue about 27 C at ff_rhigh, -40 C and fs_rhigh, 85 C with a follower-held CTAT branch.
     - Serious
     - The CTAT part is VGS of the core's diode over R2, held by amplifier A. One mix (R2 of 4 x 15.9 um) leaves at most 1.02 percent at the seven corners without mismatch, and the premise study found one weight that leaves 0.87 percent with an ideal trim.
     - The reference_current row in every signoff run, and studies/biasref_corners.py and studies/biasref_premise.py.
   * - H2
     - The stacked follower of the CTAT branch sits in triode (5 to 27 mV) at ss and sf, -40 C.
     - Serious
     - Amplifier A's pair runs far below MN1's current density, so its tail keeps 97 to 152 mV at every point of the premise study, with no follower stacked under a PMOS diode.
     - studies/biasref_premise.py prints the tail's voltage at all 21 points; the reference rows in every signoff run.
   * - H3
     - Half a step, the residue and 3 sigma of 8/20 um legs sum to 6.4 percent against 3.
     - Serious
     - Legs of 4/32 um (128 um2) with a sigma of 0.39 percent, a residue of at most 1.02 percent, and a half step of 1.04 to 0.63 percent; the terms do not meet in one die, and the worst leg is 2.64 percent off in the 20 samples of the signoff run (doc/biasref.md, Trim budget).
     - The reference_current_mc row in every signoff run, and studies/biasref_legs.py for the legs' sigma.
   * - H4
     - With the model card's coefficient of res_xhigh_po no mix holds 3 percent.
     - Serious for silicon, invisible to signoff
     - None in part 1. The MIX strap and the study with the coefficient are part 2 of the bias reference (brief:study:resistor_coefficient).
     - Not covered yet (part 2 of the bias reference).

Review of the bias reference
----------------------------

The built reference departed from the plan's text in its CTAT branch (an amplifier), its trim (cascoded units), its start-up (a gate from a copy of the core current through R3) and its legs (NMOS, sinking). The change was reviewed after its first form had been drawn on the schematic, not before: its description, with the requirements and the plan, was given to a reviewer with no part in it, who rebuilt the cell from the description and broke it with ngspice runs at the lock's corners and in 20 samples at tt, ss_rlow and ff_rhigh. The fixes were checked with the runs named in their rows, not by a second reviewer. The figures of the failing cases are the reviewer's, on the rebuild of the first drawn form (bases of 44 units over a diode of 36, mirrors of two fingers of 4/4 um); the fixes name the runs at commit bc7d439.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At ff_rhigh the nominal die needed code 27 of 31, the untrimmed current had a sigma of 3.3 percent in 20 samples, and seed 1 ended on code 31 with its worst leg at 0.9579 uA at 27 C. The CTAT mirror MC, MPC carried 2.07 percent of that sigma and the core 1.68.
     - Serious
     - MC, MPC, MP1, MP2 and MPP grew to four fingers of 4/8 um (four times the gate area at the same W/L), and the base and diode became 48 over 38 units, so the nominal dies take codes 4 and 27 with 7.6 and 5.2 percent of room. In 20 samples at ff_rhigh the codes run 24 to 31 and the worst leg is 2.63 percent off.
     - studies/biasref_corners.py --samples 20 --corner ff_rhigh, outside CI, and the reference_current_mc row.
   * - K2
     - The step is one unit over base plus code, 2.27 to 1.33 percent, so the half step reaches 1.13 percent at ss_rlow, against the plan's 0.75.
     - Costs margin
     - None in the trim's form: a 5-bit linear trim over a range of 1.65 can't have a smaller step at its low end. doc/biasref.md gives the half step at each end (1.04 and 0.63 percent now) in the budget.
     - The trim budget of doc/biasref.md and the reference rows.
   * - K3
     - Under mismatch the residue about 27 C of single legs spans -2.19 to +1.78 percent at ss_rlow, mostly from the CTAT mirror.
     - Costs margin
     - The larger CTAT mirror of K1. The residue in 20 samples is at most 1.22 percent percent at tt, 1.75 at ff_rhigh and 1.35 at ss_rlow (the mismatch study), and the budget counts it.
     - studies/biasref_corners.py with samples, and the reference_current_mc row.
   * - K4
     - With VK from a 0.42/16 um diode the base cascode MKB had 14 mV across it at sf, -40 C, in triode, and the step at the MSB was -0.37 LSB off.
     - Costs margin
     - MKD is 2/16 um, which lowers VK, and MPT is 16 fingers of 4/8 um, which raises PT. The trim ratio PT/S of the cell moves by at most 0.5 percent over temperature at every corner (the corners study).
     - studies/biasref_corners.py (its chain column), and the reference rows.
   * - K5
     - A leg is one long device without cascode action and moves by about 3.8 percent per volt of its node; within 0.5 percent only above 0.39 V.
     - Costs margin
     - None in part 1. The benches terminate every leg at VDD/2, where the code is found, and doc/biasref.md states the compliance.
     - Not covered: no bench moves the termination.
   * - K6
     - The legs sink current, while the plan's shaped legs are a trimmed leg plus a PTAT share sourced into a neuron's IBIAS; a sinking leg would need a PMOS mirror more per shaped leg, whose mismatch the budget lacks.
     - Serious, holds for the plan
     - None in part 1: sourced legs of the needed matching want a PMOS gate drive near 1 V at ss and sf, -40 C (studies/biasref_legs.py), which leaves the trim below them no headroom. The direction of the shaped legs and the mismatch of their PMOS stage are decided in part 2 of the bias reference, against the slope budget.
     - Not covered yet (part 2 of the bias reference).
   * - K7
     - Amplifier A's gain of 25 to 45 leaves C 5 to 11 mV below NB, and its 1/2 um loads added 0.67 percent of untrimmed sigma.
     - Minor
     - MA3 and MA4 are 1/8 um.
     - The reference rows in every signoff run.
   * - K8
     - With trapezoidal integration the current through an ideal termination rang between 0.975 and 1.027 uA with every node static.
     - Minor
     - studies/biasref_startup.py integrates with gear; the trimmed bench reads iref_ua from an operating point.
     - studies/biasref_startup.py.

Findings built in the tracking centre trim
------------------------------------------

The tracking centre trim follows the plan's form: units beside M3 in wells of their own, switched to FBB, with a copy on branch Y so that code 8 is the middle. Its units are longer than the plan's L near 1 um (G5 below). Its sizes were chosen from studies/body_trim.py and from runs of ``pastrimsizer sweep neuron`` (doc/neuron.md, Trim units), and the stand-in's IBIAS was raised from 0.70 to 0.78 uA at 27 C to keep the slope in its window. "The trim's signoff run" means ``signoff run signoff/activation.toml`` at commit 107d1d8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T4
     - Signoff counts a fault as caught only where it turns a passing item into a failing one. centre_mc fails and may end out of reach, and the nominal cell trims near code 8, where an MSB weight inverted to move the centre down still lands within a step, so neither can catch the inverted-MSB fault.
     - Serious, blocks the release
     - A row of the project's own, offset_centre: the offset bench holds the trimmed bench's circuit with a fixed current of -30 or +30 nA into IN, about 37 mV of untrimmed offset, searches both codes at 27 C and reads the centre at zero input, at tt, 27 C. The cell reads -3.85 mV (code 12) and +2.05 mV (code 4). With tests/faults/msb_inverted.patch, which moves the 16 fingers of MT3 and ML3 and their well from IN to branch Y, it reads -193.4 and -115.4 mV (the trim's signoff run).
     - The row offset_centre and the fault msb_inverted in every signoff run; tests/test_benches.py holds the offset bench on an ideal neuron to codes and centres worked by hand at both signs and fails it without its offset or on a broken netlist; tests/test_faults.py checks that the patch moves the drains of MT3 and ML3 and nothing else.
   * - G5, minor point
     - Body-trim units of L near 1 um were taken to track the offset over temperature better than units of L 2 um.
     - Minor
     - At this cell's currents a finger of 0.42/1 um gives a step of 17 mV and follows M3's transconductance within -6.7 to +18.0 percent, a finger of 0.42/4 um within -3.3 to +4.3 percent, and a finger of 1.0/4 um, another bin of the kit's models, within -4.4 to +12.0 percent (studies/body_trim.py at commit 1b73d47). The offset of a threshold mismatch of M4 moves otherwise than M3's transconductance: three fingers of 0.42/4 um a unit left up to 15.2 percent of it, one finger of 1.0/4 um up to 10.7 percent of an offset of M3, and the cell's unit, a finger of each, at most 7.9 percent of either (studies/trim_tracking.py, doc/trim_tracking.md).
     - studies/body_trim.py, tabled in doc/neuron.md (Trim units), and studies/trim_tracking.py.
   * - IN to PG
     - The rows of the trim's units hold IN and PG in one channel. The extracted cell of commit ab74b50 had 22.2 fF from IN to PG, against 3.4 fF before the trim, and the step bench's fall at ff, -40 C settled in 1.22 us. With that capacitance taken out of the extracted netlist it settled in 0.20 us.
     - Costs margin of the settling row
     - A channel that holds a signal net puts its supply on the first track after the empty one, between the signals and the bias nets. IN has 8.3 fF to PG, and the step settles in at most 0.41 us (the trim's signoff run).
     - The settling row in every signoff run, and tests/test_layout.py (the track order with a supply).

Review of the built tracking trim
---------------------------------

The tracking trim as built at commit 1b73d47 was given, with the requirements and the plan's section on the centre trim, to a reviewer with no part in it after it was built, who broke it with ngspice runs on the schematic (decks of the reviewer's own, not committed, on the bench's stand-ins). The fixes were checked with the runs named in their rows, not by a second reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In each bit the well switch that is off (MWV or MWF, 0.42/1 um) stands with VSG = 0 and 125 mV across it and leaks from VDD into FBB, 3.6 nA a bit at fs, 85 C, 14.4 nA a neuron. FBB and MID come from one divider, so eight neurons on the stand-in divider lift FBB by 12.4 mV and MID by 7.1 mV, and the nominal die at code 8 reads +12.67 mV at fs, 85 C, against +6.48 mV alone. No bench has more than one neuron on the divider, so signoff can't see it.
     - Serious for a column
     - The switches are 0.42/4 um: 0.52 nA a bit at fs, 85 C (a run of one switch off at fs, ff and tt, 85 C during this issue), and the neuron puts 2.1 nA into FBB at fs, 85 C (studies/trim_leak.py at commit 107d1d8). In the reviewer's deck eight neurons then read +6.67 mV at code 8 at fs, 85 C. The column of eight neurons is a next-release cell (brief:next:column), whose benches must hold the divider's load of a whole column.
     - studies/trim_leak.py prints the current that the neuron puts into FBB at each code at fs and ff, 27 and 85 C; doc/trim_leakage.md.
   * - W2
     - With FBB from a 109 kohm source that arrives 20 us after a 1 us supply ramp, the source junctions of the units whose wells sit on FBB are forward-biased by about 0.7 V: FBB is clamped at 0.15 to 0.37 V, 1.5 to 3.6 uA flow out of the FBB pin, and the neuron draws 2.1 to 5.5 uA until FBB arrives. That current drives the wells' vertical PNP to the substrate, a latch-up trigger the schematic can't show. OUT recovers, but its last 1 mV excursion moves to 74.1 us at ss, -40 C, code 15, against the check time of 80 us.
     - Costs margin
     - Not built. The start-up bench ramps FBB with VDD through the stand-in divider, as the reference's divider will. Holding the wells at VDD until FBB is valid needs a power-good signal that the cell does not have; the case stands in signoff/pending (brief:study:fbb_lag).
     - Not covered yet (brief:study:fbb_lag).
   * - W3
     - Under mismatch the step of a sample runs from 4.93 to 12.32 mV (20 seeds of the reviewer's deck at tt, 27 C), and the largest half step is 6.2 mV against the budget's 4.3 to 4.5 mV; the step at the MSB transition differs from a mean step by -0.43 to +0.38 of it.
     - Costs margin
     - Taken into the centre budget of doc/neuron.md, which now gives the half step of the nominal cell and the reviewer's largest under mismatch. No sample that the range reached trimmed to more than 3.87 mV at 27 C in those runs.
     - The centre_mc row in every signoff run, which stands in signoff/pending.
   * - W4
     - A code change or a full-scale step of one neuron in a column of eight kicks FBB by up to 11.1 mV and MID by up to 2.9 mV peak to peak, and a neighbour's OUT moves by up to 5.5 mV and returns within 1 mV in 2.1 us (reviewer's deck, no well capacitance in the schematic).
     - Minor
     - Not taken: the codes are static in use, and the column is a next-release cell (brief:next:column); its benches must hold the crosstalk. The datasheet, not built yet (brief:view:datasheet), must say that codes are not changed while a column is in use.
     - Not covered yet (brief:next:column).
   * - W5
     - The supply current depends on the code, because the units' current at code 15 exceeds that of the copy on branch Y: at fs, 85 C the schematic reads 1.921, 1.894 and 1.866 uA at codes 15, 8 and 0, and doc/neuron.md said that the units add no current of their own.
     - Minor
     - doc/neuron.md now gives the supply at codes 0, 8 and 15 at fs and ff, 85 C (studies/trim_leak.py at commit 107d1d8). The supply row is held at the code found at 27 C; a sample at code 15 has about 27 nA more than at code 8.
     - studies/trim_leak.py and the supply_current row in every signoff run.
   * - W6
     - FBB is 7/8 of the reference's supply while the units' sources sit on the neuron's VDD, so 10 mV between the two supplies moves code 0 by 11.2 to 11.8 mV and code 8 by 5.0 to 5.3 mV (through MID).
     - Minor
     - Not taken here: the specification holds both supplies at 1.0 V. The divider of the reference (bias reference issue, part 2) must hang from the neurons' supply or share it, and the datasheet must say so.
     - Not covered yet (bias reference issue, brief:standin:fbb).
   * - W7
     - At a 0.5 V supply the forward body bias halves to 62.5 mV, the range from code 0 to code 15 is 41.6 mV at tt, 27 C, and code 8 reads -80.6 mV at tt, 27 C and -127.0 mV at fs, 85 C.
     - Minor, stretch row only
     - Not taken: the 0.5 V option is a next-release configuration (brief:next:half_supply), whose stretch row half_supply is already printed as missed.
     - The stretch row half_supply in every signoff run.

Checked and held: the switched wells sit within 0.27 mV of FBB and 0.21 mV of VDD at fs, 85 C; the units' junctions on FBB wells pass about 2 pA a finger at fs, 85 C; the slope moves by 1.0 to 1.4 percent between codes 8 and 15; code 8 moves by less than 0.005 mV per mV of error on FBB, because the copy on branch Y cancels it.

Cost of a bench run
-------------------

The plan took the worst deviation over a DC sweep of the input. Finding T5 of the plan's second review found that sweep to start gmin stepping at every point under the HSPICE behaviour. The cause and the change below are in doc/neuron.md (Simulation notes), whose runs the rows name: "the study" is studies/sweep_cost.py at commit eb177f8, and "the CI runs" are .ci/run on clean clones of commits b76be00 (before) and eb177f8 (after). The change, an input sweep by a slow transient ramp with the code searches left as DC sweeps, was given with the requirements to a reviewer with no part in it, who broke it with ngspice runs on the schematic and on the extracted netlists of a signoff run, with the behaviour set. Its findings V1 to V5 are below; the reviewer's runs used the first form of the change, a ramp of 5 ms a point, and the fixes name the runs of the built form. The fixes were checked with those runs, not by a second reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5
     - The trimmed run at tt, 27 C on the extracted cell started dynamic gmin stepping at all 217 of its DC points under ``set ngbehavior=hsa`` and took 20.8 to 28.6 s, against 2 steppings and 1.4 to 1.9 s without the behaviour, which must stay (G5). The reference's bias search in every run and its leg fault took the CI to 115.8 CPU-minutes (21 min 19 s of wall time on 8 cores, the CI run of commit b76be00), close to the limit of 60 minutes on a 2-core machine.
     - Costs budget
     - Cause: the behaviour solves each DC point as a new operating point from the junction guesses, and amplifier B's PMOS mirror (MB3 to MB6, L 4 um) makes that direct iteration fail, so each point falls back to gmin stepping (the study, parts diode and neuron). The trimmed bench now sweeps its input as a transient ramp of 0.5 s a point with a corner at each of the 201 points, so that each step starts from the last solution; the code searches stay DC sweeps with nodesets. A trimmed run on the extracted cell at tt, 27 C took 45.3 CPU-seconds before and 8.9 after, and at ff_rhigh, -40 C 116.0 and 15.6 (the CI runs' decks of those items, run alone two at a time).
     - tests/test_benches.py holds every figure of the ramp to the DC form on the schematic at three corners and two samples (one a listed miss, V1), and a sweep that loses its solution fails the run in both forms. The CI runs compare all 857 values of the spec check within the tolerances. The CI's cost before and after is in the README. The ratio of ``sweep``, one process a corner, to one process a point is measured by studies/sweep_speed.py and given in the README (Trim and sweep) with its runs at commit f82e83d: 0.620 of the CPU time, for the code searches saved and not for the model loads.
   * - V1
     - At tt, 85 C, sample 2 with the ideal reference, the seeded DC sweep read 1.84317 uA of supply current at zero input and the ramp 1.84495 uA, 1.78 nA apart against the comparison's 0.1 nA; the unseeded DC sweep reads 1.84495 uA. The voltages agree within 15 nV except SN (8.4 uV), and the seeded DC sweep's i(vdd) sits 1.6 to 2.1 nA off at every point, about reltol times 1.84 uA. With reltol 1e-5 the seeded DC sweep reads 1.84495 uA.
     - Serious for the comparison
     - Taken as the cause of the listed miss of the seeds' test, which now passes with the ramp and is no longer marked. The same happens between the ramp and the DC form at tt, 27 C, sample 2 (1.67669 against 1.67807 uA), where an operating point at zero input and the DC form with reltol 1e-5 both read the ramp's 1.67669 uA. The figure that moves is the DC sweep's, whose fresh solve of each point stops within reltol of the branch current.
     - tests/test_benches.py: the seeds' test at ss, -40 C and tt, 85 C, sample 2; the comparison at tt, 27 C, sample 2 stays in as a listed miss; the ramp's supply current at that point against an operating point at zero input within 0.1 nA.
   * - V2
     - The code searches still step at most of their points in some runs and now take most of a run: at ff_rhigh, 27 C on the extracted netlist the bias search took 7.9 s with 13 steppings, the centre search 7.7 s with 16, and the ramp 4.5 s with 1.
     - Costs budget
     - Not taken. The searches are the same in the -40, 27 and 85 C runs of a corner, but signoff runs each corner and temperature as its own deck, so they can't be shared between them. A staircase of codes in a transient was tried and rejected: with 200 us a code it cost about as much as the seeded DC searches on the extracted netlist (3.1 and 3.5 s against 3.4 and 1.7 s at tt, 27 C) and read the centre at codes 8 and 15 2.1 and 2.7 mV off the DC search, and the chosen code at ff_rhigh, -40 C moved from 7 to 8 (runs during this issue). With the ramp .ci/run took 20 min 25 s on a clean clone pinned to 2 cores at commit 40d81b8 (the README), within the limit of 60 minutes.
     - The cost of each bench per run in doc/neuron.md (Cost of a run).
   * - V3
     - A transient that stops with "Timestep too small" at 0.65 s of a 1 s ramp still gave 201 points after ``linearize``, the points past the stop holding stale values, so the bench's check of 201 points no longer checks the sweep. The run failed only because "aborted" matches the runner's failure pattern, and its reason did not name the node.
     - Minor
     - The bench checks that the transient reached the ramp's end (100 s) before ``linearize`` and ends the run with an error otherwise. The runner's failure pattern takes "too small", so its reason names the timestep and the node.
     - tests/test_benches.py: a ramp stopped at 99.9 s fails with the bench's message and one run to 100 s passes, and a neuron that loses its solution at +277 nA fails the run in both forms; tests/test_netlist.py: the timestep line is a failure.
   * - V4
     - Every ramp run printed "iin: dc value used for op instead of transient time=0 value", although the transient's operating point was solved at -1 uA (point 0 matched the DC sweep). A version that used the DC value would have started from zero input, and the worst deviation would have read about 490 mV.
     - Minor
     - The bench sets the source's DC value to -1 uA before the transient and back to 0 after it, so the two agree.
     - The comparison of tests/test_benches.py, whose worst deviation would catch a start from zero input.
   * - V5
     - The comparison runs the DC form, which took 17.6 to 65.3 s a case on the schematic on a loaded machine against 8.9 to 12.8 s for the ramp, so five cases add 4 to 5 minutes to the tests.
     - Minor
     - In part. The comparison runs at tt, 27 C, ff, -40 C, fs, 85 C and two samples, where the DC form is cheaper than at ss, -40 C (about 100 s of the tests in all, the CI run of commit eb177f8). The reviewer's proposal of one deck that runs the searches once and then both sweeps was not taken: the DC sweep itself is the cost.
     - The test durations of the CI run.

Findings of the bend's review
-----------------------------

The neuron bend issue moved each follower's matched diode from a stack referred to a rail onto a tap of the divider (doc/bend_plan.md). The plan, with the requirements, was given to a reviewer with no part in it before the change was committed, who broke it with ngspice runs on the schematic of a copy of the plan's premise (studies/bend_taps.py on the cell of commit 527a244, with probes of the reviewer's own, not committed), with the taps as ideal sources and in the stand-in divider, under the study's own mismatch samples 1 to 60, with a column of neurons on the taps, with the taps late after the supply ramp and at 0.9 V. While the review ran, the cell was built with the plan's topology and retuned sizes (M2 0.42/19 um, M1 0.42/6 um, M2B 0.42/1.5 um and CB2); the reviewer reran B1 to B3 on those sizes, and the fixes below came after the review. "The bend's signoff run" is ``signoff run signoff/activation.toml`` on the cell of commit c3a71c8; "the chain's operating points" are operating points of the schematic at zero input and code 8 at the 15 points, and "the column study" is ``studies/bend_column.py --neurons 8``, both on the schematic of the same cell during the issue. The fixes were checked with the runs named in their rows, not by a second reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The diodes' currents are not about 10 nA following IBIAS: M2D carried 5.18 (ss, -40 C) to 18.75 nA (ff, 85 C), following the PMOS corner because M2B (0.42/1 um) does not have the geometry of its reference M5 (4/0.7 um), and M1D 1.61 (sf, -40 C) to 9.27 nA; the worst error sat where M2D was highest, +30.6 mV at ff, -40 C. With the built sizes M2D carried 3.55 to 11.18 nA.
     - Serious
     - Both diodes now take their current from one NMOS mirror on NG (M1B, and its copy M2C turned by the PMOS pair MPD and M2B), of the same geometry as each other, so that they follow the NMOS corner alike: M2D carries 2.93 to 11.79 nA and M1D 2.96 to 9.59 nA over the 15 points (the chain's operating points). A mirror of M5's own finger geometry would carry about 150 nA a finger and was not taken. The worst deviation over the 15 points is set by the corners at which the diodes carry least and most, and it holds: 23.5 mV (fs, -40 C) (``studies/bend.py --extracted`` on the bend's signoff run's netlists).
     - The worst_deviation rows at all 21 items in every signoff run; doc/neuron.md (Budgets, Supply) gives the diodes' currents.
   * - B2
     - A column moves Q1 and MID, and signoff can't see it: each neuron shifted MID by 125 kohm times the difference of the two diodes' currents, +1.42 mV at ff, -40 C for one neuron; with 8 neurons on the stand-in divider Q1 moved +21.5 to +23.2 mV and MID +9.3 to +11.1 mV, the code at 27 C fell from 8 to 7 and the worst deviation read 44.2 mV, and 12 neurons on a divider 1.35 times as resistive read 57.8 mV with the centre at +9.26 mV (fs, 85 C). With the built sizes 12 neurons on that divider read 33.7 mV, and MID drifted from +4.2 to -5.5 mV between -40 and 85 C at sf.
     - Serious
     - In part. The two diodes' currents are now copies of one mirror (B1), so that Q1 takes in about what Q3 gives out and MID, between them, carries only their difference: at most 0.47 mV of MID's shift for one neuron (fs, 85 C, the chain's operating points, where M2B's 9.92 nA and M1B's 7.24 nA differ through their drain voltages). With 8 neurons on the stand-in divider every corner keeps code 8, the worst deviation of the neuron under test reads at most 22.6 mV, and its centre moves by at most +3.22 mV, to +9.15 mV at fs, 85 C (the column study). The taps themselves still move inwards with the column's current, and the divider of the bias reference, part 2, must be sized for its column; the stand-in's pending row says so.
     - The column study, run by hand, not by CI. signoff runs one neuron, and the column of eight stands in signoff/pending (brief:next:column, brief:standin:taps).
   * - B3
     - M1D has no headroom at the cold slow-PMOS corners: VB1 = 3VDD/4 - VSG(M1D) read 0.010 V at sf, -40 C, 0.049 V at ss, -40 C and 0.075 V at sf, 27 C, so M1B sat in triode and M1D got 1.6 nA, and M1 carried 4.6 nA at +250 nA at sf, -40 C, below the 13 to 35 nA that the plan's table asks there; the row still held (+15.2 mV), and at 0.9 V VB1 read 0.002 V and the worst deviation 38.3 mV (ss, -40 C).
     - Serious
     - M1 and M1D each stand in an n-well tied to its own source (IN and Q3), which takes away their back bias and keeps them matched whatever IN's voltage: VB1 now reads 0.045 V at sf, -40 C, 0.117 V at ss, -40 C and 0.151 V at sf, 27 C, and M1D carries 3.94 nA at sf, -40 C against 4.44 nA in M2D (the chain's operating points). At sf, -40 C M1B still stands with about two thermal voltages across it. The supply of 0.9 V is not a corner of the specification and was not rerun.
     - The worst_deviation rows in every signoff run; the chain's operating points in doc/neuron.md (Followers). A check of VB1 against a floor is not built.
   * - B4
     - The plan's criterion, a mismatch sample inside the trim's range within the row, replaces a row of the lock that asks for all 20 samples: sample 12 of the study read 97.3 mV, samples 6, 19 and 17 lay at code 15 or 0 though the plan counted 19 samples inside the range, samples 42 and 59 read 63.4 and 63.5 mV, and the 42 of 60 samples whose centre lay within the row read at most 36.3 mV.
     - Blocks worst_deviation_mc
     - No change of the circuit: the samples outside are those whose centre the trim can't bring within the row. worst_deviation_mc stays in signoff/pending beside centre_mc, as out of reach in this circuit while centre_mc is, with its analysis and attempts (doc/attempts/bend_1_taps.md): in the bend's signoff run every item outside lies in samples 3 and 8, whose centre the trim leaves 76.9 and 109.4 mV from VDD/2, and the 14 samples whose centre it brings within the row read at most 31.5 mV. The plan's count of samples inside the range was wrong, as the reviewer found.
     - The worst_deviation_mc row in every signoff run, which stands in signoff/pending with its figure.
   * - B5
     - The premise ran with the taps at 0.25 and 0.75 V, not fractions of VDD; the plan shows no sizing at ss first; and with eight neurons' diodes as copied devices the input ramp at fs stalled at +0.98 uA and hit the runner's limit of 20000 points, while a fixed-input transient there held VB1 to 1 nV over 30 us.
     - Minor
     - studies/bend_taps.py now sets the taps at 0.25 and 0.75 of the deck's VDD. The sizes were chosen against all 15 points at once, ss among them, where the extracted cell reads at most 22.9 mV (ss, -40 C, the bend's signoff run); the issue's order of sizing ss first was not followed. The stalled ramp is a solver's case of the reviewer's deck; the column study, whose copies are whole neurons, ran at all 15 points without it.
     - tests/test_studies.py holds the taps of the premise as fractions of VDD; the column study.

Checked against the plan
------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - M3 and M5 widened fourfold (tests/faults/m3_m5_wide.patch)
     - With the regulated programming the ratio of M3 to M5 is kept, and only the widths' own effect on gds moves the slope. The faults check of the signoff run at commit fb4dbe5 catches the patch, with 1.1205 V/uA at ff, 85 C and 2 of 21 items outside the slope row (1.248 V/uA at ff, 85 C without the patch, the same run). The patched cell lies 0.0045 V/uA past the limit. In the signoff run at commit 92eebdb it reads 1.1203 V/uA at ff and ff_rhigh, 85 C, and tests/test_faults.py checks that it leaves M6, M6B and M4 as they are.
