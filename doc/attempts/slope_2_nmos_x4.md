# Slope under mismatch, attempt 2: M4, M6 and M6B of sixty-four fingers, CNG doubled

Record of the sizing taken into the cell after the slope repair. Runs: `.venv/bin/python studies/slope_spread.py
--sizing "x4, CNG doubled" --sizing built --samples 40 --jobs 6` at commit 4d38ec1 on the schematic (40 samples at
tt, -40, 27 and 85 C, codes found at 27 C and held), scratch runners on the decks of studies/loop_wiring.py and of
the start-up bench on the schematic (not committed), and `signoff run signoff/activation.toml` on the extracted
layout of commit 4d38ec1 (signoff's own 20 samples), called the sixty-four-finger signoff run in doc/neuron.md. The
analysis is in doc/neuron.md, Slope under mismatch.

Sizing: M4, M6 and M6B sixty-four fingers of 5/0.35 um each in eight common-centroid rows (thirty-two before), MAT
sixteen fingers (eight), MBT sixteen (six), M1B and M2C four (two), CNG eighty fingers of 6/12 um (forty) and the
boost tail MATS sixteen fingers of 1.68/2 um (eight). M3 and M5 keep four fingers of 4/0.7 um and RZA its 0.42/6 um.
IBIAS's stand-in carries 790 fF (550 fF before), for the taller cell's column.

| Figure | Schematic | Signoff run, extracted |
|---|---|---|
| slope sigma at -40, 27, 85 C | 3.49, 3.11, 2.84 percent (4.43, 3.77, 3.32 before) | not printed by signoff |
| slope_mc values outside | 0 of 120 | 0 of 60; 1.160 to 1.370 V/uA, sample 10 at -40 C highest |
| untrimmed centre at code 8, 27 C | sigma 58.3 mV, 10 of 40 samples at code 0 or 15 | sigma 86.0 mV over the 20 samples, 8 at code 0 or 15 |
| centre_mc values outside | 26 of 120 | 22 of 60 |
| slope over the corners | 1.223 to 1.282 V/uA | 1.2225 to 1.2824 V/uA |
| centre over the corners | -5.71 to +5.99 mV | -5.71 to +5.99 mV |
| settling at most | 0.96 us (ff, 85 C) | 1.37 us (fs, 85 C) |
| supply at most | 1.844 uA | 1.844 uA |
| least phase margin of A and B | 56.6 and 38.4 degrees (premise, 800 fF on IBIAS) | 58.43 and 45.94 degrees |
| start-up, last 1 mV excursion at ss, -40 C | 54.4 us | 75.1 us; -7.36 mV at 80 us |

Tried on the way, each on the schematic with sixty-four fingers and the tails at the currents of the slope repair's
cell (MAT sixteen, MBT twelve): CNG kept at forty fingers left loop A 38.1 and loop B 33.9 degrees in the premise
(730 fF on IBIAS), because the gates of M4, M6 and M6B load NG beside CNG; CNG doubled gave 55.4 and 38.5 degrees
and, with MATS doubled, a start-up at ss, -40 C whose last 1 mV excursion came at 66.5 us. MBTS doubled as well left
ss, -40 C 277 mV from the centre at 80 us; RZA at 3 or 4 um and MAT at 24 or 32 fingers did not shorten the
start-up; MBT at sixteen fingers brought it to 54.4 us and at twenty to 48.8 us, with loop B at 38.4 and 38.0
degrees in the premise.

Outcome: taken. slope_mc holds in this draw, with sample 10 at -40 C 0.005 V/uA inside the row; its centre stands
at -67.6 mV at code 15 at 27 C, beyond the trim's range. The budget reads 2.6 + 2 x 3.49 + 3 = 12.6 percent against
10 percent, so the row still depends on the draw. The cell pays 13659 um2 of area (40004 um2 in all), 0.51 us of
settling on the extracted cell and about 5 us at the start-up bench's slowest point.
