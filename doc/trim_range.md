# Reach of the centre trim

The centre of the neuron (OUT at zero input less VDD/2) is trimmed by a 4-bit code on C0 to C3. Each bit moves the well of a group of PMOS units beside M3 on PG (1, 2, 4 and 8 units, each unit a finger of 1.0/4 um in MT0 to MT3 and one of 0.42/4 um in ML0 to ML3) from VDD to FBB (7/8 of VDD). The forward body bias strengthens the units, which then source more current into IN and raise the centre. Branch Y carries a copy of the 15 units with the 8 at FBB, so that code 8 leaves the centre where the loops put it. The centre row allows plus or minus 10 mV.

## Run

The figures below come from `.venv/bin/python studies/trim_range.py` at commit 107d1d8, on the schematic cells/neuron.spice, with cells/ and pastrimsizer/ as committed.

The study runs operating points of the trimmed bench's circuit at zero input with the code source held at 0, 8 and 15. IBIAS, MID and FBB come from the bench's stand-ins. The points are fs, 85 C and sf, -40 C, with tt, 27 C for reference. The mean step is the centre at code 15 less the centre at code 0, divided by 15. NG stood at 0.390 V or more at every operating point, so no point was in the latched state of the loops.

## Centre at each code

| Point | Code 0 (mV) | Code 8 (mV) | Code 15 (mV) | Code 0 less code 8 (mV) | Code 15 less code 8 (mV) | Mean step (mV) |
|---|---|---|---|---|---|---|
| fs, 85 C | -66.70 | +5.73 | +68.20 | -72.43 | +62.47 | 8.993 |
| sf, -40 C | -73.84 | -3.07 | +57.83 | -70.77 | +60.90 | 8.778 |
| tt, 27 C | -71.66 | -0.91 | +60.16 | -70.75 | +61.07 | 8.788 |

At tt, 27 C code 8 reads -0.91 mV, as the trimmed bench's search on the same schematic prints it (`centre_code8_mv`), and the bench chooses code 8 there.

## Result

Code 8 lies within the centre row at all three points, at +5.73 mV at fs, 85 C, -3.07 mV at sf, -40 C and -0.91 mV at tt, 27 C. The middle of the range (the mean of codes 0 and 15) lies at +0.8, -8.0 and -5.8 mV at the same points. Code 8 sits 4.8 to 5.0 mV above it, about half a step, because the 16 codes have no middle code.

Code 0 reaches -73.84 to -66.70 mV and code 15 +57.83 to +68.20 mV over the three points, 70.8 to 72.4 mV below code 8 and 60.9 to 62.5 mV above it. The mean step is 8.78 to 8.99 mV at the three points, nearly the same at the cold and the hot end, and half the largest step is 4.5 mV, inside the row.
