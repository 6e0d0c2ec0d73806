# Mismatch sizing, attempt 1: M4, M6 and M6B four times as large, alone

Record of one attempt at the rows slope_mc and centre_mc (neuron mismatch-sizing issue). Run:
`.venv/bin/python studies/mismatch_sizing.py --sizing nmos_x4 --jobs 8` at commit f2af475, on the schematic, with 20
samples (seeds 1 to 20) at tt, -40, 27 and 85 C, codes found at 27 C and held. The analysis is in
doc/mismatch_sizing.md.

Sizing: M4, M6 and M6B sixteen fingers of 5/0.35 um each (four before). Every other device is as at commit 1967d10.

| Figure | Value |
|---|---|
| slope sigma at -40, 27, 85 C | 4.80, 3.97, 3.45 percent (8.45, 6.98, 6.10 before) |
| slope_mc values outside | 1 of 60 (1.111 V/uA at -40 C) |
| untrimmed centre at code 8, 27 C | sigma 47.3 mV, -141.7 to +62.4 mV, 4 samples at code 0 or 15 |
| centre_mc values outside | 13 of 60 |
| centre over the corners | -3.52 to +10.69 mV: fs, 85 C misses the centre row |
| settling at most | 1.29 us (sf, -40 C) |
| supply at most | 1.845 uA (fs, 85 C) |

Outcome: rejected. NG falls as M6 widens, so the devices mirrored from NG (the amplifiers' tails MAT and MBT and the
follower bias M1B) carry a quarter of their current. Amplifier B's gain falls, and its offset at fs, 85 C moves the
centre out of its row, while amplifier A's slower recovery lengthens the settling.
