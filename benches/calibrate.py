#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402
from freta.runs import PERIOD, RELEASE, TOP, BenchError, environment, simulate, sweep_input, top_sources  # noqa: E402

LIMIT_CYCLES = 150         # the specification's limit from release to done

# The 17-level sweep at the chosen code follows calibration in the same run. Its first level comes
# three cycles after the latest DONE that the limit allows, so the starving bias has settled on the
# last code, and the input sits at -FS until then, which the gated input switches never see.
SETTLE_CYCLES = 3
FIRST_LEVEL_CYCLE = math.ceil((RELEASE + LIMIT_CYCLES * PERIOD) / PERIOD) + SETTLE_CYCLES
STOP = (FIRST_LEVEL_CYCLE + 19) * PERIOD + PERIOD / 2 + 0.5e-9


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    body = top_sources(vdd) + sweep_input(FIRST_LEVEL_CYCLE) + TOP + [
        ".control",
        "save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(outp) v(outn)",
        f"tran 5p {STOP:.4g} uic",
        "wrdata calibrate.dat v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(outp) v(outn)",
        ".endc",
    ]
    work = folder / "calibrate"
    simulate(work, "calibrate", "\n".join(body), logic=True)
    columns = measure.read_wrdata(work / "calibrate.dat", ["done", "c0", "c1", "c2", "c3", "c4", "outp", "outn"])

    # DONE and the code it leaves, read where the sweep's settling starts
    time = columns["time"]
    rises = measure.crossings(time, columns["done"], vdd / 2)
    rises = rises[rises > RELEASE]
    sweep_start = (FIRST_LEVEL_CYCLE - SETTLE_CYCLES) * PERIOD
    settled = int(min(max(time.searchsorted(sweep_start), 1), time.size - 1))
    done = int(rises.size > 0 and columns["done"][settled] > vdd / 2 and columns["done"][-1] > vdd / 2)
    # With no rise the count is one past the limit, which fails the row instead of hiding it.
    cycles = math.ceil((rises[0] - RELEASE) / PERIOD) if rises.size else LIMIT_CYCLES + 1
    code = sum(int(columns[f"c{bit}"][settled] > vdd / 2) << bit for bit in range(5))
    changed = [bit for bit in range(5) if (columns[f"c{bit}"][settled:] > vdd / 2).any() != (columns[f"c{bit}"][settled:] > vdd / 2).all()]
    if changed:
        raise BenchError(f"the code changed during the sweep after calibration (bits {changed})")

    print(f"done = {done}")
    print(f"cal_cycles = {cycles}")
    print(f"code = {code}")
    for name, value in sweep.figures(*sweep.sweep_times(columns, FIRST_LEVEL_CYCLE)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
