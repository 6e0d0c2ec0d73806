"""Study: the premise of the body trim. M3 (its four fingers from cells/neuron.toml) is held by an ideal loop at the
shaped standing current of the IBIAS stand-in with its drain at VDD/2, as branch Y holds M5. A trim unit of each
size asked shares its gate PG, sources into VDD/2 and has its well at VDD or at FBB (7/8 of VDD). The study prints
the unit's current with each well, the step (the current that one unit adds when its well moves to FBB, times
1.25 Mohm) and that step's ratio to M3's transconductance, normalised to 27 C at each corner, which is 1 where the
step tracks the offset current of a threshold mismatch, at all 15 corner and temperature points.
Run: .venv/bin/python studies/body_trim.py [W/L ...]  (about a minute; default 0.42/1 0.42/2 0.42/4)
"""

import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
SLOPE_MOHM = 1.25
DEFAULT_UNITS = ("0.42/1", "0.42/2", "0.42/4")


def deck(m3, units):
    """M3 held at the stand-in's current with its drain at MID; each unit twice, its well at VDD and at FBB."""
    lines = ["body trim premise", "vdd vdd 0 {vdd}", "vfbb fbb 0 {0.875*vdd}", "vmid mid 0 {0.5*vdd}",
             ".param ibias_ua = 0.78", ".param ptat_share = 0.65",
             "biref d 0 i = {ibias_ua}*1u*(1 - {ptat_share} + {ptat_share}*(temper + 273.15)/300.15)",
             "* an ideal amplifier B: PG moves until M3 carries the stand-in's current at VSD = VDD/2",
             "epg pg 0 vol = 'v(mid) + 1000*(v(d) - v(mid))'",
             "* copies of M3 at VSD = VDD/2 with PG and with PG 1 mV lower give its transconductance",
             "vlow pglow pg -1m", "vc0 c0 0 {0.5*vdd}", "vc1 c1 0 {0.5*vdd}"]
    for finger in range(1, m3["fingers"] + 1):
        for node, copy, gate in (("d", "m3", "pg"), ("c0", "c0", "pg"), ("c1", "c1", "pglow")):
            lines.append(f"x{copy}_{finger} {node} {gate} vdd vdd sky130_fd_pr__pfet_01v8_lvt "
                         f"w={m3['w']} l={m3['l']}")
    for index, (width, length) in enumerate(units):
        for well in ("vdd", "fbb"):
            lines.append(f"vu{index}{well} u{index}{well} 0 {{0.5*vdd}}")
            lines.append(f"xu{index}{well} u{index}{well} pg vdd {well} sky130_fd_pr__pfet_01v8_lvt "
                         f"w={width} l={length}")
    lines += [".control", "op", "let pgv = v(pg)", "echo pg_v = $&pgv"]
    for index in range(len(units)):
        lines += [f"let a = 1e9*abs(i(vu{index}vdd))", f"echo unit{index}_vdd_na = $&a",
                  f"let b = 1e9*abs(i(vu{index}fbb))", f"echo unit{index}_fbb_na = $&b"]
    lines += ["let gm = 1e9*(abs(i(vc1)) - abs(i(vc0)))", "echo gm3_na_per_mv = $&gm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_units(words):
    units = []
    for word in words:
        width, _, length = word.partition("/")
        try:
            units.append((float(width), float(length)))
        except ValueError:
            raise SystemExit(f"body_trim: {word!r} is not W/L in um") from None
    return units


def step_mv(figures, index):
    """The step of unit index: the current that it adds with its well at FBB, times the slope's 1.25 Mohm."""
    return (figures[f"unit{index}_fbb_na"][0] - figures[f"unit{index}_vdd_na"][0]) * SLOPE_MOHM


def tracking(results, process, index):
    """The step of unit index over M3's transconductance at each temperature of a process corner, relative to its
    value at 27 C."""
    if (process, 27) not in results:
        raise ValueError(f"the study has no run at {process}, 27 C")
    ratios = {temp: step_mv(results[process, temp], index) / results[process, temp]["gm3_na_per_mv"][0]
              for temp in TEMPS}
    return {temp: ratio / ratios[27] for temp, ratio in ratios.items()}


def main(argv):
    units = parse_units(argv or DEFAULT_UNITS)
    m3 = netlist.read_sizes(netlist.project_root() / "cells" / "neuron.toml")["device"]["M3"]
    text = deck(m3, units)
    results = {}
    with tempfile.TemporaryDirectory() as scratch:
        for process in PROCESSES:
            for temp in TEMPS:
                results[process, temp] = spice.run_deck(text, "", pathlib.Path(scratch) / f"{process}{temp}",
                                                        process, temp)
    for index, (width, length) in enumerate(units):
        print(f"unit {width:g}/{length:g} um")
        print("point        PG (V)  unit, VDD (nA)  unit, FBB (nA)  step (mV)  gm3 (nA/mV)  tracking")
        for process in PROCESSES:
            ratios = tracking(results, process, index)
            for temp in TEMPS:
                figures = results[process, temp]
                low, high = figures[f"unit{index}_vdd_na"][0], figures[f"unit{index}_fbb_na"][0]
                print(f"{process} {temp:4d} C  {figures['pg_v'][0]:7.4f}  {low:14.4f}  {high:14.4f}  "
                      f"{step_mv(figures, index):9.3f}  {figures['gm3_na_per_mv'][0]:11.3f}  {ratios[temp]:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
