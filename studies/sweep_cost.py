"""Study: why a DC sweep costs so much under ngspice's HSPICE behaviour, and what the trimmed bench's slow ramp
reads against it. Each run prints its gmin steppings and its CPU seconds.

  diode    one nfet_01v8_lvt diode swept over 100 currents with `.option noopiter`, with and without the behaviour:
           a stepping at every point shows that the behaviour solves each point as a new operating point
  neuron   the neuron's input swept by DC at tt, 27 C, code 8, with the IBIAS and MID stand-ins: as drawn, with NG
           or PG or both held by a source at their operating point, with itl1 raised, and with amplifier B's PMOS
           mirror (MB3 to MB6) or its input (MB2 on MID) changed
  ramp     the same deck swept by the ramp of the trimmed bench (0.5 s a point) and by a ramp of 5 ms a point
           against the DC sweep at ss -40 C, fs 85 C, ff -40 C, samples 2 (tt, 27 C) and 7 (tt, 85 C), and fs -40 C
           at half supply: the greatest difference of OUT over the 201 points

Run: .venv/bin/python studies/sweep_cost.py [diode|neuron|ramp ...]  (about 4 CPU-minutes for all three)
"""

import os
import pathlib
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import spice  # noqa: E402
from pastrimsizer.netlist import environment, project_root  # noqa: E402
from pastrimsizer.tools import require  # noqa: E402

ROOT = project_root()
STANDINS = environment().get_template("standins.sp").render()
# the operating point of NG and PG at tt, 27 C, code 8, zero input (the first DC point of the runs without sources)
HELD = {"ng": 0.3961699, "pg": 0.6409838}
RAMP_POINTS = [("ss", -40, 0, 1.0), ("fs", 85, 0, 1.0), ("ff", -40, 0, 1.0), ("tt", 27, 2, 1.0), ("tt", 85, 7, 1.0),
               ("fs", -40, 0, 0.5)]
# seconds a point of the bench's ramp, and of a ramp 100 times faster
RAMPS = (0.5, 0.005)


def run(text, folder, behaviour=True):
    """Run a deck with or without the HSPICE behaviour. Returns (figures, steppings, CPU seconds)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = spice.SETTINGS if behaviour else spice.SETTINGS.replace("set ngbehavior=hsa\n", "")
    (folder / ".spiceinit").write_text(settings)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen([require("ngspice"), "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (folder / "run.log").read_text()
    returncode = os.waitstatus_to_exitcode(status)
    failures = spice.failed_lines(output)
    if failures or returncode != 0:
        raise RuntimeError(f"{folder}: {failures[0] if failures else returncode}")
    figures = {}
    for line in output.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, output.count("Starting dynamic gmin stepping"), usage.ru_utime


def diode(behaviour):
    lines = ["nfet diode swept by its current", spice.corner_header("tt", 27), ".option noopiter",
             "iin 0 d dc 100n", "xm d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35",
             ".control", "dc iin -10n -1u -10n", "let vmid = v(d)[50]", "echo vd_mid_v = $&vmid", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def neuron_deck(cell, sweep="dc", process="tt", temp=27, seed=0, vdd=1.0, options="", held=(), point=0.5):
    """The neuron alone at code 8 on the stand-ins, its input swept by DC or by a ramp of the given seconds a point."""
    extra = {"mismatch": True, "seed": seed} if seed else {}
    lines = ["neuron input sweep", spice.corner_header(process, temp, vdd, **extra), cell, "vdd vdd 0 {vdd}", STANDINS]
    if sweep == "ramp":
        points = " ".join(f"{k * point:g} {k * 10 - 1000}n" for k in range(201))
        lines.append(f"iin 0 in dc -1u pwl({points})")
    else:
        lines.append("iin 0 in dc 0")
    lines += ["vc0 c0 0 0", "vc1 c1 0 0", "vc2 c2 0 0", "vc3 c3 0 {vdd}", "xdut vdd 0 in out ib mid fbb q1 q3 c0 c1 c2 c3 neuron"]
    lines += [f"vhold{node} xdut.{node} 0 {HELD[node]}" for node in held]
    lines += [f".options klu {options}", ".control"]
    if sweep == "ramp":
        lines += ["option noinit", f"tran {point:g} {200 * point:g} 0 {point / 4:g}", "linearize"]
    else:
        lines.append("dc iin -1u 1u 10n")
    lines += ["let centre = 1000*(v(out)[100] - v(vdd)[100]/2)", "echo centre_mv = $&centre", "let k = 0",
              "while k < 201", "  let outk = v(out)[k]", "  echo out_v = $&outk", "  let k = k + 1", "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def label_of(process, temp, seed, vdd):
    return f"{process} {temp} C" + (f" sample {seed}" if seed else "") + (f" at {vdd:g} V" if vdd != 1.0 else "")


def changed(edits):
    text = (ROOT / "cells" / "neuron.spice").read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    return text


def pmos(names, length):
    """Amplifier B's PMOS devices of the given names at another length."""
    text = (ROOT / "cells" / "neuron.spice").read_text().splitlines()
    return "\n".join(line.replace("l=4 ", f"l={length} ") if line.split("_")[0] in names else line
                     for line in text) + "\n"


