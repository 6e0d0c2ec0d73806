"""Study: the phase margins of both programming loops on the schematic with the wiring of the extracted cell as
capacitors to VSS, at the -40 C corners and at fs and sf, 85 C, with the leg's capacitance on IBIAS taken out
(0 fF) and at 500 fF, which the stand-in held until the slope repair. Each case gives the compensation and the
wiring of the mirror nodes: the compensation of commit 9b8bbd2 with that commit's wiring, the same compensation with
the mirror nodes as the built layout wires them, and the built compensation.
Run: .venv/bin/python studies/loop_wiring.py  (about three minutes on two cores)
"""

import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import loop, netlist, spice  # noqa: E402

POINTS = (("tt", -40), ("ss", -40), ("ff", -40), ("sf", -40), ("fs", -40), ("fs", 85), ("sf", 85))
LEG = ".param ibias_cap = 790f"
# the compensation and the start-up boost of commit 9b8bbd2
BEFORE = {"CNG": {"fingers": 8}, "RZA": {"l": 10}, "RZB": {"l": 1}, "MATS": {"w": 0.42}}
# wiring to VSS in fF, from the netlist that signoff extracted at commit 9b8bbd2: each net's capacitance to every
# other net
WIRING = {"DA1": 69.8, "DA2": 68.3, "DA3": 61.0, "SA": 94.8, "IBIAS": 133.8, "NG": 250.2, "DB1": 66.9, "DB2": 64.5,
          "DB3": 49.2, "SB": 71.1, "Y": 243.7, "PG": 372.4}
# the mirror nodes as the built layout wires them, from the netlist that signoff extracted at the commit of this
# study
BUILT_MIRRORS = {"DA1": 11.6, "DA2": 11.0, "DA3": 11.4, "DB1": 22.9, "DB2": 23.2, "DB3": 22.0}
CASES = (("compensation of 9b8bbd2, its wiring", BEFORE, WIRING),
         ("compensation of 9b8bbd2, mirrors as built", BEFORE, dict(WIRING, **BUILT_MIRRORS)),
         ("built compensation, mirrors as built", {}, dict(WIRING, **BUILT_MIRRORS)))


def with_wiring(cell_text, wiring):
    """The loop variant of the cell with a capacitor to VSS on each net of wiring (fF) before its .ends."""
    end = ".ends neuron_loop"
    if cell_text.count(end) != 1:
        raise ValueError("the cell has no single .ends neuron_loop")
    nets = {word.upper() for line in cell_text.splitlines() if line.startswith("X") for word in line.split()[1:5]}
    unknown = sorted(net for net in wiring if net.upper() not in nets)
    if unknown:
        raise ValueError(f"the cell has no net {unknown[0]}")
    lines = [f"Cwire_{net} {net} VSS {value:g}f" for net, value in wiring.items()]
    return cell_text.replace(end, "\n".join(lines) + "\n" + end)


def with_leg(bench_text, femtofarads):
    """The loop bench with the stand-in's leg capacitance on IBIAS set to the given value."""
    if bench_text.count(LEG) != 1:
        raise ValueError(f"the loop bench has no single line {LEG!r}")
    return bench_text.replace(LEG, f".param ibias_cap = {femtofarads:g}f")


def main():
    bench = netlist.render_bench("loop")
    runs = {}
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for case, changes, wiring in CASES:
            cell = with_wiring(netlist.render_cell("neuron", opened=True, changes=changes), wiring)
            for leg in (0, 500):
                deck = with_leg(bench, leg)
                for point in POINTS:
                    folder = pathlib.Path(scratch) / f"{len(runs)}"
                    runs[case, leg, point] = pool.submit(spice.run_deck, deck, cell, folder, *point)
        print("case                                      leg (fF)  least PM A (deg)       least PM B (deg)")
        for case, _, _ in CASES:
            for leg in (0, 500):
                figures = {point: {name: runs[case, leg, point].result()[name][0] for name in ("pm_a_deg", "pm_b_deg")}
                           for point in POINTS}
                cells = [f"{value:6.1f} at {point[0]} {point[1]:3d} C"
                         for point, value in (loop.least(figures, "pm_a_deg"), loop.least(figures, "pm_b_deg"))]
                print(f"{case:41s} {leg:8d}  {cells[0]:21s}  {cells[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
