"""Study: the start-up bench with IBIAS arriving late, the case that the start-up aid does not yet meet.

The stand-in's current is held at zero from the ramp until a delay of 0, 3, 10 or 50 us, and the bench reads OUT's
offset from VDD/2 the check time after IBIAS arrives, with the last time at which OUT stood more than 1 mV from
that value, counted from IBIAS's arrival. The points are the cold and hot ones where the delay bites.
Run: .venv/bin/python studies/startup_late.py  (about two minutes on two cores)
"""

import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

DELAYS_US = (0, 3, 10, 50)
POINTS = (("ss", -40), ("tt", -40), ("ff", -40), ("tt", 27), ("sf", 27), ("tt", 85), ("sf", 85), ("fs", 85))
SOURCE = "/300.15)*min(1"


def late_deck(bench_text, delay_us):
    """The start-up bench with IBIAS switched on delay_us after the start of the ramp and the transient and its
    check time moved on by as much. The DC code search at time 0 keeps the full current."""
    check = netlist.STARTUP_CHECK_US
    edits = ((SOURCE, f"/300.15)*(time >= {delay_us}u ? 1 : (time > 0 ? 0 : 1))*min(1"),
             (f"tran 20n {check}u 0 100n", f"tran 20n {check + delay_us}u 0 100n"),
             (f"abs(checktime - {check})", f"abs(checktime - {check + delay_us})"),
             (f"from={check - 2}u to={check}u", f"from={check + delay_us - 2}u to={check + delay_us}u"))
    for old, new in edits:
        if bench_text.count(old) != 1:
            raise ValueError(f"the start-up bench does not hold {old!r} exactly once")
        bench_text = bench_text.replace(old, new)
    return bench_text


def main():
    cell = netlist.render_cell("neuron")
    bench = netlist.render_bench("startup")
    jobs = [(delay, process, temp) for delay in DELAYS_US for process, temp in POINTS]
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {job: pool.submit(spice.run_deck, late_deck(bench, job[0]), cell,
                                 pathlib.Path(scratch) / f"{job[0]}_{job[1]}{job[2]}", job[1], job[2])
                for job in jobs}
        print(f"IBIAS late by (us), point, offset {netlist.STARTUP_CHECK_US} us after it (mV), "
              "last 1 mV excursion after it (us)")
        for delay, process, temp in jobs:
            figures = runs[(delay, process, temp)].result()
            print(f"{delay:4d}  {process} {temp:4d} C  {figures['startup_offset_mv'][0]:9.2f}  "
                  f"{figures['startup_settle_us'][0] - delay:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
