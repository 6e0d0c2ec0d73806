# Mismatch sizing of the neuron

The covering run of review findings F4 (the programming pairs' mismatch moves the slope beyond the window), G3 (the
PMOS can't be both matched and biased below the rail) and G5 (large programming devices cost supply, and the slope
budget does not close). Two studies, both on the schematic at commit f2af475:

    .venv/bin/python studies/mismatch_budget.py --jobs 8
    .venv/bin/python studies/mismatch_budget.py --jobs 8 --change M4:fingers=4 --change M6:fingers=4 \
        --change M6B:fingers=4 --change MAT:fingers=1 --change MBT:fingers=1 --change M1B:fingers=1
    .venv/bin/python studies/mismatch_sizing.py --jobs 8

The first gives each device's share of the spreads for the chosen cell, the second for the cell of commit 1967d10
("before"), and the third runs every sizing tried in 20 samples. "The signoff run" below is `signoff run
signoff/activation.toml` on the extracted cell of commit f2af475.

## Where the spread comes from

The kit draws mismatch as a threshold shift alone, of sigma A/sqrt(W L) a finger, with A = 5.456 mV um for
nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt (sw_mm_vth0 in the kit's models_global.spice). The budget study puts
a source of plus and minus 1 mV in series with the gates of one device at a time and reads the centre at code 8 and
the slope where OUT crosses half supply (as after a trim) at tt and -40, 27 and 85 C. Each share is the sensitivity
times the device's own sigma, and independent shares add as squares. The drift is what is left of a share at -40 C
when the code found at 27 C is held, S(-40 C) - S(27 C) r(-40 C), with r the trim step at -40 C over that at 27 C.

| Device | Fingers (before, chosen) | Threshold sigma (mV) | Centre a mV (mV) | Centre share at 27 C (mV) | Drift share at -40 C (mV) | Slope share at -40 C (percent) |
|---|---|---|---|---|---|---|
| M4 | 4, 16 | 2.062, 1.031 | -25.2, -26.2 | 52.0, 27.0 | 3.35, 2.17 | 2.95, 1.60 |
| M6B | 4, 16 | 2.062, 1.031 | +25.2, +26.2 | 52.0, 27.0 | 3.35, 2.17 | 3.12, 1.65 |
| M6 | 4, 16 | 2.062, 1.031 | +0.04, +0.04 | 0.07, 0.04 | 0.01, 0.01 | 6.07, 3.24 |
| M3 | 4, 4 | 3.254 | -13.9 | 45.4, 45.1 | 2.80, 2.78 | 2.96, 2.94 |
| M5 | 4, 4 | 3.254 | +13.9 | 45.4, 45.1 | 2.80, 2.78 | 2.40, 2.39 |
| MB3 to MB6, amplifier B's mirror | 1 | 5.445 | about 0.66 | 3.5 to 3.7 each | 0.35 to 0.40 each | 0.17 to 0.19 each |
| MT3 and its copy MY8 | 8 | 1.925 | 1.82 | 3.5 each | 0.31 each | 0.04 and 0.22 |
| all devices | | | | 98.2, 75.1 | 6.25, 5.07 | 8.44, 5.61 |

The other devices' shares are below these. At 27 C the slope shares of all devices add to 6.92 and 4.73 percent.
A threshold offset of M4 or M6B moves the current on IN by gm ΔVt, and the centre by gm ΔVt R, where R is 1.25
Mohm, set by the slope row. By hand, for a device in weak inversion gm/Id is 1/(n UT), 25.8 per V at 27 C with
n = 1.5, so 0.78 uA and 1.25 Mohm give 25.1 mV of centre a mV, against 25.2 mV read for M4. M6 leaves the centre
alone, because it moves M4 and M6B alike, but it moves the standing current of both branches and so the slope.

The shares are linear at the nominal operating point. Against the 20 drawn samples of the sizing study the slope
reads 8.45, 6.98 and 6.10 percent at -40, 27 and 85 C before (the budget: 8.44, 6.92 and 5.93) and 5.23, 4.40 and
3.85 percent in the chosen cell (5.61, 4.73 and 4.14). The untrimmed centre's sample deviation at code 8 is 107.4 mV
before (the budget: 98.2 mV) and 52.9 mV in the chosen cell (75.1 mV). 20 samples give a deviation within about 16
percent of its true value at one sigma, and the chosen cell's own draw on the extracted netlist reads 79.5 mV
(doc/mismatch_samples.md).

## The sizings tried

Each sizing changes only the fingers of M4, M6 and M6B (one size, so that M4 copies IBIAS one to one), of the devices
mirrored from NG (amplifier A's tail MAT, amplifier B's tail MBT and the follower chain's bias M1B), and of M3 and M5
(one size). Every finger keeps its 5/0.35 um (NMOS) or 4/0.7 um (PMOS). Corners are tt, ss, ff, sf and fs at -40, 27
and 85 C without mismatch, and samples are seeds 1 to 20 at tt. Settling is on the schematic, which lacks the wiring:
the extracted cell settles two to three times slower (0.43 against 0.15 us before). Values outside a row are in bold. The
corner figures of the cell before read the trim's signoff run on the extracted cell to the digits printed (slope
1.248 to 1.297 V/uA, centre -5.21 to +5.73 mV, supply 1.882 uA), because the extraction is capacitance only and these
are DC figures. Those of the chosen cell read the signoff run at commit f2af475 the same way.

| Sizing | M4, M6, M6B (fingers) | MAT, MBT, M1B (fingers) | M3, M5 (fingers) | Slope over corners (V/uA) | Centre over corners (mV) | Supply at most (uA) | Settling at most (us) | PG margin at fs, 85 C (V) | Slope sigma at -40, 27, 85 C (percent) | Slope values outside (of 60) | Untrimmed centre sigma at 27 C (mV) | Samples at code 0 or 15 | Centre values outside (of 60) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | 4 | 1, 1, 1 | 4 | 1.248 to 1.297 | -5.21 to +5.73 | 1.882 | 0.15 | 0.092 | 8.45, 6.98, 6.10 | **7** | 107.4 | **10** | **32** |
| nmos_x2 | 8 | 1, 1, 1 | 4 | 1.240 to 1.290 | -4.22 to +7.12 | 1.854 | 0.26 | 0.092 | 6.40, 5.34, 4.64 | **6** | 67.8 | **8** | **21** |
| nmos_x4 | 16 | 1, 1, 1 | 4 | 1.232 to 1.286 | -3.52 to **+10.69** | 1.845 | 1.29 | 0.092 | 4.80, 3.97, 3.45 | **1** | 47.3 | **4** | **13** |
| nmos_x8 | 32 | 1, 1, 1 | 4 | 1.221 to 1.284 | -2.93 to **+18.26** | 1.853 | **2.99** | 0.093 | 4.59, 3.95, 3.44 | **1** | 72.3 | **12** | **21** |
| nmos_x4_pmos_x2 | 16 | 1, 1, 1 | 8 | 1.134 to 1.175 | -3.36 to **+22.01** | 1.835 | 1.53 | 0.057 | 4.91, 4.01, 3.44 | **9** | 48.4 | **9** | **14** |
| nmos_mirrored_x2 | 8 | 2, 2, 2 | 4 | 1.240 to 1.290 | -5.36 to +5.73 | 1.883 | 0.24 | 0.092 | 6.08, 5.01, 4.32 | **5** | 64.5 | **7** | **25** |
| nmos_mirrored_x4 | 16 | 4, 4, 4 | 4 | 1.236 to 1.286 | -5.51 to +5.74 | 1.884 | 0.50 | 0.092 | 5.50, 4.68, 4.13 | **3** | 51.3 | **5** | **16** |
| nmos_mirrored_x8 | 32 | 8, 8, 8 | 4 | 1.231 to 1.284 | -5.63 to +5.76 | 1.884 | **2.16** | 0.092 | 4.92, 4.22, 3.74 | **2** | 67.9 | **9** | **24** |
| chosen | 16 | 8, 4, 4 | 4 | 1.236 to 1.286 | -5.51 to +5.74 | 1.906 | 0.34 | 0.092 | 5.23, 4.40, 3.85 | **2** | 52.9 | **5** | **16** |

What the runs show:
- Widening M4, M6 and M6B alone leaves the devices mirrored from NG with a half, a quarter and an eighth of their
  current, because NG falls as M6 widens. Amplifier B's gain falls with its tail, and the centre at fs, 85 C, which
  is amplifier B's offset at code 8, grows to +10.69 and +18.26 mV. Amplifier A's tail falls too, and the settling
  grows to 1.29 and 2.99 us. The mirrored sizings keep the corners' centre within -5.63 to +5.76 mV.
- M4's drain is on IN, and its gate-drain capacitance couples IN's full swing into NG, which amplifier A must bring
  back. The settling grows from 0.15 us before to 0.50 us with four times the NMOS and to 2.16 us, beyond the row,
  with eight times, on the schematic alone. With amplifier A's tail doubled as well (MAT at eight fingers, the chosen
  cell) it is 0.34 us, for 22 nA more supply at fs, 85 C.
