"""Study: the premise of biasref before it was drawn. A prototype core (a K = 8 weak-inversion beta multiplier on
a 0.35 x 20 um res_xhigh_po), an amplifier holding the gate voltage of the core's diode across a second
res_xhigh_po (0.35 x 140 um) and one PMOS copy of each part, with an ideal trim in place of the trim mirror: the
PTAT and CTAT copies are read at the lock's seven corners and -40, 27 and 85 C, and the CTAT weight w that leaves
the least residue of I = Iptat + w Ictat about 27 C is found, with and without the fs corner.
Run: .venv/bin/python studies/biasref_premise.py  (under a minute on 4 cores)
"""

import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import spice  # noqa: E402

CORNERS = (("tt", "nom"), ("ss", "nom"), ("ff", "nom"), ("sf", "nom"), ("fs", "nom"), ("ss", "low"), ("ff", "high"))
TEMPS = (-40, 27, 85)
DECK = """biasref premise: core, CTAT amplifier and the two copies
vdd vdd 0 1.0
xmn1 nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xmn2 pb nb nr 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=2
xr1 nr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
* start-up stand-in: a weak pfet from PB to NB with its gate on NB
xsu nb nb pb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xmat t nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2.5
xma1 da c t 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xma2 o nb t 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xma3 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xma4 o da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xmc c o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
xr2 c 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=140
xmpp sp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
xmpc sc o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
vpp sp s 0
vpc sc s 0
xms s s 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
.control
op
let ip = 1e6*i(vpp)
let ic = 1e6*i(vpc)
let tail = v(t)
echo ptat_ua = $&ip
echo ctat_ua = $&ic
echo tail_v = $&tail
.endc
.end
"""


def run(point):
    process, passives, temp, folder = point
    figures = spice.run_deck(DECK, "", pathlib.Path(folder) / f"{process}_{passives}_{temp}", process, temp,
                             res=passives, cap=passives)
    return point[:3], {name: values[0] for name, values in figures.items()}


def residue(results, weight, corners):
    worst = 0
    for process, passives in corners:
        total = {temp: results[(process, passives, temp)]["ptat_ua"] + weight * results[(process, passives, temp)][
            "ctat_ua"] for temp in TEMPS}
        worst = max(worst, *(abs(total[temp] / total[27] - 1) for temp in (-40, 85)))
    return worst


def main():
    with tempfile.TemporaryDirectory() as scratch:
        points = [(p, r, t, scratch) for p, r in CORNERS for t in TEMPS]
        with concurrent.futures.ThreadPoolExecutor(4) as pool:
            results = dict(pool.map(run, points))
    for process, passives in CORNERS:
        parts = "  ".join(f"{t} C: {results[(process, passives, t)]['ptat_ua']:.4f} + "
                          f"{results[(process, passives, t)]['ctat_ua']:.4f} uA, tail {results[(process, passives, t)]['tail_v']:.3f} V"
                          for t in TEMPS)
        print(f"{process} {passives:4s}  {parts}")
    weights = [0.5 + 0.01 * step for step in range(251)]
    for label, corners in (("all seven corners", CORNERS), ("without fs", [c for c in CORNERS if c[0] != "fs"])):
        best = min(weights, key=lambda w: residue(results, w, corners))
        print(f"{label}: best CTAT weight {best:.2f}, residue about 27 C {100 * residue(results, best, corners):.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
