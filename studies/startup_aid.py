"""Study: what the start-up aid (MSY, MSX, MF, MSN, MATS, MBTS) buys after the supply ramp, and what it draws once the
loops are at their operating point.

Part 1 runs the committed startup bench on the schematic with and without the aid at the 15 points (tt, ss, ff,
sf and fs at -40, 27 and 85 C) and prints OUT's offset at the check time and the last time at which OUT stood
more than 1 mV from its value then. Part 2 runs an operating point of the committed trimmed bench's circuit at
code 8 and zero input at the same points and prints the current of the senses MSY and MSX together, of the
follower MF, of the diode MSN and of every boost-tail finger together, beside the current of every finger of the tails
MAT and MBT that they stand beside.
Run: .venv/bin/python studies/startup_aid.py  (about two minutes on two cores)
"""

import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

# the trimmed bench holds biasref beside the neuron
BIASREF = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "biasref.spice").read_text()

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
AID = ("MSY", "MSX", "MF", "MSN", "MATS", "MBTS")


def without_aid(cell_text, sizes):
    """The cell's schematic with every finger of the aid's devices taken out; sizes is the cell's device table."""
    expected = sum(sizes[name]["fingers"] for name in AID)
    prefixes = tuple(f"X{name}_" for name in AID)
    kept = [line for line in cell_text.splitlines() if not line.startswith(prefixes)]
    removed = len(cell_text.splitlines()) - len(kept)
    if removed != expected:
        raise ValueError(f"took {removed} lines of the aid out of the cell, and its devices have {expected} fingers")
    return "\n".join(kept) + "\n"


def current(device, model, fingers=1):
    """The drain current of a device's fingers as an ngspice expression: the first finger's times their number,
    since every finger of a device sees the same voltages."""
    return f"{fingers}*@m.xdut.x{device.lower()}_1.msky130_fd_pr__{model}_01v8_lvt[id]"


def currents_deck(bench_text, devices=None):
    """The trimmed bench's circuit with its control section replaced by an operating point at code 8 and zero
    input that prints the aid's currents in pA. devices gives each device's number of fingers (default: the
    sizes file of the cell)."""
    if bench_text.count(".control") != 1:
        raise ValueError("the bench does not have exactly one .control section")
    if devices is None:
        devices = netlist.read_sizes(pathlib.Path(__file__).resolve().parent.parent / "cells" / "neuron.toml")["device"]

    def fingers(name):
        return devices[name]["fingers"]

    head = bench_text[:bench_text.index(".control")]
    lines = [".control", "op",
             f"let sense = 1e12*(abs({current('MSY', 'pfet', fingers('MSY'))}) + abs({current('MSX', 'pfet', fingers('MSX'))}))",
             f"let diode = 1e12*{current('MSN', 'nfet', fingers('MSN'))}",
             f"let boost = 1e12*({current('MATS', 'nfet', fingers('MATS'))} + {current('MBTS', 'nfet', fingers('MBTS'))})",
             f"let tails = 1e12*({current('MAT', 'nfet', fingers('MAT'))} + {current('MBT', 'nfet', fingers('MBT'))})",
             f"let follower = 1e12*{current('MF', 'nfet', fingers('MF'))}",
             "echo sense_pa = $&sense", "echo follower_pa = $&follower", "echo diode_pa = $&diode", "echo boost_pa = $&boost",
             "echo tails_pa = $&tails", ".endc", ".end"]
    return head + "\n".join(lines) + "\n"


def main():
    sizes = netlist.read_sizes(netlist.project_root() / "cells" / "neuron.toml")["device"]
    cell = netlist.render_cell("neuron") + BIASREF
    cells = {"with": cell, "without": without_aid(cell, sizes)}
    startup = netlist.render_bench("startup")
    ops = currents_deck(netlist.render_bench("trimmed"))
    points = [(process, temp) for process in PROCESSES for temp in TEMPS]
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        scratch = pathlib.Path(scratch)
        runs = {(kind, point): pool.submit(spice.run_deck, startup, text, scratch / f"{kind}_{point[0]}{point[1]}",
                                           point[0], point[1])
                for kind, text in cells.items() for point in points}
        currents = {point: pool.submit(spice.run_deck, ops, cell, scratch / f"op_{point[0]}{point[1]}", *point)
                    for point in points}
        print(f"startup bench, check time {netlist.STARTUP_CHECK_US} us: offset (mV) and last 1 mV excursion (us)")
        print("point       with the aid          without it")
        for point in points:
            row = [runs[(kind, point)].result() for kind in cells]
            print(f"{point[0]} {point[1]:4d} C " + "   ".join(
                f"{figures['startup_offset_mv'][0]:8.2f} {figures['startup_settle_us'][0]:6.2f}" for figures in row))
        print("at code 8 and zero input (pA): senses MSY and MSX, follower MF, diode MSN, boost tails MATS and MBTS, tails MAT and MBT")
        for point in points:
            figures = currents[point].result()
            print(f"{point[0]} {point[1]:4d} C " + " ".join(
                f"{figures[name][0]:10.2f}" for name in ("sense_pa", "follower_pa", "diode_pa", "boost_pa", "tails_pa")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