- A wider M3 and M5 lowers PG's margin to VDD at fs, 85 C from 0.092 to 0.057 V, where amplifier B loses gain and the
  centre reads +22.01 mV, and moves the whole slope down to 1.134 to 1.175 V/uA, so that 9 of 60 samples fall below
  the row.

## Why neither row closes

The slope and the centre under mismatch are set by the same four devices, and the PMOS pair can't grow. M3's length
sets gds3, about three quarters of the conductance that sets the slope at the standing current (1/(gds3 + gds4) at
0.78 uA is 1.26 V/uA at tt, 27 C), and the standing current is bound by the supply row (1.906 uA against 2 uA at fs,
85 C in the signoff run): a longer M3 raises the slope beyond its window unless the current rises with it. A wider M3
lowers PG's margin and the slope (nmos_x4_pmos_x2 above), so four fingers of 4/0.7 um stay, as in the earlier study
of PG's headroom (doc/neuron.md, Length of M3 and M5). Their shares are then fixed: 63.7 mV of the untrimmed centre
and 3.79 percent of slope at -40 C, M3 and M5 together. The NMOS devices can grow until the settling row stops them,
and their shares fall as the square root of their area.

Slope. The slope budget is the corner residue, the spread of 20 samples and the reference's 3 percent, against 10
percent (doc/neuron.md, Slope under mismatch). With no NMOS share at all, the PMOS share alone gives 2 x 3.79 = 7.6
percent for 20 samples, and with the corner residue of +2.9 percent and the reference's 3 percent 13.5 percent. The
chosen cell's budget reads 2.9 + 2 x 4.84 + 3 = 15.6 percent (the signoff run). In the signoff run 1 of 60 values
lies outside (sample 9, 1.109 V/uA at -40 C). The row is out of reach in this circuit.

