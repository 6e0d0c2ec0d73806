"""Study: a column of neurons on one divider (finding B2 of the bend's review). The neuron under test is the cell of
cells/neuron.toml, and N - 1 copies of it share its VDD, MID, FBB, Q1, Q3 and code ports, each with an IBIAS source
of its own inside the wrapper, of the stand-in's law from the bench's parameters, and its input open, so that their
followers' diodes load the stand-in divider's taps as a column would. The copies' IBIAS and supply currents flow
from VDD, so the supply figure counts them. The deck of `pastrimsizer sweep` runs on the schematic at tt, ss, ff, sf
and fs with the codes searched at 27 C, and the study prints the centre and the worst deviation of the neuron under
test beside those of the same cell alone; the centre moves as MID does, because the loops hold IN at MID.
Run: .venv/bin/python studies/bend_column.py [--neurons N] [--jobs N]
"""

import argparse
import concurrent.futures
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bend  # noqa: E402
from pastrimsizer import netlist  # noqa: E402

PORTS = ".subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3"
# the stand-in's law of IBIAS, from the bench's own parameters of it (pastrimsizer/templates/standins.sp)
IBIAS = "{ibias_ua}*1u*(1 - {ptat_share} + {ptat_share}*(temper + 273.15)/300.15)"


def column(cell_text, neurons):
    """The cell with neurons - 1 copies of itself inside, on its own taps, MID, FBB and codes."""
    if neurons < 1:
        raise ValueError("a column holds at least one neuron")
    if cell_text.count(PORTS) != 1 or cell_text.count(".ends") != 1:
        raise ValueError("the cell is not one neuron subcircuit with the ports of the bend's cell")
    copy = cell_text.replace(PORTS, PORTS.replace("neuron", "neuron_copy", 1))
    copy = re.sub(r"^\.ends.*$", ".ends neuron_copy", copy, flags=re.MULTILINE)
    lines = []
    for k in range(1, neurons):
        lines += [f"bcopy{k} VDD IBC{k} i = {IBIAS}",
                  f"xcopy{k} VDD VSS INC{k} OUTC{k} IBC{k} MID FBB Q1 Q3 C0 C1 C2 C3 neuron_copy"]
    body = re.sub(r"^\.ends", "\n".join(lines + [".ends"]), cell_text, count=1, flags=re.MULTILINE)
    return (copy if neurons > 1 else "") + body


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--neurons", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    neuron = netlist.render_cell("neuron")
    biasref = netlist.render_cell("biasref")
    cells = {1: neuron + biasref, args.neurons: column(neuron, args.neurons) + biasref}
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        scratch = pathlib.Path(scratch)
        runs = {(count, process): pool.submit(bend.run_point, cell, scratch / f"{count}_{process}", process, False, 1)
                for count, cell in cells.items() for process in bend.PROCESSES}
        result = {key: future.result() for key, future in runs.items()}
    print(f"point | code alone, in a column of {args.neurons} | centre alone, in the column (mV) | worst alone, "
          f"in the column (mV)")
    for process in bend.PROCESSES:
        alone, together = result[(1, process)], result[(args.neurons, process)]
        for temp in bend.TEMPS:
            first, second = alone["points"][temp], together["points"][temp]
            print(f"{process} {temp:g} C | {alone['codes'][1]}, {together['codes'][1]} | "
                  f"{first['centre_offset_mv']:+.2f}, {second['centre_offset_mv']:+.2f} | "
                  f"{bend.worst_error(first['curve'], alone['rail'])[0]:+.1f}, "
                  f"{bend.worst_error(second['curve'], together['rail'])[0]:+.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
