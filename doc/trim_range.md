# Reach of the centre trim

The centre of the neuron (OUT at zero input less VDD/2) is trimmed by a 4-bit code on C0 to C3. Each bit moves the well of a group of PMOS units beside M3 on PG (MT0 to MT3, 1, 2, 4 and 8 units of 1.0/4 um) from VDD to FBB (7/8 of VDD). The forward body bias strengthens the units, which then source more current into IN and raise the centre. Branch Y carries a copy of the 15 units with the 8 at FBB, so that code 8 leaves the centre where the loops put it. The centre row allows plus or minus 10 mV.

## Run

The figures below come from `.venv/bin/python studies/trim_range.py` at commit ab74b50, on the schematic cells/neuron.spice. The working tree held an uncommitted change to pastrimsizer/layout.py (an error message of the layout writer), which the study does not load, and cells/ was as committed.

The study runs operating points of the trimmed bench's circuit at zero input with the code source held at 0, 8 and 15. IBIAS, MID and FBB come from the bench's stand-ins. The points are fs, 85 C and sf, -40 C, with tt, 27 C for reference. The mean step is the centre at code 15 less the centre at code 0, divided by 15. NG stood at 0.389 V or more at every operating point, so no point was in the latched state of the loops.

## Centre at each code

| Point | Code 0 (mV) | Code 8 (mV) | Code 15 (mV) | Code 0 less code 8 (mV) | Code 15 less code 8 (mV) | Mean step (mV) |
|---|---|---|---|---|---|---|
| fs, 85 C | -43.96 | +6.18 | +49.63 | -50.14 | +43.45 | 6.239 |
| sf, -40 C | -60.40 | -3.06 | +46.51 | -57.34 | +49.57 | 7.127 |
| tt, 27 C | -53.94 | -0.89 | +45.08 | -53.05 | +45.97 | 6.602 |

At tt, 27 C the three readings agree with the figures `centre_code0_mv`, `centre_code8_mv` and `centre_code15_mv` that the trimmed bench prints from its search on the same schematic (-53.9399, -0.894391 and +45.0847 mV), and the bench chooses code 8 there.

## Result

Code 8 lies within the centre row at all three points, at +6.18 mV at fs, 85 C, -3.06 mV at sf, -40 C and -0.89 mV at tt, 27 C. The middle of the range (the mean of codes 0 and 15) lies at +2.8, -6.9 and -4.4 mV at the same points. Code 8 sits 3.3 to 3.9 mV above it, about half a step, because the 16 codes have no middle code.

Code 0 reaches -60.40 to -43.96 mV and code 15 +45.08 to +49.63 mV over the three points, 50.1 to 57.3 mV below code 8 and 43.5 to 49.6 mV above it. The mean step is 6.24 mV at fs, 85 C, 6.60 mV at tt, 27 C and 7.13 mV at sf, -40 C. Half the largest step is 3.6 mV, well inside the row.
