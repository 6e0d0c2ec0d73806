# Leakage of the centre trim

The centre trim of the neuron is a set of PMOS units beside M3 on the gate PG. The main units MT0 to MT3 (pfet, 1.0/4 um, 1, 2, 4 and 8 fingers) have their drains on IN and their sources on VDD, and each group sits in a well of its own (W0 to W3). While its bit is low a well is switched to VDD, and while it is high it is switched to FBB (7/8 of VDD, 0.875 V), whose forward body bias strengthens the units. Branch Y carries a copy of the 15 units, MY8 (8 fingers, well on FBB) and MY7 (7 fingers, well on VDD). M3 is four fingers of 4/0.7 um with its well on VDD. No unit is switched off in operation, because the code moves only the wells and the gates stay on PG.

Finding D1 of the design review was that a trim drawn as fingers of M3 passed more than the standing current at fs, 85 C with its gates at VDD. This document gives what the units of the new trim and M3 pass with their gates at VDD and what the main units carry at the operating point of the cell.

## Run

The figures below come from `.venv/bin/python studies/trim_leak.py` at commit ab74b50. The working tree held an uncommitted change to pastrimsizer/layout.py (an error message of the layout writer), which the study does not load, and cells/ was as committed.

The study has two parts, both at fs and ff, 27 and 85 C.

| Part | Circuit | Conditions |
|---|---|---|
| Gates at VDD | every finger of each group alone, sized from cells/neuron.toml, its drain on a source at VDD/2 | VSG = 0, each group once with its well at VDD and once with its well at FBB |
| Operating point | the trimmed bench's circuit on a copy of cells/neuron.spice with a zero-volt source in the drain of every finger of MT0 to MT3 and M3 | zero input, code held at 0, 8 and 15, PG where the loops put it |

The standing current is the IBIAS of the stand-in (0.76 uA at 27 C, 65 percent PTAT), read from the operating point at each temperature. The currents are drain currents.

## Gates at VDD

| Point | MT0 to MT3, well at VDD (nA) | MT0 to MT3, well at FBB (nA) | MY8 and MY7, well at VDD (nA) | MY8 and MY7, well at FBB (nA) | M3, well at VDD (nA) | M3, well at FBB (nA) | IBIAS (nA) |
|---|---|---|---|---|---|---|---|
| fs, 27 C | 1.202 | 3.004 | 1.202 | 3.004 | 9.926 | 23.270 | 760.0 |
| fs, 85 C | 17.566 | 34.824 | 17.566 | 34.824 | 146.810 | 269.118 | 855.5 |
| ff, 27 C | 0.244 | 0.668 | 0.244 | 0.668 | 2.106 | 5.401 | 760.0 |
| ff, 85 C | 5.237 | 11.148 | 5.237 | 11.148 | 46.217 | 91.112 | 855.5 |

The 15 units of branch Y are the same devices as the 15 main units and read the same. M3's well is on VDD in the cell, and its column at FBB is given for comparison only.

## Operating point

The code sets which wells are at FBB. At code 0 every well is at VDD, at code 8 the well of MT3 is at FBB, and at code 15 every well is at FBB.

| Point | Code | PG (V) | MT0 to MT3 (nA) | M3 (nA) | IBIAS (nA) | MT0 to MT3, percent of IBIAS |
|---|---|---|---|---|---|---|
| fs, 27 C | 0 | 0.7983 | 82.893 | 658.217 | 760.000 | 10.91 |
| fs, 27 C | 8 | 0.7983 | 121.690 | 637.508 | 760.000 | 16.01 |
| fs, 27 C | 15 | 0.7983 | 155.367 | 619.302 | 760.000 | 20.44 |
| fs, 85 C | 0 | 0.9054 | 93.444 | 745.558 | 855.459 | 10.92 |
| fs, 85 C | 8 | 0.9054 | 131.626 | 725.128 | 855.459 | 15.39 |
| fs, 85 C | 15 | 0.9054 | 164.792 | 707.110 | 855.459 | 19.26 |
| ff, 27 C | 0 | 0.7370 | 82.108 | 659.311 | 760.000 | 10.80 |
| ff, 27 C | 8 | 0.7370 | 121.419 | 638.108 | 760.000 | 15.98 |
| ff, 27 C | 15 | 0.7370 | 155.537 | 619.486 | 760.000 | 20.47 |
| ff, 85 C | 0 | 0.8446 | 92.058 | 745.986 | 855.459 | 10.76 |
| ff, 85 C | 8 | 0.8446 | 131.122 | 724.942 | 855.459 | 15.33 |
| ff, 85 C | 15 | 0.8446 | 165.057 | 706.410 | 855.459 | 19.29 |

PG does not move with the code, because amplifier B sets PG from branch Y, whose copy of the units does not change with the code.

## Result

With their gates at VDD the 15 main units pass at most 17.57 nA with their wells at VDD and 34.82 nA with their wells at FBB, both at fs, 85 C. These are 2.1 and 4.1 percent of the 855.5 nA standing current there, so the leakage that finding D1 feared does not arise with the new trim. At 27 C and at ff the units pass less (at most 11.15 nA at ff, 85 C). M3 alone passes 146.8 nA at fs, 85 C with its gate at VDD. These figures apply only while PG stands at VDD.

At the operating point the main units are on and carry 82.1 to 165.1 nA, 10.8 to 20.5 percent of IBIAS, the least at code 0 and the most at code 15. This is the trim's working current, not leakage, and M3 carries 619.3 to 746.0 nA beside it.
