# Mismatch sizing, attempt 4: the chosen sizing

Record of the attempt taken into the cell (neuron mismatch-sizing issue). Runs at commit f2af475:
`.venv/bin/python studies/mismatch_sizing.py --sizing chosen --jobs 8` on the schematic (20 samples, seeds 1 to
20, at tt, -40, 27 and 85 C, codes found at 27 C and held), and `signoff run signoff/activation.toml` on the
extracted layout (signoff's own 20 samples). The analysis is in doc/mismatch_sizing.md.

Sizing: M4, M6 and M6B sixteen fingers of 5/0.35 um each in two common-centroid rows (four before), MAT eight
fingers and MBT and M1B four (one before). M3 and M5 keep four fingers of 4/0.7 um.

| Figure | Schematic | Signoff run, extracted |
|---|---|---|
| slope sigma at -40, 27, 85 C | 5.23, 4.40, 3.85 percent | 4.84, 4.10, 3.64 percent |
| slope_mc values outside | 2 of 60 | 1 of 60 (sample 9, 1.109 V/uA at -40 C) |
| untrimmed centre at code 8, 27 C | sigma 52.9 mV, 5 samples at code 0 or 15 | sigma 79.5 mV, 8 samples at code 0 or 15 |
| centre_mc values outside | 16 of 60 | 24 of 60 (worst +90.07 mV, sample 4 at 85 C) |
| slope over the corners | 1.236 to 1.286 V/uA | 1.236 to 1.286 V/uA |
| centre over the corners | -5.51 to +5.74 mV | -5.51 to +5.74 mV |
| settling at most | 0.34 us | 0.79 us |
| supply at most | 1.906 uA | 1.906 uA |

Outcome: taken, both rows unmet. The slope budget reads 2.9 + 2 x 4.84 + 3 = 15.6 percent against 10 percent, and
the PMOS pair alone, which PG's headroom and the slope hold at its size, leaves 13.5 percent. The untrimmed centre's
sigma of 75 mV (the budget) against a trim range of -71.2 to +59.7 mV leaves about a third of all samples beyond the
range, and the PMOS pair alone gives 63.7 mV.
