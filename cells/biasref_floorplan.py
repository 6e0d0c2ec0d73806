"""Writes the floorplan of biasref, the [layout] rows at the end of cells/biasref.toml, from the finger counts of
the file's device tables. The rows above the marker line are kept as they are.
Run: .venv/bin/python cells/biasref_floorplan.py
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist  # noqa: E402

SIZES = pathlib.Path(__file__).resolve().parent / "biasref.toml"
MARKER = "# Floorplan, written by cells/biasref_floorplan.py from the finger counts above; do not edit by hand."


class Fingers:
    """Hands out each device's fingers in order, and checks at the end that every finger was placed once."""

    def __init__(self, devices):
        self.counts = {name: device["fingers"] for name, device in devices.items()}
        self.given = {name: 0 for name in devices}

    def take(self, name):
        self.given[name] += 1
        if self.given[name] > self.counts[name]:
            raise ValueError(f"the floorplan places {name} more than its {self.counts[name]} fingers")
        return f"{name}_{self.given[name]}"

    def check(self):
        left = [f"{name} ({self.counts[name] - self.given[name]})" for name in self.counts
                if self.given[name] != self.counts[name]]
        if left:
            raise ValueError(f"the floorplan leaves fingers unplaced: {', '.join(left)}")


def trim_array(fingers, counts, rows=13, columns=9):
    """The trim units MS, MBASE and MT0 to MT4 in a point-symmetric array with MT0 at its centre: each device but
    MT0 fills pairs of cells mirrored through the centre, spread in proportion along a serpentine, and the cells
    left over are dummies."""
    grid = [[None] * columns for _ in range(rows)]
    centre = (rows // 2, columns // 2)
    grid[centre[0]][centre[1]] = "MT0"
    half = [(r, c if r % 2 == 0 else columns - 1 - c) for r in range(rows // 2) for c in range(columns)]
    half += [(rows // 2, c) for c in range(columns // 2)]
    pairs = {name: counts[name] // 2 for name in ("MS", "MBASE", "MT1", "MT2", "MT3", "MT4")}
    odd = [name for name in pairs if counts[name] % 2]
    if odd or counts["MT0"] != 1:
        raise ValueError(f"the trim array needs even finger counts and one MT0, not {odd or counts['MT0']}")
    spare = len(half) - sum(pairs.values())
    if spare < 0:
        raise ValueError(f"the trim units need {-spare} more cell pairs than the {rows} x {columns} array holds")
    # the spare pairs become dummies at the array's first corners
    cells = half[spare:]
    for r, c in half[:spare]:
        grid[r][c] = "dummy"
    given = {name: 0 for name in pairs}
    for number, (r, c) in enumerate(cells, 1):
        name = max(pairs, key=lambda d: (pairs[d] * number / len(cells) - given[d], pairs[d]))
        given[name] += 1
        grid[r][c] = name
    for r in range(rows):
        for c in range(columns):
            if grid[r][c] is None:
                grid[r][c] = grid[rows - 1 - r][columns - 1 - c]
    return [[name if name == "dummy" else fingers.take(name) for name in line] for line in grid]


def rows(devices):
    fingers = Fingers(devices)
    counts = fingers.counts
    plan = []

    def row(well, slots):
        plan.append((well, ["dummy", *slots, "dummy"]))

    # resistors: R1 at the centre among R2, R3 on both sides
    r3 = [fingers.take("R3") for _ in range(counts["R3"])]
    r2 = [fingers.take("R2") for _ in range(counts["R2"])]
    half = len(r2) // 2
    row("r", r3[:len(r3) // 2] + r2[:half] + [fingers.take("R1") for _ in range(counts["R1"])] + r2[half:]
        + r3[len(r3) // 2:])

    # the wide nfets: switches, tail, cascodes, the amplifier pair in ABBA and the core with MN1 in common centroid
    mid = [fingers.take(name) for name in ["MWB", "MW0", "MW1", "MW2", "MW3", "MW4", "MAT", "MK0", "MK1", "MK2",
                                           "MK3"] + ["MK4"] * counts["MK4"]]
    mid += [fingers.take(name) for name in ["MKS", "MKB", "MKB", "MKS", "MKS", "MKB", "MKB", "MKS"]]
    mid += [fingers.take(name) for name in ["MA1", "MA2", "MA2", "MA1", "MA1", "MA2", "MA2", "MA1"]]
    core = ["MN2"] * (counts["MN1"] + counts["MN2"])
    step = len(core) // counts["MN1"]
    for k in range(counts["MN1"] // 2):
        core[step // 2 + k * step] = "MN1"
        core[len(core) - 1 - (step // 2 + k * step)] = "MN1"
    row("p", mid + [fingers.take(name) for name in core])

    for line in trim_array(fingers, counts):
        row("p", line)

    # legs, a row for each finger of a set, each row one finger of each leg with the leg diode at its centre, and
    # up to four rows in a point-symmetric pattern
    first = [0, 1, 2, 3, "D", 4, 5, 6, 7]
    second = [6, 2, 7, 3, "D", 0, 4, 1, 5]
    orders = (first, second, second[::-1], first[::-1])
    if not 1 <= counts["MLDA"] <= len(orders):
        raise ValueError(f"the floorplan draws legs of one to {len(orders)} fingers, not {counts['MLDA']}")
    for part in "AB":
        for order in orders[:counts["MLDA"]]:
            row("p", [fingers.take(f"MLD{part}" if leg == "D" else f"ML{leg}{part}") for leg in order])
    # the cascode bias diode, of the legs' length, at the end of the last leg row
    plan[-1][1].insert(-1, fingers.take("MKD"))

    # pfets: the mirrors of PB and O interleaved, then MPT and MPL, the amplifier load and the start-up device
    mirror = ["CO", "MPG", "MPC", "MP2", "MP1", "MPP", "MC", "MPC", "MP2", "MP1", "MPP", "MC", "MPG"]
    row("n", [fingers.take(name) for name in mirror + ["MPK"] + mirror[::-1]])
    if counts["MPT"] != 2 * counts["MPL"]:
        raise ValueError("the floorplan interleaves two fingers of MPT with each finger of MPL")
    row("n", [fingers.take(name) for name in ["MPT", "MPT", "MPL"] * counts["MPL"]])
    row("n", [fingers.take(name) for name in ["MA3", "MA4", "MSU"]])
    fingers.check()
    return plan


def table(plan):
    lines = [MARKER]
    for well, slots in plan:
        lines += ["", "[[layout.row]]", f'well = "{well}"', "slots = ["]
        line = "   "
        for slot in slots:
            word = f' "{slot}",'
            if len(line) + len(word) > 112:
                lines.append(line)
                line = "   "
            line += word
        lines += [line.rstrip(","), "]"]
    return "\n".join(lines) + "\n"


def main():
    text = SIZES.read_text()
    head = text.split(MARKER)[0] if MARKER in text else text.split("# Floorplan, bottom up")[0]
    devices = netlist.read_sizes(SIZES)["device"]
    SIZES.write_text(head + table(rows(devices)))
    print(f"wrote the floorplan of {SIZES.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
