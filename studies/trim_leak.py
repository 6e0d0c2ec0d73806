"""Study: what the trim devices and M3 pass with their gates at VDD (VSG = 0) and their drains at VDD/2, at fs and
ff, 27 and 85 C, against the standing current. The trim devices are the 15 leg units MU0 to MU3 and the 8 units of
MTP, sized from cells/neuron.toml; M3 is its four fingers.
Run: .venv/bin/python studies/trim_leak.py  (a few seconds)
"""

import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

POINTS = (("fs", 27), ("fs", 85), ("ff", 27), ("ff", 85))
GROUPS = {"trim": ("MU0", "MU1", "MU2", "MU3", "MTP"), "m3": ("M3",)}


def deck(devices):
    """Every finger of each group from VDD into a drain source of its own at VDD/2, gates at VDD."""
    lines = ["trim devices at VSG = 0", "vdd vdd 0 1.0"]
    for group, names in GROUPS.items():
        lines.append(f"v{group} {group} 0 0.5")
        for name in names:
            device = devices[name]
            if device["model"] != "pfet":
                raise ValueError(f"device {name} is not a pfet")
            for finger in range(1, device["fingers"] + 1):
                lines.append(f"x{name}_{finger} {group} vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt "
                             f"w={device['w']} l={device['l']}")
    lines += [".control", "op"] + [f"let {group} = 1e9*abs(i(v{group}))\necho {group}_na = ${group}"
                                   .replace(f"${group}", f"$&{group}") for group in GROUPS] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    devices = netlist.read_sizes(netlist.project_root() / "cells" / "neuron.toml")["device"]
    text = deck(devices)
    with tempfile.TemporaryDirectory() as scratch:
        print("point      trim devices (nA)   M3 (nA)")
        for process, temp in POINTS:
            figures = spice.run_deck(text, "", pathlib.Path(scratch) / f"{process}{temp}", process, temp)
            print(f"{process} {temp:3d} C  {figures['trim_na'][0]:14.4f}  {figures['m3_na'][0]:10.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
