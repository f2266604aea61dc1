#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402
from freta.runs import PERIOD, RELEASE, TOP, BenchError, conversion_sweep, environment, simulate, top_sources  # noqa: E402

LIMIT_CYCLES = 150         # the specification's limit from release to done


def calibration(folder, vdd):
    # The run stops once a slow copy of DONE has risen, about 0.7 ns after DONE, so the code is
    # read after its last change and not a whole cycle later.
    stop = RELEASE + LIMIT_CYCLES * PERIOD + 2e-9
    body = top_sources(vdd) + [
        "vinp vinp 0 {vcm}",
        "vinn vinn 0 {vcm}",
    ] + TOP + [
        "rdone done donelate 10k",
        "cdone donelate 0 100f",
        ".control",
        "save v(done) v(donelate) v(c0) v(c1) v(c2) v(c3) v(c4)",
        f"stop when v(donelate) > {vdd / 2:.4g}",
        f"tran 10p {stop:.4g} uic",
        "wrdata calibration.dat v(done) v(c0) v(c1) v(c2) v(c3) v(c4)",
        ".endc",
    ]
    work = folder / "calibration"
    simulate(work, "calibration", "\n".join(body), logic=True)
    columns = measure.read_wrdata(work / "calibration.dat", ["done", "c0", "c1", "c2", "c3", "c4"])
    rises = measure.crossings(columns["time"], columns["done"], vdd / 2)
    rises = rises[rises > RELEASE]
    done = int(rises.size > 0 and columns["done"][-1] > vdd / 2)
    # With no rise the count is one past the limit, which fails the row instead of hiding it.
    cycles = math.ceil((rises[0] - RELEASE) / PERIOD) if rises.size else LIMIT_CYCLES + 1
    code = sum(int(columns[f"c{bit}"][-1] > vdd / 2) << bit for bit in range(5))
    return done, cycles, code


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    # The curve before trim comes from the convert bench, so only the chosen code is swept here.
    done, cycles, code = calibration(folder, vdd)
    chosen = conversion_sweep(folder, vdd, code, "sweep_chosen")

    print(f"done = {done}")
    print(f"cal_cycles = {cycles}")
    print(f"code = {code}")
    for name, value in sweep.figures(*chosen).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
