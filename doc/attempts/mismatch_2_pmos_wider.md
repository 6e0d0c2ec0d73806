# Mismatch sizing, attempt 2: M3 and M5 twice as wide, beside four times the NMOS

Record of one attempt at the rows slope_mc and centre_mc (neuron mismatch-sizing issue). Run:
`.venv/bin/python studies/mismatch_sizing.py --sizing nmos_x4_pmos_x2 --jobs 8` at commit f2af475, on the
schematic, with 20 samples (seeds 1 to 20) at tt, -40, 27 and 85 C, codes found at 27 C and held. The analysis is in
doc/mismatch_sizing.md.

Sizing: M3 and M5 eight fingers of 4/0.7 um each (four before), M4, M6 and M6B sixteen fingers of 5/0.35 um each.
Every other device is as at commit 1967d10.

| Figure | Value |
|---|---|
| slope sigma at -40, 27, 85 C | 4.91, 4.01, 3.44 percent |
| slope over the corners | 1.134 to 1.175 V/uA (1.248 to 1.297 before) |
| slope_mc values outside | 9 of 60, all below 1.125 V/uA |
| untrimmed centre at code 8, 27 C | sigma 48.4 mV, -121.6 to +68.7 mV, 9 samples at code 0 or 15 |
| centre_mc values outside | 14 of 60 |
| PG's margin to VDD at fs, 85 C | 0.057 V (0.092 V before) |
| centre over the corners | -3.36 to +22.01 mV: fs, 85 C misses the centre row |
| settling at most | 1.53 us (sf, -40 C) |
| supply at most | 1.835 uA (fs, 85 C) |

Outcome: rejected. The wider PMOS needs less gate drive, PG moves toward VDD where amplifier B loses gain, and the
whole slope moves down, so the samples leave the window at its lower end. M3's length can't grow either, because
it sets three quarters of the conductance at IN and the supply row bounds the current.
