# Tracking of the centre trim over temperature

The centre code of the neuron is searched at 27 C and held at every temperature. A threshold mismatch of a device in the centre branch or in a programming branch puts a current error on IN, the mismatch times the device's transconductance, which the code takes out at 27 C. That transconductance changes with temperature, and differently for the NMOS and the PMOS devices. A trim whose step does not change with it leaves part of the trimmed-out offset as drift.

Two trims are compared. The body trim of commit 107d1d8 consists of 1, 2, 4 and 8 units beside M3 on PG, each unit a pfet finger of 1.0/4 um (MT0 to MT3) and one of 0.42/4 um (ML0 to ML3), with drains on IN and sources on VDD. A bit moves the well of its group from VDD to FBB (7/8 of VDD), and branch Y carries a copy of the units. The current trim of commit 70c1a40 consists of a fixed sink MTS on NG against the legs MU0 to MU3 (1, 2, 4 and 8 units), which are mirrored from NG through MTN and the diode MTP and switched onto IN by MW0 to MW3.

## Run

The figures below come from `.venv/bin/python studies/trim_tracking.py --device M4 tt ss ff sf fs` and the same with `--device M3`, at commit 107d1d8 with cells/ and pastrimsizer/ as committed. The body trim ran on cells/neuron.spice, cells/biasref.spice and benches/trimmed.sp of that commit (IBIAS stand-in at 0.78 uA). The current trim ran on the same three files at commit 70c1a40 (IBIAS stand-in at 0.7 uA).

A threshold mismatch is emulated by a voltage source in series with the gate of every finger of M4 (the NMOS of the centre branch) or of M3 (its PMOS). The gates move to a node of their own, which the source holds above NG or PG by the shift. The shifts are -1.6, -0.8, 0, +0.8 and +1.6 mV. A positive shift makes M4 sink more current and M3 source less, and moves the untrimmed centre down.

Each shift is run at -40, 27 and 85 C at the five process corners. In every run the trimmed bench searches the bias code and then the centre code at 27 C, holds them, and prints the centre (OUT at zero input less VDD/2) at the run's temperature. The held code was the same at the three temperatures in every case. NG stood at 0.3055 V or more in all 300 runs, and no run was in the latched state of the loops. The run folders are written to build/studies/trim_tracking/.

The columns of the tables are defined as follows:

- Code 8 is the untrimmed centre, the figure `centre_code8_mv` at 27 C.
- Code is the centre code that the bench chose at 27 C and held.
- Drift at T is the centre at T less the centre at 27 C, less the same difference for the unshifted cell at the same point. It is the part of the drift that the shifted and trimmed offset adds.
- Share is that drift in percent of the offset that the shift adds at code 8. A positive share means that the trimmed centre moves back towards the untrimmed offset and the trim falls short. A negative share means that the trim overshoots.

## Body trim, threshold of M4 shifted

