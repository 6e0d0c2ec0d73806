# Mismatch sizing, attempt 3: M4, M6 and M6B eight times as large, with the devices mirrored from NG

Record of one attempt at the rows slope_mc and centre_mc (neuron mismatch-sizing issue). Run:
`.venv/bin/python studies/mismatch_sizing.py --sizing nmos_mirrored_x8 --jobs 8` at commit f2af475, on the
schematic, with 20 samples (seeds 1 to 20) at tt, -40, 27 and 85 C, codes found at 27 C and held. The analysis is in
doc/mismatch_sizing.md.

Sizing: M4, M6 and M6B 32 fingers of 5/0.35 um each (four before), and MAT, MBT and M1B eight fingers each (one
before), so that they keep their currents. Every other device is as at commit 1967d10.

| Figure | Value |
|---|---|
| slope sigma at -40, 27, 85 C | 4.92, 4.22, 3.74 percent |
| slope_mc values outside | 2 of 60 (1.413 V/uA at -40 C, 1.387 V/uA at 27 C) |
| untrimmed centre at code 8, 27 C | sigma 67.9 mV, -124.5 to +121.2 mV, 9 samples at code 0 or 15 |
| centre_mc values outside | 24 of 60 |
| centre over the corners | -5.63 to +5.76 mV |
| settling at most | 2.16 us (sf, -40 C), beyond the row's 2 us on the schematic alone |
| supply at most | 1.884 uA (fs, 85 C) |

Outcome: rejected. The settling row stops the NMOS at about four times its area, and the slope sigma no longer falls
with the NMOS area, because M3 and M5 hold 3.79 percent of it at -40 C (the budget, doc/mismatch_sizing.md).
