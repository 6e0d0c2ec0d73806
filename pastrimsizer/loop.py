"""The loop-gain bench of the neuron's two programming loops at every corner and temperature.

The bench (benches/loop.sp) opens one loop at a time at its amplifier's output. It runs on the
cell variant neuron_loop, whose amplifier outputs are brought out as NGD and PGD. The variant of
the schematic is rendered from the neuron's template; that of an extracted netlist is made from it
by connectivity (open_cell), since extraction renumbers the devices.
"""

import functools
import os
import pathlib
import sys

from pastrimsizer import netlist, runner, spice

TEMPERATURES = (-40, 27, 85)
POINTS = tuple((process, temp) for process in spice.PROCESSES for temp in TEMPERATURES)
FIGURES = ("pm_a_deg", "pm_b_deg", "gain_a_db", "gain_b_db", "crossover_a_hz", "crossover_b_hz",
           "pg_margin_v", "ng_margin_v")
# the figures of which the table names the least value and where it was read
LEAST = ("pm_a_deg", "pm_b_deg", "gain_b_db", "pg_margin_v", "ng_margin_v")
# the nets that the loop variant adds to the cell's ports, in the order of its .subckt line
OPENINGS = ("NGD", "NG", "PGD", "PG")
# the design's own floors, not rows of the specification: 45 degrees of phase margin in each loop
# (design review, finding G1), 40 dB of DC loop gain in B (finding G4) and 50 mV between each gate and
# its rail (finding F3); the command fails when the least value of a figure lies below its floor
FLOORS = {"pm_a_deg": 45.0, "pm_b_deg": 45.0, "gain_b_db": 40.0, "pg_margin_v": 0.05, "ng_margin_v": 0.05}


def figures_of(printed, where):
    """One value of every figure of the bench, or ValueError naming what is missing or repeated."""
    absent = [name for name in FIGURES if name not in printed]
    if absent:
        raise ValueError(f"{where}: the loop bench printed no {', '.join(absent)}")
    repeated = [name for name in FIGURES if len(printed[name]) != 1]
    if repeated:
        raise ValueError(f"{where}: the loop bench printed {', '.join(repeated)} more than once")
    return {name: printed[name][0] for name in FIGURES}


def run_point(cell_path, folder, process, temp, **corner):
    printed = spice.run_bench("loop", [cell_path], folder, process=process, temp=temp, **corner)
    return figures_of(printed, f"{process}, {temp} C")