def table(rows, scratch):
    def one(row):
        name, text, behaviour = row
        return name, run(text, scratch / name.replace(" ", "_").replace(",", ""), behaviour)
    with ThreadPoolExecutor(4) as pool:
        return list(pool.map(one, rows))


def main(parts):
    cell = (ROOT / "cells" / "neuron.spice").read_text()
    with tempfile.TemporaryDirectory() as folder:
        scratch = pathlib.Path(folder)
        if "diode" in parts:
            print("diode, 100 points, noopiter     steppings  CPU (s)")
            for name, (figures, steps, cpu) in table([("with hsa", diode(True), True),
                                                      ("without", diode(False), False)], scratch):
                print(f"  {name:28s} {steps:9d}  {cpu:7.2f}")
        if "neuron" in parts:
            rows = [("as drawn, hsa", neuron_deck(cell), True),
                    ("as drawn, no behaviour", neuron_deck(cell), False),
                    ("NG held", neuron_deck(cell, held=("ng",)), True),
                    ("PG held", neuron_deck(cell, held=("pg",)), True),
                    ("NG and PG held", neuron_deck(cell, held=("ng", "pg")), True),
                    ("itl1 1000", neuron_deck(cell, options="itl1=1000"), True),
                    ("NG held, MB3-MB6 l=0.5", neuron_deck(pmos({"XMB3", "XMB4", "XMB5", "XMB6"}, 0.5),
                                                          held=("ng",)), True),
                    ("NG held, MB3 MB4 l=0.5", neuron_deck(pmos({"XMB3", "XMB4"}, 0.5), held=("ng",)), True),
                    ("NG held, MB5 MB6 l=0.5", neuron_deck(pmos({"XMB5", "XMB6"}, 0.5), held=("ng",)), True),
                    ("NG held, MB2 on MID", neuron_deck(changed([("XMB2_1 DB2 Y SB", "XMB2_1 DB2 MID SB")]),
                                                       held=("ng",)), True)]
            print("neuron input sweep, 201 points  steppings  CPU (s)  centre (mV)")
            for name, (figures, steps, cpu) in table(rows, scratch):
                print(f"  {name:28s} {steps:9d}  {cpu:7.2f}  {figures['centre_mv'][0]:10.4f}")
        if "ramp" in parts:
            rows = []
            for process, temp, seed, vdd in RAMP_POINTS:
                label = label_of(process, temp, seed, vdd)
                rows.append((f"{label} dc", neuron_deck(cell, "dc", process, temp, seed, vdd), True))
                for point in RAMPS:
                    rows.append((f"{label} ramp {point:g}", neuron_deck(cell, "ramp", process, temp, seed, vdd,
                                                                       point=point), True))
            results = dict(table(rows, scratch))
            print("ramp against DC, greatest |dOUT| over 201 points (mV)  ramp 0.5 s  ramp 5 ms   CPU dc, 0.5 s (s)")
            for process, temp, seed, vdd in RAMP_POINTS:
                label = label_of(process, temp, seed, vdd)
                dc, _, dc_cpu = results[f"{label} dc"]
                worst = []
                for point in RAMPS:
                    ramp = results[f"{label} ramp {point:g}"][0]["out_v"]
                    worst.append(max(abs(a - b) * 1000 for a, b in zip(ramp, dc["out_v"])))
                cpu = results[f"{label} ramp {RAMPS[0]:g}"][2]
                print(f"  {label:50s} {worst[0]:10.4f}  {worst[1]:9.4f}   {dc_cpu:6.2f}, {cpu:5.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["diode", "neuron", "ramp"]))
