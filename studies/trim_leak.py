"""Study: what the centre trim's units and M3 pass at fs and ff, 27 and 85 C, against the standing current.

Part 1 holds every finger with its gate at VDD (VSG = 0) and its drain at VDD/2, once with its well at VDD and once
at FBB (7/8 of VDD), and prints the current of the 15 main units (MT0 to MT3 and ML0 to ML3), of the 15 units of
branch Y (MY8, MZ8, MY7 and MZ7) and of M3's four fingers, sized from cells/neuron.toml. Part 2 runs operating points
of the trimmed bench's circuit at zero input with the code held at 0, 8 and 15, on a copy of cells/neuron.spice with a
zero-volt source in the drain of every finger of the main units and of M3, and prints PG and the current of the main
units and of M3 beside the stand-in's IBIAS, with the neuron's supply current and the current that its well
switches put into FBB.
Run: .venv/bin/python studies/trim_leak.py  (a few seconds on two cores)
"""

import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

POINTS = (("fs", 27), ("fs", 85), ("ff", 27), ("ff", 85))
GROUPS = {"trim": ("MT0", "MT1", "MT2", "MT3", "ML0", "ML1", "ML2", "ML3"), "copy": ("MY8", "MZ8", "MY7", "MZ7"),
          "m3": ("M3",)}
WELLS = ("vdd", "fbb")
SENSED = ("trim", "m3")
CODES = (0, 8, 15)
CODE_SOURCE = "vcode code 0 "


def pfet_fingers(devices, names):
    """(name, finger, device) for every finger of the named devices, each of which must be a pfet."""
    fingers = []
    for name in names:
        device = devices[name]
        if device["model"] != "pfet":
            raise ValueError(f"device {name} is not a pfet")
        fingers += [(name, finger, device) for finger in range(1, device["fingers"] + 1)]
    return fingers


def leak_deck(devices):
    """Every finger of each group from VDD into a drain source at VDD/2 of its group and well, gate at VDD."""
    lines = ["trim units and M3 at VSG = 0", "vdd vdd 0 {vdd}", "vfbb fbb 0 {0.875*vdd}"]
    for group, names in GROUPS.items():
        for well in WELLS:
            drain = f"{group}_{well}"
            lines.append(f"v{drain} {drain} 0 {{0.5*vdd}}")
            for name, finger, device in pfet_fingers(devices, names):
                lines.append(f"x{name.lower()}_{finger}_{well} {drain} vdd vdd {well} sky130_fd_pr__pfet_01v8_lvt "
                             f"w={device['w']} l={device['l']}")
    lines += [".control", "op"]
    for group in GROUPS:
        for well in WELLS:
            lines += [f"let leak = 1e9*i(v{group}_{well})", f"echo {group}_{well}_na = $&leak"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sensed_cell(cell_text, devices):
    """The schematic with a zero-volt source from the drain of every finger of the main units and of M3 to IN."""
    names = [name for group in SENSED for name in GROUPS[group]]
    wanted = {f"X{name}_{finger}" for name, finger, _ in pfet_fingers(devices, names)}
    sensed = set()
    lines = []
    for line in cell_text.splitlines():
        words = line.split()
        if words[:1] and words[0] in wanted and words[1:2] == ["IN"]:
            instance = words[0]
            if instance in sensed:
                raise ValueError(f"the cell has finger {instance} twice")
            sensed.add(instance)
            lines += [f"V{instance[1:]} D{instance[1:]} IN 0", " ".join([instance, f"D{instance[1:]}"] + words[2:])]
        else:
            lines.append(line)
    missing = sorted(wanted - sensed)
    if missing:
        raise ValueError(f"the cell lacks the finger lines {', '.join(missing)} with their drains on IN")
    return "\n".join(lines) + "\n"


def operating_deck(bench_text, devices):
    """The trimmed bench's circuit with its control section replaced by an operating point at zero input at each
    code, which prints PG, the current of the sensed fingers of each group out of their drains, IBIAS, the
    neuron's supply current and the current that the neuron puts into FBB, the difference of the stand-in
    divider's currents below and above FBB."""
    head = spice.circuit_part(bench_text, CODE_SOURCE)
    lines = [".control", "alter iin dc = 0"]
    for code in CODES:
        lines += [f"alter vcode dc = {code}", "op", "let pgv = v(xdut.pg)", f"echo code{code}_pg_v = $&pgv",
                  "let ibias = 1e9*i(vibias)", f"echo code{code}_ibias_na = $&ibias",
                  "let idd = -1e9*i(vdd)", f"echo code{code}_idd_na = $&idd",
                  "let fbbin = 1e9*(@rmid1[i] - @rfbb[i])", f"echo code{code}_fbb_na = $&fbbin"]
        for group in SENSED:
            total = " + ".join(f"i(v.xdut.v{name.lower()}_{finger})"
                               for name, finger, _ in pfet_fingers(devices, GROUPS[group]))
            lines += [f"let current = 1e9*({total})", f"echo code{code}_{group}_na = $&current"]
    lines += [".endc", ".end"]
    return head + "\n".join(lines) + "\n"


def main():
    root = netlist.project_root()
    devices = netlist.read_sizes(root / "cells" / "neuron.toml")["device"]
    leak = leak_deck(devices)
    operating = operating_deck(netlist.render_bench("trimmed"), devices)
    cells = sensed_cell((root / "cells" / "neuron.spice").read_text(), devices) + \
        (root / "cells" / "biasref.spice").read_text()
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        scratch = pathlib.Path(scratch)
        leaks = {point: pool.submit(spice.run_deck, leak, "", scratch / f"leak_{point[0]}{point[1]}", *point)
                 for point in POINTS}
        operating_points = {point: pool.submit(spice.run_deck, operating, cells,
                                               scratch / f"op_{point[0]}{point[1]}", *point) for point in POINTS}
        leaks = {point: future.result() for point, future in leaks.items()}
        operating_points = {point: future.result() for point, future in operating_points.items()}

    print("VSG = 0, drains at VDD/2 (nA), each group with its well at VDD and at FBB; IBIAS at code 8")
    print("point      main units, 15         units of branch Y, 15   M3, 4 fingers          IBIAS")
    for point in POINTS:
        figures = leaks[point]
        columns = "  ".join(f"{figures[f'{group}_vdd_na'][0]:10.4f} {figures[f'{group}_fbb_na'][0]:10.4f}"
                            for group in GROUPS)
        print(f"{point[0]} {point[1]:3d} C  {columns}  {operating_points[point]['code8_ibias_na'][0]:9.2f}")
    print("zero input, PG at its operating point: PG (V), main units and M3 (nA), IBIAS (nA), main units in "
          "percent of IBIAS, supply current and current into FBB (nA)")
    for point in POINTS:
        figures = operating_points[point]
        for code in CODES:
            trim, ibias = figures[f"code{code}_trim_na"][0], figures[f"code{code}_ibias_na"][0]
            print(f"{point[0]} {point[1]:3d} C  code {code:2d}  {figures[f'code{code}_pg_v'][0]:7.4f}  "
                  f"{trim:9.3f}  {figures[f'code{code}_m3_na'][0]:9.3f}  {ibias:9.3f}  {100 * trim / ibias:6.2f}  "
                  f"{figures[f'code{code}_idd_na'][0]:9.2f}  {figures[f'code{code}_fbb_na'][0]:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