def transistors(text, cell):
    """The lines of text, the indices of the .subckt cell line and of its .ends, and the transistor lines between
    them as (index, words); ValueError where the cell is missing or unterminated."""
    lines = text.splitlines()
    heads = [line.split()[:2] for line in lines]
    start = next((k for k, head in enumerate(heads) if len(head) == 2 and head[0].lower() == ".subckt"
                  and head[1] == cell), None)
    if start is None:
        raise ValueError(f"the netlist has no .subckt {cell}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"the .subckt {cell} of the netlist has no .ends")
    found = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            found.append((k, words))
    return lines, start, end, found


def signature(words):
    """What identifies a finger whatever its name and the order of its diffusions: model, gate, the pair of
    diffusion nets and the size."""
    sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    try:
        size = (round(float(sizes["w"]), 4), round(float(sizes["l"]), 4))
    except (KeyError, ValueError):
        raise ValueError(f"the finger {words[0]} has no w and l that can be read") from None
    return words[5], words[2].lower(), frozenset((words[1].lower(), words[3].lower())), size


def openings():
    """Each finger that the loop variant of the schematic moves: its signature in the cell, the net that it leaves
    and the net that it joins, with the number of such fingers."""
    plain = transistors(netlist.render_cell("neuron"), "neuron")[3]
    opened = transistors(netlist.render_cell("neuron", opened=True), "neuron_loop")[3]
    moves = {}
    for (_, before), (_, after) in zip(plain, opened):
        if before == after:
            continue
        changed = [(old, new) for old, new in zip(before[1:5], after[1:5]) if old != new]
        if before[0] != after[0] or len(changed) != 1 or before[2] != after[2]:
            raise ValueError(f"the loop variant changes {before[0]} otherwise than by one diffusion")
        key = (signature(before), changed[0][0].lower(), changed[0][1])
        moves[key] = moves.get(key, 0) + 1
    return moves


def open_cell(text, cell="neuron"):
    """The cell of a netlist (schematic or extracted) as neuron_loop: the diffusion of each amplifier output
    finger on NG or PG moved onto NGD or PGD, the fingers found by their connections and sizes, and the four nets
    added as ports in the order of the schematic's variant."""
    lines, start, end, found = transistors(text, cell)
    nets = {word.lower() for _, words in found for word in words[1:5]}
    opened = set()
    for (sign, old, new), count in openings().items():
        if new.lower() in nets:
            raise ValueError(f"the netlist already has a net {new}")
        hits = [(k, words) for k, words in found if signature(words) == sign]
        if len(hits) != count:
            raise ValueError(f"{len(hits)} fingers of the netlist and not {count} are a {sign[0]} with its gate on "
                             f"{sign[1]} between {' and '.join(sorted(sign[2]))}, which the loop variant moves "
                             f"from {old.upper()} to {new}")
        for k, words in hits:
            place = 1 if words[1].lower() == old else 3
            lines[k] = " ".join(words[:place] + [new] + words[place + 1:])
        opened |= {old.upper(), new}
    if opened != set(OPENINGS):
        raise ValueError(f"the loop variant opens {', '.join(sorted(opened))}, not NG and PG")
    ports = lines[start].split()[2:]
    return "\n".join([f".subckt neuron_loop {' '.join(ports + list(OPENINGS))}", *lines[start + 1:end],
                      ".ends neuron_loop"]) + "\n"


def least(results, figure):
    """The point and value where a figure is least; the first such point on a tie."""
    point = min(results, key=lambda key: results[key][figure])
    return point, results[point][figure]


def misses(results):
    """One line for each figure whose least value lies below its floor."""
    lines = []
    for figure, floor in FLOORS.items():
        (process, temp), value = least(results, figure)
        if value < floor:
            lines.append(f"{figure} = {value:.4g} at {process}, {temp} C is below the floor {floor:g}")
    return lines


def table(results):
    lines = ["point     " + " ".join(f"{name:>15}" for name in FIGURES)]
    for (process, temp), figures in results.items():
        lines.append(f"{process} {temp:>4} C " + " ".join(f"{figures[name]:15.4g}" for name in FIGURES))
    for figure in LEAST:
        (process, temp), value = least(results, figure)
        lines.append(f"least {figure} = {value:.4g} at {process}, {temp} C")
    return lines


def run_all(cell_path, folder, points=POINTS, jobs=2):
    """Every point in a run folder of its own, one ngspice process per worker."""
    folder = pathlib.Path(folder)
    return runner.run_corners([(point, functools.partial(run_point, cell_path, folder / f"{point[0]}_{point[1]}",
                                                         *point)) for point in points], jobs)


def main(jobs=2, extracted=False):
    """Both loops at the 15 points, on the schematic or, with extracted, on the netlist that signoff extracted."""
    folder = netlist.project_root() / "build" / ("loop_extracted" if extracted else "loop")
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "neuron_loop.spice"
    if extracted:
        source = netlist.project_root() / runner.EXTRACTED / "neuron.spice"
        if not source.is_file():
            raise ValueError(f"{netlist.shown(source)} does not exist; signoff run extracts it")
        cell_path.write_text(open_cell(netlist.read_text(source)))
    else:
        cell_path.write_text(netlist.render_cell("neuron", opened=True))
    results = run_all(cell_path, folder, jobs=jobs)
    for line in table(results):
        print(line)
    below = misses(results)
    for line in below:
        print(f"pastrimsizer loop: {line}", file=sys.stderr)
    return 1 if below else 0


def signoff_point(environ=None):
    """One run of the loop bench as signoff's command asks it: the cells that signoff wrote for the corner or
    sample (SIGNOFF_NETLIST), opened at the amplifiers' outputs, under signoff's models, seed and temperature
    (SIGNOFF_HEADER), in signoff's run folder (SIGNOFF_DIR). The figures go to stdout as name = number."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} is not set; the loop bench's signoff form runs under signoff")
    cells = pathlib.Path(environ["SIGNOFF_NETLIST"])
    header = pathlib.Path(environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise ValueError(f"{header} does not exist")
    where = f"{environ.get('SIGNOFF_CORNER', 'corner')}, {environ.get('SIGNOFF_TEMP', '?')} C" + (
        f", sample {environ['SIGNOFF_SEED']}" if environ.get("SIGNOFF_SEED") else "")
    bench = (netlist.project_root() / "benches" / "loop.sp").read_text()
    deck = (f"* loop bench at {where}\n.include {header}\n" + open_cell(netlist.read_text(cells))
            + spice.bench_body(bench))
    figures = figures_of(spice.run(deck, environ["SIGNOFF_DIR"]), where)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.7g}")
    return 0
