"""Study: why the trim units of biasref sit under cascodes. An NMOS mirror of the trim's unit fingers (1/16 um),
a diode of 36 units at 1.19 uA against 64 units at a fixed drain voltage, at tt, -40, 27 and 85 C: the ratio moves
with the drain voltage, so without cascodes the units' ratio would follow the temperature drift of the PMOS diode
above them. The ratio of the cell's own cascoded trim, PT over S, is printed by studies/biasref_corners.py.
Run: .venv/bin/python studies/biasref_mirror.py  (a few seconds)
"""

import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import spice  # noqa: E402

DRAINS = (0.25, 0.37, 0.48, 0.6)
TEMPS = (-40, 27, 85)


def deck(drain):
    lines = ["trim mirror at one drain voltage", "vdd vdd 0 1.0", "iref vdd s 1.19u"]
    lines += [f"xd{unit} s s 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=16" for unit in range(36)]
    lines += [f"vo o 0 {drain}"] + [f"xo{unit} o s 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=16" for unit in range(64)]
    lines += [".control", "op", "let ratio = abs(i(vo))/1.19u", "echo ratio = $&ratio", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    print(f"drain (V)   ratio at {', '.join(f'{temp} C' for temp in TEMPS)}, against 64/36 = {64 / 36:.4f}")
    with tempfile.TemporaryDirectory() as scratch:
        for drain in DRAINS:
            ratios = [spice.run_deck(deck(drain), "", pathlib.Path(scratch) / f"{drain}_{temp}", "tt", temp)["ratio"][0]
                      for temp in TEMPS]
            print(f"{drain:9.2f}   " + "  ".join(f"{ratio:.4f}" for ratio in ratios))
    return 0


if __name__ == "__main__":
    sys.exit(main())
