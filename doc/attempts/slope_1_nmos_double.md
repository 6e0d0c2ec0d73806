# Slope under mismatch, attempt 1: M4, M6 and M6B doubled

Record of the slope repair's sizing, taken into the cell. Runs: `.venv/bin/python studies/slope_spread.py --sizing
built --samples 40 --jobs 2` at commit 1f8aed1 on the schematic (40 samples at tt, -40, 27 and 85 C, codes found at
27 C and held), and the slope repair's signoff run on the extracted layout (signoff's own 20 samples). The analysis
is in doc/neuron.md, Slope under mismatch.

Sizing: M4, M6 and M6B thirty-two fingers of 5/0.35 um each in four common-centroid rows (sixteen before), M1B and
M2C two fingers of 1/0.35 um (one before), MBT six fingers of 0.42/2 um (four before). MAT keeps eight fingers, M3
and M5 four fingers of 4/0.7 um. IBIAS's stand-in carries 550 fF (500 fF before), for the taller cell's column.

| Figure | Schematic | Signoff run, extracted |
|---|---|---|
| slope sigma at -40, 27, 85 C | 4.43, 3.77, 3.32 percent (5.44, 4.55, 3.98 before) | not printed by signoff |
| slope_mc values outside | 2 of 120 | 1 of 60 (sample 10, 1.400 V/uA at -40 C) |
| slope_mc over the samples that the trim centres at 27 C | not taken | 1.149 to 1.340 V/uA (16 samples) |
| untrimmed centre at code 8, 27 C | sigma 64.2 mV, 15 of 40 samples at code 0 or 15 | sample 10 at -169.5 mV |
| centre_mc values outside | 39 of 120 | 11 of 60 |
| slope over the corners | 1.227 to 1.283 V/uA | 1.227 to 1.283 V/uA |
| centre over the corners | -5.02 to +6.39 mV | -5.02 to +6.39 mV |
| settling at most | 0.35 us | 0.86 us |
| supply at most | 1.837 uA | 1.837 uA |
| least phase margin of A and B | not run on the schematic samples | 49.67 and 46.92 degrees (`pastrimsizer loop --extracted`) |

Outcome: taken, slope_mc unmet in this draw. The spread falls by about a fifth, and the one value outside lies in
the sample whose centre the trim can't reach (-105.8 mV at code 15), with X 51 to 62 mV below MID from amplifier A's
offset. The budget reads 2.6 + 2 x 4.43 + 3 = 14.5 percent against 10 percent. Sixty-four fingers with the tails
widened read a sigma of 3.13 percent at -40 C and no value outside in 40 samples, but leave loop A 30.9 and loop B
24.6 degrees in the premise of studies/loop_wiring.py's deck (a scratch runner, not committed), and settle in 1.12 us
on the schematic.
