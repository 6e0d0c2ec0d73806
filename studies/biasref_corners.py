"""Study: biasref alone at the lock's seven corners, or in mismatch samples at tt, with the bias code searched at
27 C by the benches' own fragments and held at -40, 27 and 85 C. Prints the code, the range of leg 0 over the
codes, each temperature's least and greatest leg in percent off 1 uA, the residue about 27 C, the ratios of the
current chain (the sum into MS, the trim ratio PT/S, MPL/MPT, leg/MPL) and the start-up branch's current as a
percentage of the core current.
Run: .venv/bin/python studies/biasref_corners.py [--samples N [--corner tt|ss_rlow|ff_rhigh]] [--jobs J]
(about a minute on 8 cores)
"""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

CORNERS = (("tt", "nom"), ("ss", "nom"), ("ff", "nom"), ("sf", "nom"), ("fs", "nom"), ("ss", "low"), ("ff", "high"))
TEMPS = (-40, 27, 85)
# sense sources in the first finger of a device, with the device's finger count to scale the current
SENSES = (("XMS_1 SX S VSS", "VMS SXS SX 0\nXMS_1 SXS S VSS", "vms", "MS"),
          ("XMPT_1 PT PT VDD", "VPT PTS PT 0\nXMPT_1 PTS PT VDD", "vpt", "MPT"),
          ("XMPL_1 NL PT", "VPL NLS NL 0\nXMPL_1 NLS PT", "vpl", "MPL"),
          ("XMSU_1 NB VG VDD", "VSU NBS NB 0\nXMSU_1 NBS VG VDD", "vsu", "MSU"),
          ("XMP2_1 PB PB VDD", "VCORE PBC PB 0\nXMP2_1 PBC PB VDD", "vcore", "MP2"))


def sensed_cell(text, devices=None):
    for old, new, _, _ in SENSES:
        if text.count(old) != 1:
            raise ValueError(f"the biasref schematic has no single line starting {old!r}")
        text = text.replace(old, new)
    return text


def deck(devices):
    environment = netlist.environment()
    sources = environment.get_template("bias_sources.sp").render()
    search = environment.get_template("bias_search.ctl").render(scan="up")
    lines = ["biasref at three temperatures with the bias code found at 27 C", "vdd vdd 0 {vdd}", sources,
             ".control", "set num_threads=1", search, "let codes = floor(v(bcode) + 0.5)",
             "let leg0 = -1e6*i(vleg0)", "let first = leg0[0]", "let last = leg0[31]",
             "echo code0_ua = $&first", "echo code31_ua = $&last", "foreach celsius -40 27 85",
             "  option temp=$celsius", "  op"]
    lines += [f"  let leg = -1e6*i(vleg{leg})\n  echo leg_ua = $&leg" for leg in range(8)]
    for _, _, source, name in SENSES:
        lines.append(f"  let sense = {devices[name]['fingers']}e6*abs(i(v.xref.{source}))")
        lines.append(f"  echo {source}_ua = $&sense")
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(point):
    process, passives, seed, text, cell, folder = point
    mismatch = {"mismatch": True, "seed": seed} if seed else {}
    figures = spice.run_deck(text, cell, pathlib.Path(folder) / f"{process}_{passives}_{seed}", process, 27,
                             res=passives, cap=passives, **mismatch)
    return (process, passives, seed), figures


def report(key, figures):
    legs = [figures["leg_ua"][8 * index:8 * index + 8] for index in range(3)]
    spans = " ".join(f"{temp}: {100 * (min(row) - 1):+.2f} to {100 * (max(row) - 1):+.2f}"
                     for temp, row in zip(TEMPS, legs))
    residue = max(abs(row[leg] / legs[1][leg] - 1) for row in (legs[0], legs[2]) for leg in range(8))
    worst = max(abs(value - 1) for row in legs for value in row)
    ms, pt, pl, su, core = (figures[f"{name}_ua"] for name in ("vms", "vpt", "vpl", "vsu", "vcore"))
    chain = " ".join(f"{s:.4f}/{p / s:.4f}/{q / p:.4f}/{row[0] / q:.4f}"
                     for s, p, q, row in zip(ms, pt, pl, legs))
    startup = max(100 * a / b for a, b in zip(su, core))
    process, passives, seed = key
    print(f"{process} {passives:4s} {seed:2d}  code {int(figures['bias_code'][0]):2d}  leg 0 from "
          f"{figures['code0_ua'][0]:.3f} to {figures['code31_ua'][0]:.3f} uA  {spans}  worst {100 * worst:.2f}  "
          f"residue {100 * residue:.2f}  start-up {startup:.3f} %  chain {chain}")
    return worst, residue


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt, seeds 1 to N")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss_rlow", "ff_rhigh"],
                        help="the corner of the mismatch samples (default tt)")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    root = netlist.project_root()
    devices = netlist.read_sizes(root / "cells" / "biasref.toml")["device"]
    cell = sensed_cell((root / "cells" / "biasref.spice").read_text(), devices)
    text = deck(devices)
    with tempfile.TemporaryDirectory() as scratch:
        process, passives = {"tt": ("tt", "nom"), "ss_rlow": ("ss", "low"), "ff_rhigh": ("ff", "high")}[args.corner]
        points = ([(process, passives, seed, text, cell, scratch) for seed in range(1, args.samples + 1)]
                  if args.samples else [(p, r, 0, text, cell, scratch) for p, r in CORNERS])
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run, points))
    figures = [report(key, values) for key, values in results]
    print(f"worst leg {100 * max(f[0] for f in figures):.2f} percent off 1 uA, "
          f"residue about 27 C at most {100 * max(f[1] for f in figures):.2f} percent")
    return 0


if __name__ == "__main__":
    sys.exit(main())
