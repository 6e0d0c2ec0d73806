# Bend: runs covering finding R4

Finding R4 of the design review: a straight 1.25 V/uA line is 57 mV above VDD times logistic(Iin/200 nA) at plus or minus 300 nA, so the followers must take over by about plus or minus 250 nA at every corner. This report gives the runs that cover it on the cell of the neuron bend issue, whose followers' diodes sit on the taps Q1 and Q3 (doc/bend_plan.md, doc/neuron.md, Followers).

## Command

    .venv/bin/python studies/bend.py --extracted --jobs 5 --plot doc/bend --csv build/bend.csv

It runs the deck of `pastrimsizer sweep` (the trimmed bench's circuit, the codes searched at 27 C and held) on the netlists that `signoff run signoff/activation.toml` extracted, at tt, ss, ff, sf and fs and -40, 27 and 85 C, and writes each temperature's transfer curve. The figures below are of the bend's signoff run, the cell of commit c3a71c8 (doc/neuron.md), run in the same working tree after it. Its worst deviation at each point is the signoff run's own within 0.01 mV.

## Error against the input

![OUT less VDD x logistic(Iin/200 nA) on the extracted netlist at ss, 85 C, ff, 85 C and tt, 27 C](bend/bend_cell_extracted.png)

| Point | Worst (mV) | At (uA) | -0.5 uA | -0.3 uA | -0.25 uA | +0.25 uA | +0.3 uA | +0.5 uA |
|---|---|---|---|---|---|---|---|---|
| ss, 85 C | -14.5 | +0.68 | -4.4 | -9.9 | -11.1 | +6.3 | +5.1 | -8.7 |
| ff, 85 C | -17.0 | +0.67 | +12.7 | +5.8 | +1.7 | +2.1 | +0.3 | -12.3 |
| tt, 27 C | -11.4 | -0.22 | -0.1 | -7.6 | -10.7 | +8.1 | +8.3 | -1.5 |
| fs, -40 C, the worst of the 15 points | -23.5 | -0.23 | -5.3 | -18.9 | -22.9 | +16.0 | +18.7 | +12.0 |

At plus and minus 300 nA, where the straight line of R4 stands 57 mV off, the cell reads between -20.8 and +18.7 mV over the 15 points, and at plus and minus 250 nA between -22.9 and +16.0 mV. The cell of commit 527a244, with the followers' diodes referred to the rails, read up to 174.6 mV (fs, -40 C) on the same study's schematic runs, which match its signoff run.

## Error by region

Least and greatest error over the 15 points in each region of the input (same run):

| Region | Input (uA) | Least (mV) | At | Greatest (mV) | At |
|---|---|---|---|---|---|
| outer, low | -1 to -0.6 | -7.6 | ss, -40 C | +14.3 | ff, 85 C |
| knee, low | -0.59 to -0.25 | -22.9 | ss, -40 C | +12.8 | ff, 85 C |
| linear | -0.24 to +0.24 | -23.5 | fs, -40 C | +15.1 | fs, -40 C |
| knee, high | +0.25 to +0.59 | -16.5 | sf, 85 C | +19.2 | fs, -40 C |
| outer, high | +0.6 to +1 | -17.2 | sf, 85 C | +11.7 | fs, -40 C |

The linear region's error is the centre's offset (-5.52 to +5.93 mV over the points, the signoff run) and the line's departure from the logistic, which grows to about 20 mV below VDD/2 and 15 mV above it at plus and minus 240 nA at the cold corners before the followers take over. In the knees the followers' current departs from what the logistic asks: at -40 C the lower follower takes over late with the slow NMOS (ss, fs) and the upper one with the slow PMOS, and at 85 C the upper one early. In the outer regions the cell's own devices have left saturation and its resistance is low, so that the spread costs little voltage.
