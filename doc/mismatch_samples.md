# Twenty samples at tt with the chosen codes

The covering run of review finding R2 (mismatch alone exceeds the trim range) and of the centre_mc and slope_mc rows
for the cell of the mismatch sizing. Command, at commit f2af475, after `make all` and a `signoff run` that extracted
the layout:

    signoff sim signoff/activation.toml trimmed --samples 20 --corner tt

It runs the trimmed bench on the extracted netlist, samples 1 to 20 of signoff's own draw, at -40, 27 and 85 C, with
the bias and centre codes searched at 27 C and held. The table is read from each sample's run.log (the code, the
untrimmed centre at code 8 at 27 C, the centre with the code held and the slope at each temperature). The samples
and figures are those of the signoff run at the same commit. Figures outside a row are in bold.

R2 asks that no sample take code 0 or 15 with its centre outside the row at 27 C. 8 of the 20 do: the untrimmed
centre at code 8 has a mean of +15.3 mV and a sample deviation of 79.5 mV, from -96.7 to +158.1 mV, against a
range of -71.2 to +59.7 mV about code 8 (codes 0 and 15 of the nominal cell at tt, 27 C, in the same run). Of the 12
samples inside the range, sample 16 (code 1, seven steps from code 8) reads -10.14 mV at -40 C. Sample 9 reads a
slope of 1.109 V/uA at -40 C, below the row's 1.125 V/uA, and no other sample leaves the slope window.

The 12 samples whose code lies between 1 and 14 move from 27 to -40 C by their centre's change less the nominal
cell's (-3.67 mV at -40 C against -0.93 mV at 27 C): from -5.86 mV (sample 8) to +3.79 mV (sample 7), an rms of
3.39 mV, and to 85 C an rms of 1.80 mV. These drifts do not follow the samples' untrimmed offsets (a correlation of
-0.19 at -40 C): sample 8 drifts -5.86 mV from +12.5 mV, sample 2 +0.03 mV from -10.6 mV. The code held from 27 C
cancels the sum of the devices' offsets, and each device's share drifts on its own (doc/mismatch_sizing.md).

| Sample | Code | Untrimmed at code 8, 27 C (mV) | Centre -40 C (mV) | Centre 27 C (mV) | Centre 85 C (mV) | Slope -40 C (V/uA) | Slope 27 C (V/uA) | Slope 85 C (V/uA) | R2 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | +133.5 | **+58.88** | **+66.38** | **+69.82** | 1.202 | 1.205 | 1.202 | code at an end, centre outside |
| 2 | 9 | -10.6 | -2.67 | +0.04 | +2.82 | 1.268 | 1.268 | 1.262 |  |
| 3 | 0 | +108.4 | **+32.67** | **+37.40** | **+39.53** | 1.186 | 1.196 | 1.199 | code at an end, centre outside |
| 4 | 0 | +158.1 | **+80.47** | **+87.28** | **+90.07** | 1.183 | 1.186 | 1.182 | code at an end, centre outside |
| 5 | 11 | -24.4 | +3.91 | +3.41 | +4.83 | 1.320 | 1.313 | 1.302 |  |
| 6 | 12 | -33.0 | -3.07 | +2.60 | +7.43 | 1.260 | 1.265 | 1.262 |  |
| 7 | 1 | +58.2 | -2.17 | -3.22 | -4.72 | 1.314 | 1.305 | 1.295 |  |
| 8 | 7 | +12.5 | -7.20 | +1.40 | +6.30 | 1.285 | 1.277 | 1.268 |  |
| 9 | 6 | +21.6 | -6.89 | -0.88 | +2.35 | **1.109** | 1.141 | 1.157 |  |
| 10 | 15 | -94.7 | **-31.07** | **-35.07** | **-35.41** | 1.347 | 1.339 | 1.326 | code at an end, centre outside |
| 11 | 1 | +62.3 | -6.87 | +0.75 | +4.45 | 1.220 | 1.225 | 1.224 |  |
| 12 | 15 | -95.4 | **-35.53** | **-35.05** | **-33.12** | 1.281 | 1.283 | 1.279 | code at an end, centre outside |
| 13 | 10 | -18.5 | -5.82 | -2.24 | +0.03 | 1.236 | 1.240 | 1.238 |  |
| 14 | 10 | -19.9 | -6.79 | -2.16 | +1.45 | 1.161 | 1.180 | 1.187 |  |
| 15 | 7 | +14.6 | -3.39 | +0.37 | +3.48 | 1.274 | 1.275 | 1.271 |  |
| 16 | 1 | +54.6 | **-10.14** | -2.85 | +0.86 | 1.251 | 1.253 | 1.251 |  |
| 17 | 0 | +153.5 | **+81.94** | **+87.40** | **+88.70** | 1.229 | 1.222 | 1.214 | code at an end, centre outside |
| 18 | 15 | -74.8 | **-24.85** | **-15.36** | -8.18 | 1.155 | 1.179 | 1.189 | code at an end, centre outside |
| 19 | 15 | -96.7 | **-39.09** | **-35.43** | **-31.41** | 1.248 | 1.256 | 1.254 | code at an end, centre outside |
| 20 | 8 | -2.7 | -8.54 | -2.70 | +1.22 | 1.248 | 1.254 | 1.252 |  |