| Point | Shift (mV) | Code 8 (mV) | Code | Centre, -40 C (mV) | Centre, 27 C (mV) | Centre, 85 C (mV) | Drift, -40 C (mV) | Drift, 85 C (mV) | Share, -40 C (%) | Share, 85 C (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.6 | +39.34 | 4 | +3.42 | +3.58 | +3.52 | +2.44 | -2.29 | +6.1 | -5.7 |
| tt | -0.8 | +19.24 | 6 | +0.17 | +1.51 | +2.57 | +1.26 | -1.17 | +6.2 | -5.8 |
| tt | +0.0 | -0.91 | 8 | -3.51 | -0.91 | +1.32 | +0.00 | +0.00 |  |  |
| tt | +0.8 | -21.10 | 10 | -7.60 | -3.67 | -0.22 | -1.33 | +1.22 | +6.6 | -6.0 |
| tt | +1.6 | -41.30 | 13 | -3.55 | +1.84 | +6.67 | -2.79 | +2.60 | +6.9 | -6.4 |
| ss | -1.6 | +38.57 | 4 | +2.17 | +3.33 | +3.54 | +2.11 | -1.95 | +5.2 | -4.8 |
| ss | -0.8 | +18.35 | 6 | -1.31 | +0.86 | +2.03 | +1.09 | -1.00 | +5.4 | -4.9 |
| ss | +0.0 | -1.94 | 8 | -5.21 | -1.94 | +0.23 | +0.00 | +0.00 |  |  |
| ss | +0.8 | -22.27 | 11 | -0.90 | +3.49 | +6.74 | -1.13 | +1.08 | +5.6 | -5.3 |
| ss | +1.6 | -42.61 | 13 | -5.71 | -0.06 | +4.30 | -2.39 | +2.19 | +5.9 | -5.4 |
| ff | -1.6 | +40.16 | 4 | +3.83 | +3.69 | +4.24 | +2.58 | -2.49 | +6.4 | -6.2 |
| ff | -0.8 | +20.16 | 6 | +0.96 | +2.08 | +3.85 | +1.33 | -1.27 | +6.6 | -6.3 |
| ff | +0.0 | +0.11 | 8 | -2.34 | +0.11 | +3.15 | +0.00 | +0.00 |  |  |
| ff | +0.8 | -19.97 | 10 | -6.05 | -2.20 | +2.15 | -1.40 | +1.32 | +7.0 | -6.6 |
| ff | +1.6 | -40.05 | 13 | -1.49 | +3.91 | +9.79 | -2.96 | +2.84 | +7.4 | -7.1 |
| sf | -1.6 | +38.83 | 4 | +3.22 | +3.11 | +3.04 | +2.40 | -2.05 | +6.1 | -5.2 |
| sf | -0.8 | +19.06 | 6 | +0.29 | +1.34 | +2.27 | +1.24 | -1.05 | +6.2 | -5.3 |
| sf | +0.0 | -0.77 | 8 | -3.06 | -0.77 | +1.21 | +0.00 | +0.00 |  |  |
| sf | +0.8 | -20.64 | 10 | -6.83 | -3.22 | -0.14 | -1.31 | +1.10 | +6.6 | -5.5 |
| sf | +1.6 | -40.53 | 13 | -2.46 | +2.58 | +6.87 | -2.74 | +2.31 | +6.9 | -5.8 |
| fs | -1.6 | +40.25 | 4 | +1.97 | +3.90 | +8.23 | +2.10 | -2.26 | +5.1 | -5.5 |
| fs | -0.8 | +19.72 | 6 | -1.24 | +1.70 | +7.13 | +1.09 | -1.15 | +5.3 | -5.6 |
| fs | +0.0 | -0.86 | 8 | -4.89 | -0.86 | +5.73 | +0.00 | +0.00 |  |  |
| fs | +0.8 | -21.46 | 10 | -8.96 | -3.75 | +4.03 | -1.17 | +1.20 | +5.7 | -5.8 |
| fs | +1.6 | -42.08 | 13 | -4.66 | +1.75 | +10.87 | -2.38 | +2.54 | +5.8 | -6.2 |

## Body trim, threshold of M3 shifted

| Point | Shift (mV) | Code 8 (mV) | Code | Centre, -40 C (mV) | Centre, 27 C (mV) | Centre, 85 C (mV) | Drift, -40 C (mV) | Drift, 85 C (mV) | Share, -40 C (%) | Share, 85 C (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.6 | +21.40 | 6 | +0.10 | +4.06 | +6.71 | -1.36 | +0.42 | -6.1 | +1.9 |
| tt | -0.8 | +10.25 | 7 | -1.77 | +1.52 | +3.96 | -0.69 | +0.22 | -6.1 | +1.9 |
| tt | +0.0 | -0.91 | 8 | -3.51 | -0.91 | +1.32 | +0.00 | +0.00 |  |  |
| tt | +0.8 | -12.07 | 9 | -5.12 | -3.22 | -1.21 | +0.70 | -0.22 | -6.3 | +2.0 |
| tt | +1.6 | -23.23 | 11 | +2.29 | +3.48 | +5.35 | +1.41 | -0.36 | -6.3 | +1.6 |
| ss | -1.6 | +20.92 | 6 | -1.06 | +3.83 | +6.61 | -1.63 | +0.61 | -7.1 | +2.7 |
| ss | -0.8 | +9.49 | 7 | -3.20 | +0.89 | +3.36 | -0.82 | +0.31 | -7.2 | +2.7 |
| ss | +0.0 | -1.94 | 8 | -5.21 | -1.94 | +0.23 | +0.00 | +0.00 |  |  |
| ss | +0.8 | -13.38 | 10 | +1.70 | +4.07 | +5.93 | +0.90 | -0.30 | -7.9 | +2.7 |
| ss | +1.6 | -24.81 | 11 | +0.02 | +1.53 | +3.06 | +1.76 | -0.63 | -7.7 | +2.8 |
| ff | -1.6 | +21.87 | 6 | +0.54 | +4.18 | +7.52 | -1.20 | +0.30 | -5.5 | +1.4 |
| ff | -0.8 | +10.99 | 7 | -0.97 | +2.09 | +5.28 | -0.61 | +0.16 | -5.6 | +1.5 |
| ff | +0.0 | +0.11 | 8 | -2.34 | +0.11 | +3.15 | +0.00 | +0.00 |  |  |
| ff | +0.8 | -10.76 | 9 | -3.57 | -1.74 | +1.13 | +0.62 | -0.16 | -5.7 | +1.5 |
| ff | +1.6 | -21.64 | 10 | -4.67 | -3.48 | -0.78 | +1.26 | -0.33 | -5.8 | +1.5 |
| sf | -1.6 | +21.65 | 6 | +0.61 | +4.34 | +6.80 | -1.44 | +0.48 | -6.4 | +2.1 |
| sf | -0.8 | +10.44 | 7 | -1.30 | +1.72 | +3.95 | -0.73 | +0.25 | -6.5 | +2.2 |
| sf | +0.0 | -0.77 | 8 | -3.06 | -0.77 | +1.21 | +0.00 | +0.00 |  |  |
| sf | +0.8 | -11.99 | 9 | -4.70 | -3.15 | -1.42 | +0.74 | -0.25 | -6.6 | +2.2 |
| sf | +1.6 | -23.21 | 11 | +2.69 | +3.49 | +4.99 | +1.49 | -0.48 | -6.7 | +2.1 |
| fs | -1.6 | +21.31 | 6 | -1.84 | +3.68 | +10.77 | -1.49 | +0.51 | -6.7 | +2.3 |
| fs | -0.8 | +10.23 | 7 | -3.43 | +1.35 | +8.20 | -0.75 | +0.26 | -6.8 | +2.4 |
| fs | +0.0 | -0.86 | 8 | -4.89 | -0.86 | +5.73 | +0.00 | +0.00 |  |  |
| fs | +0.8 | -11.94 | 9 | -6.21 | -2.95 | +3.37 | +0.77 | -0.27 | -7.0 | +2.4 |
| fs | +1.6 | -23.01 | 11 | +1.74 | +4.11 | +10.21 | +1.66 | -0.48 | -7.5 | +2.2 |

## Current trim of commit 70c1a40, threshold of M4 shifted

| Point | Shift (mV) | Code 8 (mV) | Code | Centre, -40 C (mV) | Centre, 27 C (mV) | Centre, 85 C (mV) | Drift, -40 C (mV) | Drift, 85 C (mV) | Share, -40 C (%) | Share, 85 C (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.6 | +36.47 | 3 | -7.79 | -2.48 | +2.21 | +1.75 | -0.06 | +4.9 | -0.2 |
| tt | -0.8 | +18.58 | 6 | -2.79 | +3.30 | +7.76 | +0.97 | -0.28 | +5.4 | -1.6 |
| tt | +0.0 | +0.59 | 8 | -6.47 | +0.59 | +5.34 | +0.00 | +0.00 |  |  |
| tt | +0.8 | -17.48 | 10 | -10.04 | -2.04 | +2.87 | -0.94 | +0.16 | +5.2 | -0.9 |
| tt | +1.6 | -35.61 | 13 | -6.46 | +2.58 | +7.44 | -1.99 | +0.11 | +5.5 | -0.3 |
| ss | -1.6 | +31.97 | 4 | -9.11 | -1.34 | +4.23 | +2.28 | -0.28 | +6.3 | -0.8 |
| ss | -0.8 | +13.93 | 6 | -10.90 | -2.24 | +3.34 | +1.39 | -0.27 | +7.7 | -1.5 |
| ss | +0.0 | -4.19 | 8 | -14.24 | -4.19 | +1.66 | +0.00 | +0.00 |  |  |
| ss | +0.8 | -22.40 | 11 | -8.57 | +2.59 | +8.25 | -1.11 | -0.20 | +6.1 | +1.1 |
| ss | +1.6 | -40.67 | 13 | -11.94 | +0.44 | +6.35 | -2.33 | +0.06 | +6.4 | -0.2 |
| ff | -1.6 | +39.53 | 3 | -0.35 | +3.50 | +8.50 | +1.61 | -0.40 | +4.5 | -1.1 |
| ff | -0.8 | +21.79 | 5 | -4.27 | +0.37 | +5.67 | +0.82 | -0.10 | +4.6 | -0.6 |
| ff | +0.0 | +3.95 | 7 | -8.48 | -3.01 | +2.38 | +0.00 | +0.00 |  |  |
| ff | +0.8 | -13.96 | 10 | -6.20 | +0.22 | +6.09 | -0.96 | +0.48 | +5.3 | -2.7 |
| ff | +1.6 | -31.94 | 13 | -4.20 | +3.18 | +9.09 | -1.91 | +0.51 | +5.3 | -1.4 |
| sf | -1.6 | +32.57 | 2 | -5.12 | -1.88 | +1.32 | +3.85 | -1.42 | +10.9 | -4.0 |
| sf | -0.8 | +14.93 | 5 | -7.02 | -2.00 | +1.84 | +2.07 | -0.78 | +11.6 | -4.4 |
| sf | +0.0 | -2.80 | 8 | -9.88 | -2.80 | +1.82 | +0.00 | +0.00 |  |  |
| sf | +0.8 | -20.60 | 12 | -7.24 | +2.07 | +7.43 | -2.22 | +0.74 | +12.5 | -4.1 |
| sf | +1.6 | -38.46 | 15 | -10.24 | +1.00 | +7.14 | -4.15 | +1.52 | +11.6 | -4.3 |
| fs | -1.6 | +42.36 | 4 | -7.89 | +0.40 | +12.89 | +0.00 | +1.12 | +0.0 | +3.1 |
| fs | -0.8 | +24.19 | 6 | -4.48 | +3.49 | +15.16 | +0.32 | +0.30 | +1.8 | +1.6 |
| fs | +0.0 | +5.91 | 7 | -12.54 | -4.25 | +7.13 | +0.00 | +0.00 |  |  |
| fs | +0.8 | -12.45 | 9 | -10.60 | -2.14 | +10.00 | -0.18 | +0.76 | +1.0 | -4.1 |
| fs | +1.6 | -30.88 | 11 | -8.65 | -0.17 | +11.37 | -0.19 | +0.16 | +0.5 | -0.4 |

## Current trim of commit 70c1a40, threshold of M3 shifted

| Point | Shift (mV) | Code 8 (mV) | Code | Centre, -40 C (mV) | Centre, 27 C (mV) | Centre, 85 C (mV) | Drift, -40 C (mV) | Drift, 85 C (mV) | Share, -40 C (%) | Share, 85 C (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.6 | +25.46 | 5 | -5.50 | +2.88 | +9.06 | -1.32 | +1.43 | -5.3 | +5.7 |
| tt | -0.8 | +13.04 | 6 | -9.70 | -2.02 | +3.54 | -0.63 | +0.81 | -5.0 | +6.5 |
| tt | +0.0 | +0.59 | 8 | -6.47 | +0.59 | +5.34 | +0.00 | +0.00 |  |  |
| tt | +0.8 | -11.88 | 10 | -2.51 | +3.78 | +7.52 | +0.77 | -1.01 | -6.1 | +8.1 |
| tt | +1.6 | -24.38 | 11 | -6.21 | -0.68 | +2.35 | +1.53 | -1.72 | -6.1 | +6.9 |
| ss | -1.6 | +21.23 | 5 | -13.66 | -2.80 | +4.44 | -0.81 | +1.39 | -3.2 | +5.5 |
| ss | -0.8 | +8.53 | 7 | -9.33 | +0.96 | +7.25 | -0.24 | +0.44 | -1.9 | +3.5 |
| ss | +0.0 | -4.19 | 8 | -14.24 | -4.19 | +1.66 | +0.00 | +0.00 |  |  |
| ss | +0.8 | -16.95 | 10 | -9.48 | -0.05 | +4.80 | +0.62 | -1.00 | -4.8 | +7.8 |
| ss | +1.6 | -29.71 | 12 | -4.75 | +4.12 | +8.00 | +1.18 | -1.97 | -4.6 | +7.7 |
| ff | -1.6 | +28.27 | 4 | -6.67 | +0.29 | +7.44 | -1.49 | +1.76 | -6.1 | +7.2 |
| ff | -0.8 | +16.13 | 6 | -4.07 | +2.12 | +8.29 | -0.72 | +0.78 | -6.0 | +6.4 |
| ff | +0.0 | +3.95 | 7 | -8.48 | -3.01 | +2.38 | +0.00 | +0.00 |  |  |
| ff | +0.8 | -8.24 | 9 | -5.81 | -1.04 | +3.87 | +0.70 | -0.48 | -5.8 | +4.0 |
| ff | +1.6 | -20.46 | 11 | -2.63 | +1.29 | +5.16 | +1.55 | -1.52 | -6.3 | +6.2 |
| sf | -1.6 | +22.28 | 4 | -7.01 | +0.06 | +5.25 | +0.02 | +0.57 | +0.1 | +2.3 |
| sf | -0.8 | +9.76 | 6 | -8.20 | -1.24 | +3.62 | +0.13 | +0.24 | +1.0 | +1.9 |
| sf | +0.0 | -2.80 | 8 | -9.88 | -2.80 | +1.82 | +0.00 | +0.00 |  |  |
| sf | +0.8 | -15.38 | 11 | -5.24 | +2.00 | +6.23 | -0.15 | -0.39 | +1.2 | +3.1 |
| sf | +1.6 | -27.98 | 13 | -6.08 | +1.07 | +4.96 | -0.06 | -0.73 | +0.2 | +2.9 |
| fs | -1.6 | +30.49 | 5 | -10.68 | -0.03 | +13.49 | -2.35 | +2.15 | -9.6 | +8.7 |
| fs | -0.8 | +18.21 | 6 | -11.71 | -2.19 | +10.57 | -1.23 | +1.39 | -10.0 | +11.3 |
| fs | +0.0 | +5.91 | 7 | -12.54 | -4.25 | +7.13 | +0.00 | +0.00 |  |  |
| fs | +0.8 | -6.41 | 9 | -2.73 | +4.05 | +15.01 | +1.51 | -0.41 | -12.3 | +3.4 |
| fs | +1.6 | -18.75 | 10 | -3.21 | +2.34 | +12.49 | +2.73 | -1.23 | -11.1 | +5.0 |

The centre at 27 C is what the nearest code leaves. The drift columns do not contain it.

## Result

The body trim leaves +5.1 to +7.4 percent of a trimmed-out offset of M4 at -40 C, where it falls short, and -4.8 to -7.1 percent at 85 C, where it overshoots. Of an offset of M3 it leaves -5.5 to -7.9 percent at -40 C and +1.4 to +2.8 percent at 85 C. Over the five corners the share changes by at most 1.0 percentage point between the shifts at one point and one temperature, so the drift scales with the offset. For the untrimmed centres of up to 42.6 mV in the tables the drift is at most 2.96 mV.

The current trim leaves 0.0 to +12.5 percent of an offset of M4 at -40 C and -4.4 to +3.1 percent at 85 C, and -12.3 to +1.2 percent of an offset of M3 at -40 C and +1.9 to +11.3 percent at 85 C. Its share depends on the corner (at sf, -40 C, +10.9 to +12.5 percent of an offset of M4, at fs, -40 C, 0.0 to +1.8 percent) and, at fs, 85 C, on the sign of the offset.

With the body trim the largest share over both devices, both ends and five corners is 7.9 percent, against 12.5 percent with the current trim. The two fingers of a unit are two bins of the kit's models whose steps move over temperature in opposite ways: units of three fingers of 0.42/4 um alone left up to 15.2 percent of an offset of M4, and units of one finger of 1.0/4 um up to 10.7 percent of an offset of M3 (doc/neuron.md, Trim units).

The shift emulates a threshold mismatch of M4 or M3 alone. An offset from a mismatch of the current factor or of the amplifiers changes with temperature in its own way, which these runs do not cover. In the 20 mismatch samples of the signoff run at commit 107d1d8 some samples inside the trim's range drift by more than the shares above (doc/neuron.md, Centre).