Centre. The 4-bit trim spans -71.2 to +59.7 mV about code 8 at tt, 27 C (the signoff run), with a step of 8.7 mV
that the centre row's budget needs (half a step, the nominal drift and a sample's drift within 10 mV). The PMOS share
alone is a sigma of 63.7 mV, so about a third of all samples lie beyond the range. Inside it, the code held from 27 C
leaves each device's share drifting on its own, so a sample's drift does not follow its net offset: the budget gives
the drift to -40 C a sigma of 5.07 mV beside the nominal cell's -2.7 mV at tt, -40 C (-3.67 mV, against -0.93 mV at
27 C, in the signoff run). The 12 samples of the signoff run whose code lies between 1 and 14 drift by an rms of
3.39 mV beyond the nominal drift (1.80 mV to 85 C), uncorrelated with their untrimmed offsets (a correlation of
-0.19, doc/mismatch_samples.md). Half a step, the nominal drift and two sigma of drift make 4.4 + 2.7 + 10.1 = 17.2 mV
against 10 mV, so the drift alone asks for shares about three times smaller, an untrimmed sigma of about 20 mV, and
the range asks for about the same. The PMOS pair alone gives 63.7 mV. The row is out of reach in this circuit.

Not tried, with the reason:
- Trim units of M3's own length, so that moving current between M3 and the units leaves the PMOS conductance and so
  the slope unmoved by M3 and M5's mismatch. By hand: a unit of 0.42/0.7 um at M3's gate drive carries 0.6/22.9 of
  M3's 0.61 uA, about 16 nA, on 0.29 um2, whose threshold sigma of 20 mV is about 36 percent of its current (at M3's
  gm/Id of 18.1 per V, 13.9 mV a mV over 1.25 Mohm and 0.61 uA). The step at the middle code would then have a
  sigma of more than one step (sqrt(15) x 36 percent of a unit). The units stay at L 4 um (doc/neuron.md, Trim units).
- A larger standing current with longer devices: the supply row leaves 0.09 uA at fs, 85 C.
- Circuits that would close the rows are changes of the architecture, not sizings: a conductance on IN that carries
  no standing current, so that M3 and M4 may be long, or a trim with more range and closer tracking. None is
  reviewed or built.
