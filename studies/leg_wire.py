"""Study: the capacitance of a bias line in metal 2 between neighbours at the kit's least width and spacing, as
Magic extracts it, per um and for a run the height of a column of eight neurons, which a leg of biasref drives
into a neuron's IBIAS node.
Run: .venv/bin/python studies/leg_wire.py NEURON_HEIGHT_UM  (a few seconds; signoff reports the height as
neuron.height_um)
"""

import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer.tools import require, sky130a  # noqa: E402

LINES = 9
LENGTH_UM = 1000
# metal 2 at its least width and spacing (met2.1 and met2.2)
WIDTH_UM = 0.14
PITCH_UM = 0.28
NEURONS = 8
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18}


def bus_tcl():
    lines = ["drc off", "load bus"]
    for k in range(LINES):
        low = k * PITCH_UM
        lines += [f"box 0um {low:.3f}um {LENGTH_UM}um {low + WIDTH_UM:.3f}um", "paint metal2",
                  f"box 0um {low:.3f}um {WIDTH_UM}um {low + WIDTH_UM:.3f}um", f"label L{k} c metal2"]
    lines += ["save bus", "extract all", "ext2spice cthresh 0", "ext2spice", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def farads(word):
    """A capacitance as ext2spice writes it (0.11364p, 41.3975f)."""
    unit = word[-1:].lower()
    if unit not in UNITS:
        raise ValueError(f"{word!r} is not a capacitance with a unit of f, p or a")
    try:
        return float(word[:-1]) * UNITS[unit]
    except ValueError:
        raise ValueError(f"{word!r} is not a capacitance") from None


def line_capacitance(netlist, line):
    """The capacitance from one line to every other net, from ext2spice's netlist."""
    total = 0.0
    found = False
    for text in netlist.splitlines():
        words = text.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"the capacitor line {text!r} has no value")
        if line in words[1:3]:
            total += farads(words[3])
            found = True
    if not found:
        raise ValueError(f"the netlist has no capacitor on {line}")
    return total


def main(height_um):
    require("magic")
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        (folder / "bus.tcl").write_text(bus_tcl())
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(sky130a("libs.tech", "magic", "sky130A.magicrc")),
                        "bus.tcl"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, check=True)
        per_um = line_capacitance((folder / "bus.spice").read_text(), f"L{LINES // 2}") / LENGTH_UM
    column = NEURONS * height_um
    print(f"metal 2, {WIDTH_UM} um wide at a pitch of {PITCH_UM} um, middle of {LINES} lines: "
          f"{per_um * 1e15:.4f} fF/um")
    print(f"a column of {NEURONS} neurons {height_um:.2f} um high: {column:.0f} um, {per_um * column * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: studies/leg_wire.py NEURON_HEIGHT_UM")
    sys.exit(main(float(sys.argv[1])))
