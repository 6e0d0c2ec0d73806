"""Study: the PTAT share of the stand-in IBIAS and the length of the NMOS programming pair, over corners.

For each variant it runs the committed trimmed bench on the schematic at the 15 corner and
temperature points (tt, ss, ff, sf, fs at -40, 27 and 85 C) and prints the least and greatest
slope, the least and greatest centre with the code found at 27 C and held, and the greatest supply
current. A variant changes the stand-in's PTAT share and, where it says so, the length of M4, M6 and
M6B; everything else is the committed cell and bench.
Run: .venv/bin/python studies/shape.py  (about six minutes on two cores)
"""

import concurrent.futures
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

# the trimmed bench holds biasref beside the neuron
BIASREF = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "biasref.spice").read_text()

POINTS = [(process, temp) for process in spice.PROCESSES for temp in (-40, 27, 85)]
# (label, PTAT share, length of M4, M6 and M6B or None for the committed one)
VARIANTS = (
    ("PTAT 0.52", 0.52, None),
    ("PTAT 0.65", 0.65, None),
    ("PTAT 0.80", 0.80, None),
    ("PTAT 0.65, NMOS L 0.5", 0.65, 0.5),
)


def deck(share):
    text = netlist.render_bench("trimmed")
    changed, count = re.subn(r"^\.param ptat_share = \S+$", f".param ptat_share = {share}", text, flags=re.M)
    if count != 1:
        raise ValueError("the trimmed bench has no single .param ptat_share line")
    return changed


def run(cell, bench, folder, process, temp):
    return {name: values[0] for name, values in spice.run_deck(bench, cell, folder, process, temp).items()}


def main():
    print("variant                  slope (V/uA)    centre (mV)      supply (uA)")
    with tempfile.TemporaryDirectory() as scratch:
        for label, share, length in VARIANTS:
            changes = {name: {"l": length} for name in ("M4", "M6", "M6B")} if length else None
            cell = netlist.render_cell("neuron", changes=changes) + BIASREF
            bench = deck(share)
            folder = pathlib.Path(scratch) / re.sub(r"\W+", "_", label)
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                results = list(pool.map(lambda point: run(cell, bench, folder / f"{point[0]}{point[1]}", *point),
                                        POINTS))
            slopes = [figures["slope_v_per_ua"] for figures in results]
            centres = [figures["centre_offset_mv"] for figures in results]
            supplies = [figures["idd_zero_ua"] for figures in results]
            print(f"{label:24} {min(slopes):.3f} to {max(slopes):.3f}  {min(centres):6.1f} to {max(centres):5.1f}"
                  f"   at most {max(supplies):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
