"""Study: the capacitance that one 6/12 um finger puts on NG, as a PMOS to VDD (gate on NG, source, drain and well on
VDD) and as an NMOS to VSS (gate on NG, source, drain and body on VSS), at NG's operating voltage at seven points,
from the gate current of a 100 kHz AC run.
Run: .venv/bin/python studies/compensation_cap.py  (a few seconds)
"""

import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import spice  # noqa: E402

# NG at its operating point, from the ng_margin_v of the loop command at commit fb4dbe5
POINTS = (("ss", -40, 0.484), ("tt", -40, 0.457), ("sf", -40, 0.418), ("fs", -40, 0.497), ("tt", 27, 0.396),
          ("sf", 85, 0.306), ("fs", 85, 0.385))
DEVICES = {"pmos": "xc vdd ng vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12",
           "nmos": "xc 0 ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=12"}


def deck(device, ng):
    return "\n".join(["capacitance on NG", "vdd vdd 0 1.0", f"vng ng 0 dc {ng} ac 1", DEVICES[device],
                      ".control", "ac lin 1 100k 100k", "let c = 1e15*abs(imag(i(vng)))/(2*pi*1e5)",
                      "echo c_ff = $&c", ".endc", ".end"]) + "\n"


def main():
    with tempfile.TemporaryDirectory() as scratch:
        print("point       NG (V)  PMOS to VDD (fF)  NMOS to VSS (fF)")
        for process, temp, ng in POINTS:
            values = [spice.run_deck(deck(device, ng), "", pathlib.Path(scratch) / f"{device}{process}{temp}",
                                     process, temp)["c_ff"][0] for device in DEVICES]
            print(f"{process} {temp:4d} C   {ng:.3f}  {values[0]:16.1f}  {values[1]:16.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
