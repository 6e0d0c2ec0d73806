# Bend, attempt 1: the followers' diodes on the taps Q1 and Q3

Record of the attempt taken into the cell (neuron bend issue), for the rows worst_deviation and worst_deviation_mc. Runs: `signoff run signoff/activation.toml` on the cell of commit c3a71c8 (the bend's signoff run, on the extracted layout, signoff's own 20 samples at tt), and `.venv/bin/python studies/bend.py --extracted` on its netlists (doc/bend.md). The plan is doc/bend_plan.md.

Change: each follower's gate comes from a diode matched to it whose source sits on a tap of the divider, Q1 at VDD/4 for M2 (nfet 0.42/19 um) and Q3 at 3VDD/4 for M1 (pfet 0.42/6 um, with M1D, each in a well tied to its source), both diodes fed from one NMOS mirror on NG (M1B, and M2C turned by MPD and M2B), with CB2 on M2's gate, in place of diode stacks referred to the rails.

| Figure | Signoff run at commit f2af475 (before) | The bend's signoff run |
|---|---|---|
| worst_deviation, greatest over the 21 items | 174.6 mV (fs, -40 C), 8 items outside | 23.5 mV (fs, -40 C), none outside |
| worst_deviation_mc, greatest over 60 items | 150.4 mV, 30 items outside | 117.6 mV (sample 3, -40 C), 6 items outside |
| worst_deviation_mc in the 14 samples whose centre the trim brings within the row at 27 C | not read | at most 31.5 mV (sample 20, -40 C) |
| centre_mc items outside | 24 of 60 | 18 of 60 |
| slope_mc items outside | 1 of 60 | none |
| settling at most | 0.79 us | 0.73 us (ss_rlow, 85 C) |
| supply at most | 1.906 uA | 1.862 uA (fs, 85 C) |

The samples of the two runs are not the same dies: the kit's mismatch is drawn device by device in the order of the extracted netlist, and the change adds and removes devices.

Outcome: taken. worst_deviation holds at every item. worst_deviation_mc is unmet, and every item outside lies in samples 3 and 8, whose centre at 27 C stands at -109.4 and +76.9 mV, beyond the trim's range, so that no code brings it into the row. At zero input the logistic is at VDD/2, so a sample's worst deviation is at least its centre's offset, and the row can't hold for such a sample whatever the bend. Four more samples (4, 12, 16 and 19) keep a centre outside the row at 27 C, within 45.9 mV, and read at most 50.4 mV. The 14 samples whose centre the trim brings within the row read at most 31.5 mV. The cause is the centre's spread, which centre_mc records as out of reach in this circuit with its analysis (doc/mismatch_sizing.md) and four attempts (doc/attempts/mismatch_1_nmos_alone.md to mismatch_4_chosen.md), each of which narrowed that spread without bringing it within the trim's range.
