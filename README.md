# pastrimsizer

pastrimsizer sizes, trims and lays out a current-input CMOS sigmoid neuron and the constant-gm bias reference that feeds it, on SKY130 at a 1.0 V supply. The neuron maps an input current to VDD times logistic(Iin/200 nA) and carries a 4-bit centre trim. Only nfet_01v8_lvt and pfet_01v8_lvt with L of at least 0.35 um are drawn in the neuron, and res_xhigh_po joins them in the reference.

Every schematic, bench deck and layout is built from source by `make`. The machine's sign-off command `signoff` judges what was built, and the project needs it: a release is signed off only when the last line of `signoff run signoff/activation.toml` reads SIGNOFF PASS. SIGNOFF OPEN means that everything which failed stands in signoff/pending with its reason.

## On a fresh machine

The main job builds everything and runs the sign-off:

    make && signoff run signoff/activation.toml

The tests:

    make test

Both run on Python 3.11. The first make target to run creates the virtual environment `.venv` with `python3.11 -m venv .venv` and installs numpy, scipy, jinja2, matplotlib and pytest into it, with pastrimsizer itself as an editable package. It stops with a one-line error when `python3.11` is not on the PATH, and it makes `.venv` afresh when the environment lacks the stamp that it leaves, so that an environment of another interpreter is never used. `make venv` does only this step.

The machine must have ngspice 45, Magic 8.3, netgen, KLayout and `signoff` on its PATH and the sky130A kit in $PDK_ROOT. `.ci/run` does all of the above from an empty HOME, prints the version of `.venv/bin/python` and signoff/pending.

`.ci/run` must end within 60 minutes, also on a 2-core machine. On a clean clone on the 8-core development machine it took 115.8 CPU-minutes and 21 min 19 s at commit b76be00, and 44.4 CPU-minutes and 9 min 23 s at commit eb177f8, where the trimmed bench began to sweep its input as a slow transient ramp instead of a DC sweep (doc/neuron.md, Simulation notes, which also gives the cost of each bench per run). The run at b76be00 shared the machine with other runs. Pinned to 2 of the cores (`taskset -c 0,1`), .ci/run at commit 40d81b8 took 20 min 25 s and 36.6 CPU-minutes on a clean clone, of which the tests took 3 min 46 s, the spec check 11 min 48 s and the faults 4 min 28 s. At commit 27b6d1f, on a clean clone on another 8-core machine, it took 47 min, of which the tests took 14 min 40 s, the spec check 868 s and the faults 643 s; on the same machine the spec check of commit 9b8bbd2 took 606 s and 75.0 CPU-minutes (`signoff run signoff/activation.toml --only spec`), against 234 s on the machine of the CI row of the plan's budgets (pastrimsizer architecture, Budgets), about 2.6 times as fast. No 2-core run of commit 27b6d1f was made.

## Layout of the repository

| Folder | Contents |
|---|---|
| `pastrimsizer/` | the Python package and its Jinja2 templates of netlists and benches |
| `cells/` | the sizes file of each cell and its rendered schematic, and biasref_floorplan.py, which writes the floorplan rows of cells/biasref.toml |
| `benches/` | the rendered ngspice benches that signoff and the tool run |
| `signoff/` | the sign-off configuration, the copied locked limits and the pending list |
| `doc/` | the design document of each cell, the design review table and the short reports of covering runs, each naming its command; `doc/attempts/` holds the records of the attempts at rows shown out of reach, which their pending rows name |
| `studies/` | scripts and decks of the design studies that doc/neuron.md and doc/biasref.md quote, run by hand and not by CI |
| `tests/` | pytest tests, the inputs written here in `tests/cases/` and the planted faults in `tests/faults/` |
| `build/` | everything built, never committed |

## Commands

