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

`.ci/run` must end within 60 minutes, also on a 2-core machine. On a clean clone on the 8-core development machine it took 115.8 CPU-minutes and 21 min 19 s at commit b76be00, and 44.4 CPU-minutes and 9 min 23 s at commit eb177f8, where the trimmed bench began to sweep its input as a slow transient ramp instead of a DC sweep (doc/neuron.md, Simulation notes, which also gives the cost of each bench per run). The run at b76be00 shared the machine with other runs. Pinned to 2 of the cores (`taskset -c 0,1`), .ci/run at commit 40d81b8 took 20 min 25 s and 36.6 CPU-minutes on a clean clone, of which the tests took 3 min 46 s, the spec check 11 min 48 s and the faults 4 min 28 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| `pastrimsizer/` | the Python package and its Jinja2 templates of netlists and benches |
| `cells/` | the sizes file of each cell and its rendered schematic, and biasref_floorplan.py, which writes the floorplan rows of cells/biasref.toml |
| `benches/` | the rendered ngspice benches that signoff and the tool run |
| `signoff/` | the sign-off configuration, the copied locked limits and the pending list |
| `doc/` | the design document of each cell and the design review table |
| `studies/` | scripts and decks of the design studies that doc/neuron.md and doc/biasref.md quote, run by hand and not by CI |
| `tests/` | pytest tests, the inputs written here in `tests/cases/` and the planted faults in `tests/faults/` |
| `build/` | everything built, never committed |

## Commands

| Command | Does |
|---|---|
| `pastrimsizer netlist` | renders cells/*.spice from the sizes files and benches/*.sp from their templates |
| `pastrimsizer layout CELL` | writes the Magic Tcl of a cell (`neuron` or `biasref`) and builds build/gds/CELL.gds |
| `pastrimsizer loop [--jobs N]` | runs the loop-gain bench of the neuron's two programming loops on the schematic at all 15 corner and temperature points, prints both phase margins, B's DC loop gain and both gate margins, and exits 1 when a figure falls below the design's floor |

The other commands of the plan (`size`, `sweep`, `trim`, `mc`, `views`) are not built yet and stand in signoff/pending.

The commands run from the project's root, as `.venv/bin/pastrimsizer` or `.venv/bin/python -m pastrimsizer`. A bad input ends a command with one line on stderr and exit status 1. The line names the file, and the line and column where the TOML parser gives them (`pastrimsizer netlist: cells/neuron.toml:1:11: Expected ']' at the end of a table declaration`). The same holds for a cell that has no files in cells/, a missing Magic and a PDK_ROOT that holds no sky130A. `netlist` needs neither the tools nor the kit. `loop` needs ngspice and the kit, and no command runs netgen.
