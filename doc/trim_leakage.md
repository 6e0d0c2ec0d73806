# Leakage of the centre trim

The centre trim of the neuron is a set of PMOS units beside M3 on the gate PG. The main units (1, 2, 4 and 8 units, each unit a pfet finger of 1.0/4 um in MT0 to MT3 and one of 0.42/4 um in ML0 to ML3) have their drains on IN and their sources on VDD, and each group sits in a well of its own (W0 to W3). While its bit is low a well is switched to VDD, and while it is high it is switched to FBB (7/8 of VDD, 0.875 V), whose forward body bias strengthens the units. Branch Y carries a copy of the 15 units, MY8 and MZ8 (8 units, well on FBB) and MY7 and MZ7 (7 units, well on VDD). M3 is four fingers of 4/0.7 um with its well on VDD. No unit is switched off in operation, because the code moves only the wells and the gates stay on PG.

Finding D1 of the design review was that a trim drawn as fingers of M3 passed more than the standing current at fs, 85 C with its gates at VDD. This document gives what the units of the new trim and M3 pass with their gates at VDD and what the main units carry at the operating point of the cell.

## Run

The figures below come from `.venv/bin/python studies/trim_leak.py` at commit 107d1d8, with cells/ and pastrimsizer/ as committed and the study's printing of the supply current and of the current into FBB added (uncommitted then, committed with this report).

The study has two parts, both at fs and ff, 27 and 85 C.

| Part | Circuit | Conditions |
|---|---|---|
| Gates at VDD | every finger of each group alone, sized from cells/neuron.toml, its drain on a source at VDD/2 | VSG = 0, each group once with its well at VDD and once with its well at FBB |
| Operating point | the trimmed bench's circuit on a copy of cells/neuron.spice with a zero-volt source in the drain of every finger of the main units and of M3 | zero input, code held at 0, 8 and 15, PG where the loops put it; the supply current into the neuron's VDD and the current that the neuron puts into FBB, the difference of the stand-in divider's currents below and above FBB |

The standing current is the IBIAS of the stand-in (0.78 uA at 27 C, 65 percent PTAT), read from the operating point at each temperature. The currents are drain currents.

## Gates at VDD

| Point | Main units, well at VDD (nA) | Main units, well at FBB (nA) | Units of branch Y, well at VDD (nA) | Units of branch Y, well at FBB (nA) | M3, well at VDD (nA) | M3, well at FBB (nA) | IBIAS (nA) |
|---|---|---|---|---|---|---|---|
| fs, 27 C | 1.783 | 4.443 | 1.783 | 4.443 | 9.926 | 23.270 | 780.0 |
| fs, 85 C | 26.376 | 52.193 | 26.376 | 52.193 | 146.810 | 269.118 | 878.0 |
| ff, 27 C | 0.378 | 1.026 | 0.378 | 1.026 | 2.106 | 5.401 | 780.0 |
| ff, 85 C | 8.219 | 17.445 | 8.219 | 17.445 | 46.217 | 91.112 | 878.0 |

The 15 units of branch Y are the same devices as the 15 main units and read the same. M3's well is on VDD in the cell, and its column at FBB is given for comparison only.

## Operating point

The code sets which wells are at FBB. At code 0 every well is at VDD, at code 8 the well of MT3 is at FBB, and at code 15 every well is at FBB.

| Point | Code | PG (V) | Main units (nA) | M3 (nA) | IBIAS (nA) | Main units, percent of IBIAS | Supply (nA) | Into FBB (nA) |
|---|---|---|---|---|---|---|---|---|
| VSG, = C | at | VDD/2 | (nA), | each | group | with | its | well |
| fs, 27 C | 0 | 0.8009 | 115.982 | 637.054 | 780.000 | 14.87 | 1642.45 | 0.131 |
| fs, 27 C | 8 | 0.8009 | 170.024 | 609.152 | 780.000 | 21.80 | 1668.17 | 0.127 |
| fs, 27 C | 15 | 0.8009 | 216.713 | 584.597 | 780.000 | 27.78 | 1691.12 | 0.127 |
| fs, 85 C | 0 | 0.9084 | 132.910 | 720.064 | 877.971 | 15.14 | 1853.56 | 2.098 |
| fs, 85 C | 8 | 0.9084 | 187.613 | 691.794 | 877.971 | 21.37 | 1881.56 | 2.114 |
| fs, 85 C | 15 | 0.9084 | 234.914 | 666.791 | 877.971 | 26.76 | 1908.54 | 2.134 |
| ff, 27 C | 0 | 0.7399 | 116.863 | 635.919 | 780.000 | 14.98 | 1647.45 | 0.027 |
| ff, 27 C | 8 | 0.7399 | 172.635 | 606.875 | 780.000 | 22.13 | 1674.20 | 0.023 |
| ff, 27 C | 15 | 0.7399 | 220.844 | 581.322 | 780.000 | 28.31 | 1696.94 | 0.022 |
| ff, 85 C | 0 | 0.8479 | 134.452 | 716.827 | 877.971 | 15.31 | 1849.34 | 0.735 |
| ff, 85 C | 8 | 0.8479 | 191.283 | 687.351 | 877.971 | 21.79 | 1877.26 | 0.749 |
| ff, 85 C | 15 | 0.8479 | 240.469 | 661.334 | 877.971 | 27.39 | 1902.10 | 0.765 |

PG does not move with the code, because amplifier B sets PG from branch Y, whose copy of the units does not change with the code.

## Result

With their gates at VDD the 15 main units pass at most 26.38 nA with their wells at VDD and 52.19 nA with their wells at FBB, both at fs, 85 C. These are 3.0 and 5.9 percent of the 878.0 nA standing current there, so the leakage that finding D1 feared does not arise with the new trim. At 27 C and at ff the units pass less (at most 17.44 nA at ff, 85 C). M3 alone passes 146.8 nA at fs, 85 C with its gate at VDD. These figures apply only while PG stands at VDD.

At the operating point the main units are on and carry 116.0 to 240.5 nA, 14.9 to 28.3 percent of IBIAS, the least at code 0 and the most at code 15. This is the trim's working current, not leakage, and M3 carries 581.3 to 720.1 nA beside it.

In each bit one well switch is off, with VSG = 0 and 125 mV across it, and leaks from VDD into FBB. The neuron puts 2.10 to 2.13 nA into FBB at fs, 85 C and 0.74 to 0.77 nA at ff, 85 C, whatever the code, with switches of 0.42/4 um; at 0.42/1 um the switches passed 3.6 nA a bit at fs, 85 C (review finding W1). The supply current moves with the code, because the main units carry more or less than their copy on branch Y away from code 8: 1.854, 1.882 and 1.909 uA at codes 0, 8 and 15 at fs, 85 C.
