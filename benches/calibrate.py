#!/usr/bin/env python3
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402
from freta.runs import PERIOD, RELEASE, BenchError, bench_sources, conversion_sweep, environment, simulate  # noqa: E402

CALIBRATION_CYCLES = 160   # the specification allows 150 after release
RESET_CODE = 16


def calibration(folder, vdd):
    stop = RELEASE + CALIBRATION_CYCLES * PERIOD
    body = bench_sources(vdd) + [
        "vinp vinp 0 {vcm}",
        "vinn vinn 0 {vcm}",
        "xdut vdd 0 clk rst_n force cf0 cf1 cf2 cf3 cf4 vinp vinn vref iref outp outn done c0 c1 c2 c3 c4 freta_top",
        "xloadp tdcp outp vdd 0 sg13g2_buf_1",
        "xloadn tdcn outn vdd 0 sg13g2_buf_1",
        ".control",
        "save v(done) v(c0) v(c1) v(c2) v(c3) v(c4)",
        f"tran 10p {stop:.4g}",
        "wrdata calibration.dat v(done) v(c0) v(c1) v(c2) v(c3) v(c4)",
        ".endc",
    ]
    work = folder / "calibration"
    simulate(work, "calibration", "\n".join(body))
    columns = measure.read_wrdata(work / "calibration.dat", ["done", "c0", "c1", "c2", "c3", "c4"])
    rises = measure.crossings(columns["time"], columns["done"], vdd / 2)
    rises = rises[rises > RELEASE]
    done = int(rises.size > 0 and columns["done"][-1] > vdd / 2)
    # With no rise the count is the whole run, which fails the row instead of hiding it.
    cycles = math.ceil((rises[0] - RELEASE) / PERIOD) if rises.size else CALIBRATION_CYCLES
    code = sum(int(columns[f"c{bit}"][-1] > vdd / 2) << bit for bit in range(5))
    return done, cycles, code


def calibrate_then_sweep(folder, vdd):
    done, cycles, code = calibration(folder, vdd)
    return done, cycles, code, conversion_sweep(folder, vdd, code, "sweep_chosen")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    # The sweep at the reset code needs nothing from calibration, so it runs beside it, each in
    # its own single-threaded ngspice.
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibrated = pool.submit(calibrate_then_sweep, folder, vdd)
        untrimmed = pool.submit(conversion_sweep, folder, vdd, RESET_CODE, "sweep_reset")
        done, cycles, code, chosen = calibrated.result()
        reset = untrimmed.result()

    print(f"done = {done}")
    print(f"cal_cycles = {cycles}")
    print(f"code = {code}")
    for name, value in {**sweep.figures(*chosen), **sweep.figures(*reset, prefix="reset_")}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