| Command | Does |
|---|---|
| `pastrimsizer netlist` | renders cells/*.spice from the sizes files and benches/*.sp from their templates |
| `pastrimsizer layout CELL` | writes the Magic Tcl of a cell (`neuron` or `biasref`) and builds build/gds/CELL.gds |
| `pastrimsizer loop [--extracted] [--jobs N]` | runs the loop-gain bench of the neuron's two programming loops at all 15 corner and temperature points, on the schematic or with `--extracted` on the netlist that `signoff run` extracted, with the centre code found at 27 C, prints both phase margins, B's DC loop gain and both gate margins, and exits 1 when a figure falls below the design's floor. `--signoff` makes one run of the same bench for signoff's command bench `loop`, from the SIGNOFF_ variables that signoff sets |
| `pastrimsizer trim neuron --codes FILE [--corners LIST] [--jobs N]` | searches the bias code and then the centre code of each corner at 27 C, writes FILE with one row a corner, and prints the trimmed figures at -40, 27 and 85 C with the codes held |
| `pastrimsizer sweep neuron [--corners LIST] [--temps LIST] [--codes FILE] [--extracted] [--jobs N]` | measures every figure of the trimmed and step benches at each corner and temperature with the codes held, and writes the table build/sweep/neuron.md and build/sweep/neuron.csv |

The other commands of the plan (`size`, `mc`, `views`) are not built yet and stand in signoff/pending.

### Trim and sweep

Both commands run one ngspice process a corner, on the deck of pastrimsizer/templates/sweep.sp.j2. The deck is the trimmed bench's circuit and control fragments, so the figures are measured as signoff measures them. At 27 C it searches the bias code over all 32 codes (the worst of the eight legs nearest 1 uA) and then the centre code over all 16 (OUT at zero input nearest VDD/2), a tie going to the lower code, with the benches' own code-choice fragment. It then sets each temperature with `option temp` and measures the figures with the codes held. `sweep` also puts the step bench's 50 fF on OUT and, after the trimmed figures of each temperature, its input step, and measures the settling. `--codes` gives the codes from a file that `trim` wrote instead of searching them.

| Option | Meaning | Default |
|---|---|---|
| `--corners` | corners of the specification, by the names in signoff/activation.limits.toml (tt, ss, ff, sf, fs, ss_rlow, ff_rhigh) | tt,ss,ff,sf,fs |
| `--temps` | temperatures in C, -55 to 150 (`sweep` only; `trim` reports -40, 27 and 85 C) | -40,27,85 |
| `--codes` | `trim`: the codes file to write. `sweep`: a codes file to read, which must give each corner asked | `sweep` searches |
| `--extracted` | run on build/signoff/activation/netlists/neuron.spice and biasref.spice, which `signoff run` extracts (`sweep` only) | the schematics in cells/ |
| `--jobs` | corners run at once, one ngspice thread each | 2 |

Each corner runs in build/trim/CORNER or build/sweep/CORNER, which keeps the deck (run.sp) and ngspice's log (run.log). At each temperature the deck reads back the codes that its sources hold. An ngspice error, a figure that a run did not print or printed another number of times than once a point, codes held other than those found or given, and an analysis of more than 20000 points each end the command with one line that names the run folder, and the corners still queued are dropped. ngspice counts the points and stops at the limit, which is set again after each reset in the deck. A codes file that is missing, garbled, short of a corner asked or holds a code outside 0 to 31 (bias) or 0 to 15 (centre) ends `sweep` with one line that names the file and the row. `trim` checks the path that it will write before it runs.

The codes file gives each corner's codes, the trimmed figures at 27 C and the centre at codes 0 and 15 at 27 C, the ends of the trim's range. That of `trim neuron --codes out/trim.csv --corners tt,ss,ff,sf,fs,ss_rlow,ff_rhigh` on the schematic at commit 9af2550:

    corner,bias_code,centre_code,worst_dev_mv,centre_offset_mv,slope_v_per_ua,idd_zero_ua,iref_min_ua,iref_max_ua,centre_code0_mv,centre_code15_mv
    tt,15,8,34.7563,0.589446,1.25929,1.58321,0.996989,0.996989,-61.2128,54.7054
    ss,14,8,34.8364,-4.19414,1.27287,1.57164,0.999978,0.999978,-70.4029,54.174
    ff,16,7,49.1314,-3.01281,1.24559,1.59969,0.992393,0.992393,-53.1112,53.6625
    sf,19,8,39.0737,-2.79655,1.24341,1.54561,0.998102,0.998102,-48.2358,37.251
    fs,12,7,76.059,-4.24762,1.27646,1.63042,1.00417,1.00417,-77.327,77.9419
    ss_rlow,4,8,34.8364,-4.19414,1.27287,1.57164,0.999557,0.999557,-70.4029,54.174
    ff_rhigh,27,7,49.1314,-3.01281,1.24559,1.59969,0.999977,0.999977,-53.1112,53.6625

`sweep --codes` reads the first three columns. A byte-order mark and blank rows are passed over, and a code must be written as plain digits.

build/sweep/neuron.md gives each figure's least and greatest value over the points, with the first point that reads it, its value at tt, 27 C, and the limit of the specification's row at the nominal supply without mismatch, and then every figure at every point. neuron.csv has one row a point, with each of the eight legs of biasref in a column of its own. The table judges nothing; the verdict is signoff's. Part of the table of `sweep neuron` (corners tt, ss, ff, sf and fs at -40, 27 and 85 C) on the schematic at commit f82e83d:

| Figure | Least | At | Typical (tt, 27 C) | Greatest | At | Limit |
|---|---|---|---|---|---|---|
| worst_dev_mv | 34.756 | tt, 27 C | 34.756 | 180.29 | fs, -40 C | 0 to 60 (worst_deviation) |
| centre_offset_mv | -14.243 | ss, -40 C | 0.58944 | 7.1252 | fs, 85 C | -10 to 10 (centre) |
| slope_v_per_ua | 1.2293 | sf, -40 C | 1.2593 | 1.2797 | ss, 85 C | 1.125 to 1.375 (slope) |
| idd_zero_ua | 1.339 | sf, -40 C | 1.5832 | 1.8139 | fs, 85 C | 0 to 2 (supply_current) |
| iref_ua | 0.99239 | ff, 27 C | 0.99699 | 1.0144 | fs, 85 C | 0.97 to 1.03 (reference_current) |
| settle_us | 0.10116 | sf, -40 C | 0.13116 | 0.17116 | fs, 85 C | 0 to 2 (settling) |

One process a corner costs less than one process a point, but not for the model load, which takes 0.2 to 0.4 s of a run (design review, finding T5). It searches the codes once a corner instead of once a point. studies/sweep_speed.py runs the 5 corners x 3 temperatures both ways on the same deck and the same number of workers. At commit f82e83d, pinned to 2 cores (`taskset -c 0,1`, `--jobs 2`) on the 8-core machine, `sweep` took 49.6 s of wall time and 85.1 CPU-seconds, and one process a point 74.4 s and 137.2 CPU-seconds: a ratio of 0.667 in wall time and 0.620 in CPU time. A run of the same code just before that commit read 0.790 and 0.723, so the ratio is good to about 0.1. Both ways printed the same value of every figure and the same codes at all 15 points. The CPU-seconds of the run at f82e83d solve to about 5.2 s of code search and 4 s of measurement a point (15 searches and 15 measurements against 5 and 15), so the ten searches saved account for the whole difference, and the model loads saved for 2 to 4 s of it.

The commands run from the project's root, as `.venv/bin/pastrimsizer` or `.venv/bin/python -m pastrimsizer`. A bad input ends a command with one line on stderr and exit status 1. The line names the file, and the line and column where the TOML parser gives them (`pastrimsizer netlist: cells/neuron.toml:1:11: Expected ']' at the end of a table declaration`). The same holds for a cell that has no files in cells/, a missing Magic and a PDK_ROOT that holds no sky130A. `netlist` needs neither the tools nor the kit. `loop` needs ngspice and the kit, and no command runs netgen.
