"""Study: the reach of the centre trim. Operating points of the trimmed bench's circuit at zero input with the code
source held at 0, 8 and 15, at fs, 85 C and sf, -40 C, and at tt, 27 C for reference. Prints the centre (OUT less
VDD/2) at each code, the mean step from code 0 to code 15 and NG's least voltage over the three points, on the
schematic cells/neuron.spice and on each neuron netlist given, such as the one that `signoff run` extracts into
build/signoff/activation/netlists/neuron.spice. biasref, which the circuit holds on a supply of its own, is the
schematic cells/biasref.spice in every run.
Run: .venv/bin/python studies/trim_range.py [NETLIST ...]  (a few seconds for each netlist)
"""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

POINTS = (("fs", 85), ("sf", -40), ("tt", 27))
CODES = (0, 8, 15)
CODE_SOURCE = "vcode code 0 "
# NG nearer VSS than this marks the latched state of the loops, whose centre is no reading of the trim
LATCHED_NG_V = 0.05


def range_deck(bench_text):
    """The trimmed bench's circuit with its control section replaced by an operating point at zero input at each
    code, which prints the centre in mV and NG."""
    head = spice.circuit_part(bench_text, CODE_SOURCE)
    lines = [".control", "alter iin dc = 0"]
    for code in CODES:
        lines += [f"alter vcode dc = {code}", "op", "let centre = 1000*(v(out) - v(vdd)/2)",
                  f"echo centre_code{code}_mv = $&centre", "let ng = v(xdut.ng)", f"echo ng_code{code}_v = $&ng"]
    lines += [".endc", ".end"]
    return head + "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="*", type=pathlib.Path, help="extracted neuron netlists to run as well")
    args = parser.parse_args(argv)
    root = netlist.project_root()
    biasref = (root / "cells" / "biasref.spice").read_text()
    neurons = [root / "cells" / "neuron.spice"] + args.netlists
    deck = range_deck(netlist.render_bench("trimmed"))
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {(index, point): pool.submit(spice.run_deck, deck, path.read_text() + biasref,
                                            pathlib.Path(scratch) / f"{index}_{point[0]}{point[1]}", *point)
                for index, path in enumerate(neurons) for point in POINTS}
        results = {key: future.result() for key, future in runs.items()}

    print("centre at zero input (mV), mean step from code 0 to code 15 (mV), NG's least (V)")
    for index, path in enumerate(neurons):
        print(netlist.shown(path))
        print("point        code 0    code 8   code 15     step     NG")
        for point in POINTS:
            figures = results[index, point]
            centres = [figures[f"centre_code{code}_mv"][0] for code in CODES]
            ng = min(figures[f"ng_code{code}_v"][0] for code in CODES)
            step = (centres[-1] - centres[0]) / (CODES[-1] - CODES[0])
            print(f"{point[0]} {point[1]:4d} C " + "".join(f"{centre:9.2f} " for centre in centres) +
                  f"{step:8.3f} {ng:6.3f}" + ("  latched" if ng < LATCHED_NG_V else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
